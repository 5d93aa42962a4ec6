#!/usr/bin/env bash
BENCH=search_trial
CELLS="bias pfd cp loop_filter vco divider period_comparator"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/loop_common.sh"

# reference edge k of the source at 2 ns + k periods; the logic switches 0.1 ns after an edge
# The logic's first trial starts after 38 cycles of bias start and hold. This one starts from the
# operating point, where the bias block and the held filter have settled, and releases the restart
# after FIRST cycles of hold. The ring's start lifts the control voltage by about 4 mV through its
# varactors, and the filter's zero brings it back to its level with the ring running, within 0.1 mV
# by the first run at tt, and the ring's frequency to within 0.02% by the release.
# At ff and -40 C neither gmin nor source stepping finds the whole deck's operating point, so a deck
# without one starts from a cold supply ramp with uic, the bias block's slow nodes and the ring's
# starving gates preset from their own settled runs, and releases after COLD_FIRST cycles instead.
PERIOD=4e-9
FIRST=5
COLD_FIRST=6
TRIAL_RATIOS="12 24"
started=$(date +%s)

at_edge() {
    awk -v k="$1" -v p=$PERIOD 'BEGIN { printf "%.6g", 2e-9 + k * p + 0.1e-9 }'
}

# a bench level through the bench driver, switching at each of the given times
levels() {
    local name=$1 from=$2 times=$3 level=$2 wave t
    wave="pwl(0 {$from*vdd}"
    for t in $times; do
        wave+=" $t {$level*vdd} $(add "$t" 15e-12) {$((1 - level))*vdd}"
        level=$((1 - level))
    done
    echo "v${name}_source ${name}_source 0 $wave)"
    echo "x$name ${name}_source $name vdrv bench_driver"
}

# the trial deck released after the given cycles, from the operating point (op) or a cold ramp (cold),
# at the given step; sets the trial's times
trial_run() {
    local start=$3 supply ic tran hold_level=1level
    first=$1
    release=$(at_edge $((first + 1)))
    reset_end=$(at_edge $((first + 2)))
    run1_end=$(at_edge $((first + 7)))
    run2_start=$(at_edge $((first + 8)))
    strobe_at=$(at_edge $((first + 13)))
    stop=$(at_edge $((first + 14)))
    if [ "$start" = op ]; then
        supply="{vdd}"
        # The operating point holds these nodes, which kicks the ring at the start. The comparator
        # bias's reservoir has no dc discharge path and, left free, would take the operating point with
        # its source turned off, so it is held near its working level.
        ic="v(vctrl)={vdd/2} v(xfilter.c1_node)={vdd/2} v(xbias.cmp_node)={vdd/2}"
        tran=".tran $2 $stop 0 $2"
    else
        # hold follows the ramping supply, since at the full level it would drain C1's preset into vref
        # while vref is still near zero
        supply="pwl(0 0 $RAMP {vdd})"
        hold_level=vdd
        ic="v(vctrl)={vdd/2} v(xfilter.c1_node)={vdd/2}"$'\n'"$bias_ramp"
        tran=".tran $2 $stop 0 $2 uic"
    fi

    {
        echo "band-search trial at $FOUT Hz, band $band"
        common
        cat <<DECK
vdd vdd 0 $supply
$(loop_blocks)
* hold is high through the trial, as in the search, which bypasses the ring's starving filters
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias_vco hold vdd 0 vco
xdivider ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdd 0 divider
xcomparator ref div swap run cmp_reset strobe faster ibias_cmp vref vdd 0 period_comparator

* the duty corrector's inputs, which it would otherwise present
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
xdcc_ck ck dcc_ck vdrv bench_inv fins=2
Cfaster faster 0 0.3f

vref_source ref_source 0 pulse(0 {vdd} 2n 15p 15p 1.985n 4n)
xref ref_source ref vdrv bench_driver
$(levels restart 1 "$release")
$(levels cmp_reset 1 "$reset_end")
$(levels run 0 "$reset_end $run1_end $run2_start $strobe_at")
$(levels swap 0 "$run1_end")
$(levels strobe 0 "$strobe_at")
$(bits "$band" 5 band)
$(bits "$ratio" 5 n)
$(bits "$preset" 3 preset)
$(bits "$pump" 5 icp)
Rpfd_enable pfd_enable 0level 1k
Rgear gear 0level 1k
Rhold hold $hold_level 1k
Rbias_enable bias_enable 1level 1k
.ic $ic
+ v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.save v(ref) v(div) v(ck) v(vctrl) v(vdd) v(faster) v(restart)
$tran
.control
run
set wr_singlescale
set wr_vecnames
wrdata trial.txt v(ref) v(div) v(ck) v(vctrl) v(vdd) v(faster) v(restart)
.endc
.end
DECK
    } > trial.sp
    (spice trial.sp) 2>> trial.attempt.log
}

