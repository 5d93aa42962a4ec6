#!/usr/bin/env bash
BENCH=loop_whole
CELLS="bias pfd cp loop_filter vco divider period_comparator dcc"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/loop_common.sh"

# about 400 ns in all: release at 61 ns, then 84 reference cycles
SETTLE_CYCLES=${SETTLE_CYCLES:-84}
CYCLES=50
started=$(date +%s)

search_band

start_in_lock loop "$PHASE_ERROR"
stop=$(awk -v f="$first_ref" -v n="$SETTLE_CYCLES" 'BEGIN { printf "%.9g", f + n * 4e-9 + 0.5e-9 }')
lock_deck "$ref_at" "$(add "$first_ref" -1e-9)" "$stop" loop "$preset"

window_from=$(awk -v s="$stop" -v n="$CYCLES" 'BEGIN { printf "%.9g", s - n * 4e-9 - 1e-9 }')
window_to=$(add "$stop" -0.5e-9)
"$VMEAS" phase loop.txt 'v(ref)' 'v(xdut.div)' 'v(xdut.ck)' --cycles "$CYCLES" --ratio "$ratio" > phase.txt
awk '$1 == "frequency_error_ppm" { v = $3; print "frequency_offset_ppm = " v; if (v < 0) v = -v; print "frequency_error_ppm = " v; next } { print }' phase.txt
paste <("$VMEAS" edges loop.txt 'v(ref)' --from "$(add "$first_ref" -1e-10)") \
      <("$VMEAS" edges loop.txt 'v(xdut.div)' --from "$(add "$first_ref" -2e-9)") |
    awk 'NF == 2 { printf "%.4f %.3f\n", $1 * 1e9, ($2 - $1) * 1e12 }' > error.txt
awk 'NR == 1 { printf "initial_phase_error_ps = %.2f\n", $2 }' error.txt
power=$("$VMEAS" power loop.txt 'i(vdd)' --vdd "$vdd" --from "$window_from" --to "$window_to" | awk '{ print $3 }')
awk -v p="$power" 'BEGIN { printf "power_mw = %.4f\n", p * 1e3 }'
echo "band_code = $band"
echo "pump_code = $pump"
echo "vctrl_start_v = $vstart"
echo "vctrl_preset_v = $preset"
echo "cpu_s = $(( $(date +%s) - started ))"
