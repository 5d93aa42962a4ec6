#!/usr/bin/env bash
BENCH=loop_whole
CELLS="bias pfd cp loop_filter vco divider period_comparator dcc"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/loop_common.sh"

# about 400 ns in all: release at 61 ns, then 84 reference cycles
SETTLE_CYCLES=${SETTLE_CYCLES:-84}
CYCLES=50
started=$(date +%s)

# ring frequency of a whole-deck run over the given window
whole_frequency() {
    "$VMEAS" freq "$1" 'v(xdut.ck)' --from "$2" --to "$3" | awk '$1 == "freq" && $3 > 0 { print $3; found = 1 } END { if (!found) exit 1 }' ||
        { echo "error: no ring frequency in $1 from $2 to $3 s" >&2; exit 1; }
}

# At the curve's voltage the ring of the whole deck runs about 0.9% slow at tt and 1.3% at ff. The
# varactors take their charge from vctrl as the ring starts and then leak from it through the filter's
# resistor, their ripple on vctrl slows each stage, and the ring deck reads its curve before the ring's
# bias mirror has settled. So the first run measures the whole deck's own frequency just after the
# release, with the detector off, and the preset moves by that error over the band's gain, taken from
# two ring-deck runs 10 mV apart. The second run starts from the new preset and places the reference.
start_on_frequency() {
    local name=$1 error=$2
    local measured shift low high

    lock_deck 2e-9 1 "$(add "$RELEASE" 14e-9)" "${name}_start" "$vstart"
    measured=$(whole_frequency "${name}_start.txt" "$(add "$RELEASE" 1e-9)" "$(add "$RELEASE" 13.9e-9)")

    shift=$(awk -v f="$measured" -v t="$FOUT" -v s="$gain_sign" 'BEGIN { print ((t - f) * s > 0) ? 0.01 : -0.01 }')
    low=$(oscillator "$band" "$vstart" gain_low)
    high=$(oscillator "$band" "$(add "$vstart" "$shift")" gain_high)
    gain=$(awk -v l="$low" -v h="$high" -v s="$shift" 'BEGIN { if (h == l) exit 1; printf "%.6g", (h - l) / s }') ||
        { echo "error: no gain from the ring decks at $vstart V and $shift V from it" >&2; exit 1; }
    preset=$(awk -v v="$vstart" -v f="$measured" -v t="$FOUT" -v k="$gain" 'BEGIN { printf "%.9g", v + (t - f) / k }')
    echo "whole deck at $vstart V: $measured Hz, gain $gain Hz/V, preset $preset V" >&2
    start_offset=$(awk -v f="$measured" -v t="$FOUT" 'BEGIN { printf "%.1f", (f / t - 1) * 1e6 }')

    lock_deck 2e-9 1 "$(add "$RELEASE" 6e-9)" "${name}_preset" "$preset"
    preset_offset=$(whole_frequency "${name}_preset.txt" "$(add "$RELEASE" -6e-9)" "$(add "$RELEASE" 5.9e-9)" |
        awk -v t="$FOUT" '{ printf "%.1f", ($1 / t - 1) * 1e6 }')
    read -r ref_at first_ref < <(place_reference "${name}_preset.txt" "$error" 'v(xdut.div)')
}

search_band

start_on_frequency loop "$PHASE_ERROR"
stop=$(awk -v f="$first_ref" -v n="$SETTLE_CYCLES" 'BEGIN { printf "%.9g", f + n * 4e-9 + 0.5e-9 }')
lock_deck "$ref_at" "$(add "$first_ref" -1e-9)" "$stop" loop "$preset"

# The model's start: the ring's frequency over the 20 ns before the release, after the biases have
# settled (they start settled, and the ring has run from the supply ramp for 40 ns), with the pfd still
# off and the filter free, and the control voltage and C1 over the last ring periods. The uncertainty is
# the change of frequency from the window's first half to its second that the control voltage's own
# change, at the band's gain, does not explain.
"$VMEAS" start loop.txt 'v(xdut.ck)' 'v(xdut.vctrl)' 'v(xdut.xfilter.c1_node)' --gain "$gain" \
    --from "$(add "$RELEASE" -20.5e-9)" --to "$(add "$RELEASE" -0.5e-9)" > start.txt
cat start.txt
printf 'band_code = %s\npump_code = %s\n' "$band" "$pump" >> start.txt

window_from=$(awk -v s="$stop" -v n="$CYCLES" 'BEGIN { printf "%.9g", s - n * 4e-9 - 1e-9 }')
window_to=$(add "$stop" -0.5e-9)
"$VMEAS" phase loop.txt 'v(ref)' 'v(xdut.div)' 'v(xdut.ck)' --cycles "$CYCLES" --ratio "$ratio" > phase.txt
awk '$1 == "frequency_error_ppm" { v = $3; print "frequency_offset_ppm = " v; if (v < 0) v = -v; print "frequency_error_ppm = " v; next } { print }' phase.txt
edge_errors loop.txt 'v(xdut.div)' > error.txt
awk 'NR == 1 { printf "initial_phase_error_ps = %.2f\n", $2 }' error.txt
power=$("$VMEAS" power loop.txt 'i(vdd)' --vdd "$vdd" --from "$window_from" --to "$window_to" | awk '{ print $3 }')
awk -v p="$power" 'BEGIN { printf "power_mw = %.4f\n", p * 1e3 }'
echo "band_code = $band"
echo "pump_code = $pump"
echo "vctrl_start_v = $vstart"
echo "vctrl_preset_v = $preset"
echo "curve_start_offset_ppm = $start_offset"
echo "preset_start_offset_ppm = $preset_offset"
echo "cpu_s = $(( $(date +%s) - started ))"
