#!/usr/bin/env bash
BENCH=loop
CELLS="bias pfd cp loop_filter vco divider period_comparator dcc"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/loop_common.sh"

export MODEL=${MODEL:-$ROOT/build/bin/vesband_model}
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }

SETTLE_CYCLES=150
LOCK_CYCLES=10
LOCK_ERROR=20e-12
CYCLES=50
started=$(date +%s)

search_band

latency=$(restart_latency)
echo "divider: first edge $latency cycles after the restart" >&2

# the ring's load on the control node, from its current while the control voltage ramps by 50 mV
ring_deck "$band" "pwl(0 $vstart 2n $vstart 4n $(add "$vstart" 0.05))" varactor 'i(vctrl) v(ck)'
varactor=$("$VMEAS" capacitance varactor.txt 'i(vctrl)' 'v(ck)' --from 1e-9 --to 2e-9 --at 2.4e-9 --until 3.6e-9 \
    --slope 2.5e7 | awk '$3 > 0 { printf "%.4g", $3 }')
[ -n "$varactor" ] || { echo "error: no capacitance from the ring's control node" >&2; exit 1; }
echo "ring load on vctrl: $varactor F" >&2

# settling run: transistor pfd, pump, filter and bias around the fitted oscillator and divider
curve=$(awk -v b="$band" '$1 == b && NR > 5 { printf "%s, %s, ", $2, $3 }' curve.txt | sed 's/, $//')
# The run takes the oscillator's step around each reference edge, where the detector and pump switch,
# over the release and over the 51 cycles that the figures read; elsewhere the truncation error alone
# sets the step. The figures take the oscillator from its phase node, yet the read cycles keep the fine
# step throughout: with free steps between the edges the static phase error settled at -13.0 ps
# against -14.9 ps (tt). The short first run keeps the fine step to 12 ns after the release, since
# with free steps from 2 ns after it the kit's devices stopped it at 64 ns (tt).
settle_windows() {
    local ref_at=$1 stop=$2
    awk -v ref_at="$ref_at" -v stop="$stop" -v release="$RELEASE" -v cycles="$CYCLES" 'BEGIN {
        print 0, 2e-9
        print release - 5e-9, release + 12e-9
        if (stop > release + 12e-9) print stop - (cycles + 1) * 4e-9 - 1e-9, stop
        for (t = ref_at; t < stop; t += 4e-9) {
            print t - 300e-12, t + 600e-12
            print t + 2e-9 - 100e-12, t + 2e-9 + 250e-12
        }
    }'
}

settle_deck() {
    local ref_at=$1 enable_at=$2 stop=$3 name=$4
    {
        echo "settling run at $FOUT Hz, band $band"
        common
        cat <<DECK
vdd vdd 0 pwl(0 0 $RAMP {vdd})
$(loop_blocks)

* the other bias outputs into their blocks' input devices
Nvco_in ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}

* oscillator and divider fitted at the corner
* The oscillator's phase in cycles is its frequency integrated on 1 F, counted from the release.
Bosc 0 count i = (time > $RELEASE) * pwl(v(vctrl), $curve)
Ccount count 0 1
Bdiv div_raw 0 v = {vdd} / 2 * (1 + tanh(20 * sin(2 * pi * (v(count) - $latency) / $ratio)))
xdiv div_raw div vdrv bench_driver
Cvaractor vctrl 0 $varactor

vref_source ref_source 0 pulse(0 {vdd} $ref_at 15p 15p 1.985n 4n)
xref ref_source ref vdrv bench_driver
$(step_input pfd_enable 0 "$enable_at")
$(bits "$pump" 5 icp)
Rgear gear 0level 1k
Rhold hold 0level 1k
Rbias_enable bias_enable 1level 1k
.ic v(vctrl)=$vstart v(xfilter.c1_node)=$vstart v(count)=0
.save v(ref_source) v(ref) v(div) v(count) v(vctrl) v(xfilter.c1_node)
* Between the windows the filter's charge is held to a truncation tolerance of 1 against the default
* 7: at 7 the phase error moved by up to 1.3 ps over the first 200 ns at tt, at 1 by 0.5 ps.
.option trtol=1
.control
$(settle_windows "$ref_at" "$stop" | stepped_run "$step" "$stop")
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref_source) v(ref) v(div) v(count) v(vctrl) v(xfilter.c1_node)
.endc
.end
DECK
    } > "$name.sp"
    spice "$name.sp"
    "$VMEAS" until "$name.txt" "$stop"
}