# one trial at FOUT in the current folder, its figures into figures.txt
trial() {
    local preset first release reset_end run1_end run2_start strobe_at stop ref_release ref3 first_div last_div freq fine start
    search_code
    band=$code
    pump=$(awk -v b="$band" '$1 == b { print $2 }' "$ROOT/benches/pump_table.txt")
    [ -n "$pump" ] || { echo "error: no pump code for band $band" >&2; exit 1; }
    preset=$(awk -v n="$ratio" '!/^#/ && $1 == n { print $2; found = 1 } END { if (!found) exit 1 }' "$ROOT/benches/preset_table.txt") ||
        { echo "error: no preset for ratio $ratio in benches/preset_table.txt" >&2; exit 1; }
    echo "N = $ratio: band $band at $code_half Hz at VDD/2, restart preset $preset" >&2

    # the last trial as the logic runs it: restart in cycle 0, reset in cycles 0 and 1, runs of five cycles
    # from edges 2 and 8 with the swap between them, strobe from edge 13
    # The 3 GHz deck can stop with a too-small step at xbias.mid at its 6.7 ps step (from a cold start at
    # ff and -40 C, and once at tt from the operating point). The 6 GHz trial's 3.3 ps step runs
    # through, so such a deck runs again at that step.
    : > trial.attempt.log
    fine=$(awk -v r="$FREF" 'BEGIN { printf "%.4g", 1 / (50 * 24 * r) }')
    start=op
    if ! trial_run "$FIRST" "$step" op; then
        if grep -qE "initial timepoint|op failed" trial.log; then
            echo "N = $ratio: no operating point, the trial starts from a cold supply ramp" >&2
            start=cold
        fi
        if [ "$start" = cold ]; then
            vstart=$half
            bias_settle
            ring_gates
            bias_ramp=$(bias_ic ramp "")$'\n'"$(ring_gate_ic ramp "")"
        fi
        if [ "$start" = op ] || ! trial_run "$COLD_FIRST" "$step" cold; then
            [ "$fine" != "$step" ] || { cat trial.attempt.log >&2; exit 1; }
            echo "N = $ratio: no clean run at a $step s step, again at $fine s" >&2
            trial_run "$first" "$fine" "$start" || { cat trial.attempt.log >&2; exit 1; }
        fi
    fi
    "$VMEAS" until trial.txt "$stop"

    # The lead is read two ways, both in degrees of the halved period. Near a decision the divider runs
    # at N times the reference, and its halved output leads by 180 (1 - m / N) degrees, where m is the
    # time in oscillator cycles from the reference edge that releases the restart to the divider's first
    # edge; that is the lead the restart sets. The trial itself runs a few percent off a ratio of 1, which
    # moves the lead at its first compared reference edge, edge 3, by 180 (1 / r - 1) degrees a cycle.
    ref_release=$("$VMEAS" edges trial.txt 'v(ref)' --from "$(add "$release" -1e-9)" --to "$release" | tail -n 1)
    ref3=$("$VMEAS" edges trial.txt 'v(ref)' --from "$(add "$(at_edge $((first + 3)))" -1e-9)" | head -n 1)
    first_div=$("$VMEAS" edges trial.txt 'v(div)' --from "$release" | head -n 1)
    [ -n "$ref_release" ] && [ -n "$ref3" ] || { echo "error: no reference edge for the lead" >&2; exit 1; }
    [ -n "$first_div" ] || { echo "error: no divider edge after the release" >&2; exit 1; }
    last_div=$("$VMEAS" edges trial.txt 'v(div)' --from "$release" --to "$ref3" | tail -n 1)
    freq=$("$VMEAS" freq trial.txt 'v(ck)' --from "$reset_end" --to "$strobe_at" | awk '$1 == "freq" && $3 > 0 { print $3 }')
    [ -n "$freq" ] || { echo "error: no oscillator frequency over the runs" >&2; exit 1; }
    period_ratio=$(awk -v f="$code_half" -v n="$ratio" -v r="$FREF" 'BEGIN { printf "%.5f", r * n / f }')
    awk -v d="$first_div" -v r="$ref_release" -v f="$freq" -v n="$ratio" \
        'BEGIN { m = (d - r) * f; printf "first_edge@_cycles = %.3f\nlead@_deg = %.1f\n", m, 180 * (1 - m / n) }' > figures.txt
    awk -v d="$last_div" -v r="$ref3" -v f="$freq" -v n="$ratio" \
        'BEGIN { printf "trial_lead@_deg = %.1f\n", (r - d) / (2 * n / f) * 360 }' >> figures.txt
    echo "period_ratio@ = $period_ratio" >> figures.txt

    # a divided period shorter than the reference must read faster
    faster=$("$VMEAS" average trial.txt 'v(faster)' --from "$(add "$stop" -0.5e-9)" --to "$stop" | awk '{ print $3 }')
    awk -v f="$faster" -v v="$SIGNOFF_VDD" -v r="$period_ratio" 'BEGIN {
        want = (r < 1) ? 1 : 0; got = (f > v / 2) ? 1 : 0
        printf "faster_expected@ = %d\nfaster_read@ = %d\nwrong@ = %d\n", want, got, (want != got) }' >> figures.txt
    # the control voltage's distance from VDD/2, averaged over each reference cycle of the two runs
    # The ring's varactors put a ripple of a few millivolts at three times the oscillator frequency on the
    # control node, which does not move the oscillator's mean frequency, so each cycle is averaged.
    worst=0
    for ((k = first + 2; k < first + 13; k++)); do
        from=$(at_edge "$k")
        to=$(at_edge $((k + 1)))
        mean=$("$VMEAS" average trial.txt 'v(vctrl)' --from "$from" --to "$to" | awk '{ print $3 }')
        supply=$("$VMEAS" average trial.txt 'v(vdd)' --from "$from" --to "$to" | awk '{ print $3 }')
        worst=$(awk -v w="$worst" -v m="$mean" -v s="$supply" 'BEGIN { d = m - s / 2; if (d < 0) d = -d; print (d > w) ? d : w }')
    done
    awk -v w="$worst" 'BEGIN { printf "vctrl@_mv = %.3f\n", w * 1e3 }' >> figures.txt
    "$VMEAS" distance trial.txt 'v(vctrl)' 'v(vdd)' --share 0.5 --from "$reset_end" --to "$strobe_at" |
        awk '{ printf "vctrl_peak@_mv = %.3f\n", $3 * 1e3 }' >> figures.txt
    echo "band_code@ = $band" >> figures.txt
    echo "preset@ = $preset" >> figures.txt
}