settle_deck 2e-9 1 "$(add "$RELEASE" 12e-9)" settle_start
read -r ref_at first_ref < <(place_reference settle_start.txt "$PHASE_ERROR" 'v(div)')
stop=$(awk -v f="$first_ref" -v n="$SETTLE_CYCLES" 'BEGIN { printf "%.9g", f + n * 4e-9 + 0.5e-9 }')
settle_deck "$ref_at" "$(add "$first_ref" -1e-9)" "$stop" settle

window_from=$(awk -v s="$stop" -v n="$CYCLES" 'BEGIN { printf "%.9g", s - n * 4e-9 - 1e-9 }')
"$VMEAS" phase settle.txt 'v(ref)' 'v(div)' 'v(count)' --osc-count --cycles "$CYCLES" --ratio "$ratio" > settle_phase.txt
awk '$1 == "frequency_error_ppm" { v = $3; print "frequency_offset_ppm = " v; if (v < 0) v = -v; print "frequency_error_ppm = " v }
     $1 == "phase_wander_ps" { print }
     $1 == "phase_mean_ps" { print; v = $3; if (v < 0) v = -v; print "phase_mean_abs_ps = " v }' settle_phase.txt
edge_errors settle.txt 'v(div)' > settle_error.txt
awk 'NR == 1 { printf "settle_initial_error_ps = %.2f\n", $2 }' settle_error.txt
vend=$("$VMEAS" average settle.txt 'v(vctrl)' --from "$window_from" --to "$(add "$stop" -1e-9)" | awk '{ print $3 }')
echo "vctrl_locked_v = $vend"

# the model on the same step, fitted by the model bench's measurements at this corner in a sub-folder
# The sub-folder's decks include the corner's own header, the first include of this folder's bench
# header, by its full path. The pump's gain, its zero-error charge and the ring's current into vctrl are
# measured at the settling run's band, pump code and control voltage, and FIT_STEP runs only the decks
# that the step reads, for the settling run's band.
mkdir -p model
corner_header=$(awk '$1 == ".include" { print $2; exit }' bench_header.spice)
corner_header=$(cd "$(dirname "$corner_header")" && pwd)/$(basename "$corner_header")
[ -f "$corner_header" ] || { echo "error: no corner header $corner_header" >&2; exit 1; }
SIGNOFF_DIR=$PWD/model SIGNOFF_HEADER=$corner_header FIT_ONLY=1 FIT_STEP=1 FIT_BAND=$band ZERO_CODE=$pump \
    ZERO_VCTRL=$vstart ZERO_POINTS=$pump:$vstart RING_POINTS=$band:$vstart bash "$ROOT/benches/model.sh" > model/fit_run.txt ||
    { echo "error: the model's fit failed, see $SIGNOFF_DIR/model" >&2; exit 1; }
[ -s model/fit.txt ] || { echo "error: the model bench wrote no fit in $SIGNOFF_DIR/model" >&2; exit 1; }
echo "model fit: $(awk '$1 == "cpu_s" { print $3 }' model/fit_run.txt) CPU-s" >&2

# The supply ramp and the bias block's start pull both filter nodes below their preset before the
# first compared edge, by 0.05 mV at tt and 0.7 mV at ss (600 ppm of frequency), so the model starts
# from the same offsets.
filter_offset() {
    "$VMEAS" average settle.txt "$1" --from "$(add "$first_ref" -1.5e-9)" --to "$(add "$first_ref" -0.2e-9)" |
        awk -v v="$vstart" '$1 == "average" { printf "%.6g", $3 - v; found = 1 } END { if (!found) exit 1 }' ||
        { echo "error: no $1 before the first compared edge in settle.txt" >&2; exit 1; }
}
vctrl_offset=$(filter_offset 'v(vctrl)')
c1_offset=$(filter_offset 'v(xfilter.c1_node)')
echo "filter at the step: vctrl $vctrl_offset V, c1 $c1_offset V from the preset" >&2