# The 3 GHz trial runs at twice the 6 GHz step, and the edges of its divider, latch and bias hold the
# step down as well, so it costs about two thirds of the 6 GHz trial. Each trial runs in a folder of
# its own, since their deck names are the same.
for n in $TRIAL_RATIOS; do
    mkdir -p "n$n"
    cp .spiceinit "n$n/"
    (
        cd "n$n"
        FOUT=$(awk -v n="$n" -v r="$FREF" 'BEGIN { printf "%.6g", n * r }')
        ratio=$n
        step=$(awk -v f="$FOUT" 'BEGIN { printf "%.4g", 1 / (50 * f) }')
        trial
    )
    [ -s "n$n/figures.txt" ] || { echo "error: the trial at N = $n wrote no figures" >&2; exit 1; }
    sed "s/@/_n$n/" "n$n/figures.txt"
done

# the wrong decisions of both trials, and the worse control-voltage figures
cat n*/figures.txt | awk -F' = ' '
    $1 == "wrong@" { wrong += $2; seen++ }
    $1 == "vctrl@_mv" && $2 > vctrl { vctrl = $2 }
    $1 == "vctrl_peak@_mv" && $2 > peak { peak = $2 }
    END { if (seen != 2) exit 1; printf "wrong = %d\nvctrl_mv = %.3f\nvctrl_peak_mv = %.3f\n", wrong, vctrl, peak }' ||
    { echo "error: the two trials did not both give a decision" >&2; exit 1; }
echo "cpu_s = $(( $(date +%s) - started ))"