# The settling run's oscillator is a B source that draws no current from vctrl, so the model runs
# without the ring's dc current into vctrl; the varactors' load is a capacitor in both.
bash "$ROOT/model/step_compare.sh" settle_error.txt model/fit.txt "$FOUT" --ring-leakage 0 --band "$band" \
    --pump-code "$pump" --vctrl-offset "$vctrl_offset" --c1-offset "$c1_offset" > model_compare.txt ||
    { echo "error: the model's step did not run, see $SIGNOFF_DIR/model_compare.txt" >&2; exit 1; }

# ten reference cycles of the whole transistor deck, started in lock
held_lock lock "$LOCK_ERROR" "$LOCK_CYCLES"
echo "filter fixture: C1 held at $c1_preset V for $fixture_current A through the fixture" >&2

"$VMEAS" phase lock.txt 'v(ref)' 'v(xdut.div)' 'v(xdut.ck)' --cycles "$((LOCK_CYCLES - 1))" --ratio "$ratio" |
    awk '$1 == "count_errors" { print }'
"$VMEAS" correction lock.txt 'v(ref)' 'v(xdut.div)' 'v(charge)' --gain-sign "$gain_sign" --min-error 2e-12 \
    --from "$(add "$first_ref" -1e-10)"
edge_errors lock.txt 'v(xdut.div)' > lock_error.txt
awk 'NR == 1 { printf "lock_initial_error_ps = %.2f\n", $2 }' lock_error.txt
power=$("$VMEAS" power lock.txt 'i(vdd)' --vdd "$vdd" --from "$first_ref" --to "$(add "$stop" -0.5e-9)" | awk '{ print $3 }')
awk -v p="$power" 'BEGIN { printf "power_mw = %.4f\n", p * 1e3 }'

# the model against the same ten cycles, from the state the deck shows before the pfd's enable, 1 ns
# before the first compared edge: the ring's frequency over the 20 ns before it, at the band's gain
# from the curve
band_gain=$(awk -v b="$band" -v v="$vstart" 'NR > 5 && $1 == b { x[n] = $2; y[n] = $3; n++ }
    END { for (i = 0; i < n - 1; i++) if (v >= x[i] && v < x[i + 1]) { printf "%.6g", (y[i + 1] - y[i]) / (x[i + 1] - x[i]); found = 1 }
        if (!found) exit 1 }' curve.txt) ||
    { echo "error: no gain of band $band at $vstart V in curve.txt" >&2; exit 1; }
"$VMEAS" start lock.txt 'v(xdut.ck)' 'v(xdut.vctrl)' 'v(xdut.xfilter.c1_node)' --gain "$band_gain" \
    --from "$(add "$first_ref" -21.5e-9)" --to "$(add "$first_ref" -1.5e-9)" > lock_start.txt
printf 'band_code = %s\npump_code = %s\n' "$band" "$pump" >> lock_start.txt
awk '$1 == "start_uncertainty_ppm" { printf "lock_start_uncertainty_ppm = %.1f\n", $3 }' lock_start.txt

# A start above its uncertainty limit gives no lock comparison, so model_error_pct is not printed and
# its row fails while the bench's other figures stand.
if bash "$ROOT/model/step_compare.sh" lock_error.txt model/fit.txt "$FOUT" --start lock_start.txt --window 40 \
    --output model/model_step_lock.txt > model_compare_lock.txt; then
    bash "$ROOT/model/agreement.sh" model_compare.txt model_compare_lock.txt
else
    echo "error: no lock comparison (see $SIGNOFF_DIR/model_compare_lock.txt), so no model_error_pct" >&2
    awk '$1 == "model_error_pct" { print "model_error_settle_pct = " $3 }' model_compare.txt
fi

echo "band_code = $band"
echo "pump_code = $pump"
echo "vctrl_start_v = $vstart"
echo "vctrl_preset_v = $preset"
echo "cpu_s = $(( $(date +%s) - started ))"
