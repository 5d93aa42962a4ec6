BENCH=pfd
CELLS="pfd cp"
source "$(dirname "$0")/lib.sh"

period=4e-9
first_edge=4e-9
div_high=330e-12
edge=15e-12

# windows at the fine step: the first nanosecond, each cycle's clock edges with the pulses behind them,
# the divider fall and the reference fall
# At ff a free step from the start stopped the deck on a too-small step at the reference driver 0.24 ns in.
# After a source corner ngspice restarts from a tenth of the step before it, so a window that opens 15 ps
# before an edge's ramp steps through the edge as a longer one does. The pulses and the sample of wide
# are over 150 ps after the later edge, and windows after a clock fall run 100 ps, as in the pfdcp bench.
fine_windows() {
    echo "0 1e-9"
    echo "$1" | awk -v t0=$first_edge -v p=$period -v hi=$div_high '{
        for (k = 1; k <= NF; k++) {
            t = t0 + (k - 1) * p; error = $k * 1e-12
            print t + (error < 0 ? error : 0) - 15e-12, t + (error > 0 ? error : 0) + 150e-12
            print t + error + hi - 20e-12, t + error + hi + 100e-12
            print t + p / 2 - 20e-12, t + p / 2 + 100e-12
        }
    }'
}

# deck with one reference cycle per phase error (ps), after one cycle at zero error
write_deck() {
    local deck=$1 step=$2
    shift 2
    local errors="0 $*"
    local count=$#
    stop=$(awk -v t0=$first_edge -v p=$period -v n=$count 'BEGIN { printf "%.4e", t0 + (n + 1) * p }')
    local div_points
    div_points=$(echo "$errors" | awk -v t0=$first_edge -v p=$period -v hi=$div_high -v e=$edge '{
        for (k = 1; k <= NF; k++) {
            t = t0 + (k - 1) * p + $k * 1e-12
            printf " %.9e 0 %.9e {vdd} %.9e {vdd} %.9e 0", t - e / 2, t + e / 2, t + hi - e / 2, t + hi + e / 2
        }
    }')
    cat > "$deck" <<DECK
* pfd phase sweep
$(deck_head)

Vsupply vdd 0 {vdd}
Vground vss 0 0

* clocks through two inverters
Vref ref_source 0 pulse(0 {vdd} $(awk -v t=$first_edge -v e=$edge 'BEGIN { printf "%.5e", t - e / 2 }') $edge $edge $(awk -v p=$period -v e=$edge 'BEGIN { printf "%.5e", p / 2 - e }') $period)
Vdiv div_source 0 pwl(0 0$div_points)
xref ref_source ref vdrv bench_driver
xdiv div_source div vdrv bench_driver

Xpfd ref div vdd up upb dn dnb wide vdd vss pfd

* the pump is the load, at code 31 in gear into a held control voltage, and the logic input
Ibias vdd ibias 10u
Vforce force 0 {vdd/2}
Vmeter vctrl force 0
Xcp up upb dn dnb vdd vdd vdd vdd vdd vdd vctrl ibias vdd vss cp
xwide wide wide_load vdrv bench_inv fins=1

* The dynamic nodes float at dc and the operating point does not converge, so the run starts from
* zero with uic and the first cycle is left out. Between the windows of fine_windows, where only the
* held level of wide is read, the step follows the truncation error alone.
.control
$(fine_windows "$errors" | stepped_run "$step" "$stop")
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(div) v(up) v(upb) v(dn) v(dnb) v(wide) v(vdd)
.endc
.end
DECK
}

# The kit's gate-current model can stall the solver where a drain-source voltage changes sign (seen at
# ff and -40 C), which ends the run on a too-small step. Such a deck is written again at a finer step.
run_deck() {
    local deck=$1 step
    shift
    for step in 1p 0.8p 0.6p; do
        write_deck "$deck" $step "$@"
        # a step that a finer one replaces is no failure, so its messages stay in the attempt log
        if (spice "$deck") 2> attempt.log; then
            return 0
        fi
        echo "$deck stopped short at a maximum step of $step" >&2
    done
    cat attempt.log >&2
    return 1
}

# wide over the rest of cycle k after the later edge: 1 set, 0 clear, 2 not held
wide_state() {
    local k=$1 vdd=$2
    local start middle finish first second
    start=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 1.1e-9 }')
    middle=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 2.5e-9 }')
    finish=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 3.9e-9 }')
    first=$($VMEAS average wave.txt 'v(wide)' --from "$start" --to "$middle" | awk '{ print $3 }')
    second=$($VMEAS average wave.txt 'v(wide)' --from "$middle" --to "$finish" | awk '{ print $3 }')
    awk -v a="$first" -v b="$second" -v v="$vdd" 'BEGIN {
        sa = (a > v / 2); sb = (b > v / 2)
        print (sa != sb) ? 2 : sa
    }'
}

# high time of an output in cycle k, s
pulse_width() {
    local k=$1 signal=$2
    local from to rise fall
    from=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p - 0.2e-9 }')
    to=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 1.0e-9 }')
    rise=$($VMEAS edges wave.txt "$signal" --from "$from" --to "$to")
    rise=${rise%%$'\n'*}
    fall=$($VMEAS edges wave.txt "$signal" --falling --from "$rise" --to "$to")
    fall=${fall%%$'\n'*}
    awk -v r="$rise" -v f="$fall" 'BEGIN { print f - r }'
}

# 50% crossing of an output in cycle k, s
crossing() {
    local k=$1 signal=$2 direction=$3
    local from to
    from=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p - 0.2e-9 }')
    to=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 1.0e-9 }')
    $VMEAS edges wave.txt "$signal" $direction --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --from "$from" --to "$to" | head -n 1
}

# true against complement at the pump's gates, up against dn, and how near each comes to its rail
outputs() {
    local k=$1
    local up_rise up_fall upb_rise upb_fall dn_rise dn_fall dnb_rise dnb_fall from to
    up_rise=$(crossing $k 'v(up)' "")
    up_fall=$(crossing $k 'v(up)' --falling)
    upb_rise=$(crossing $k 'v(upb)' "")
    upb_fall=$(crossing $k 'v(upb)' --falling)
    dn_rise=$(crossing $k 'v(dn)' "")
    dn_fall=$(crossing $k 'v(dn)' --falling)
    dnb_rise=$(crossing $k 'v(dnb)' "")
    dnb_fall=$(crossing $k 'v(dnb)' --falling)
    awk -v a="$up_rise" -v b="$upb_fall" -v c="$up_fall" -v d="$upb_rise" \
        -v e="$dn_rise" -v f="$dnb_fall" -v g="$dn_fall" -v h="$dnb_rise" 'function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        s = abs(a - b); if (abs(c - d) > s) s = abs(c - d); if (abs(e - f) > s) s = abs(e - f); if (abs(g - h) > s) s = abs(g - h)
        printf "output_skew_ps = %.2f\n", 1e12 * s
        printf "up_dn_delay_ps = %.2f\n", 1e12 * abs(a - e)
    }'
    from=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p - 0.2e-9 }')
    to=$(awk -v t0=$first_edge -v p=$period -v k=$k 'BEGIN { print t0 + k * p + 1.0e-9 }')
    awk -v from="$from" -v to="$to" -v v="$vdd" 'NR > 1 && $1 >= from && $1 <= to {
        if ($4 > up) up = $4; if (n == 0 || $5 < upb) upb = $5; if ($6 > dn) dn = $6; if (n++ == 0 || $7 < dnb) dnb = $7
    } END {
        m = v - up; if (upb > m) m = upb; if (v - dn > m) m = v - dn; if (dnb > m) m = dnb
        printf "rail_miss_mv = %.1f\n", 1e3 * m
    }' wave.txt
}

# sweep
errors=$(seq -100 10 100)
run_deck sweep.sp $errors
$VMEAS until wave.txt "$stop"
vdd=$SIGNOFF_VDD

in_window=0
missed=0
late=""
early=""
k=0
for error in $errors; do
    k=$((k + 1))
    state=$(wide_state $k "$vdd")
    magnitude=${error#-}
    if [ "$magnitude" -le 40 ] && [ "$state" != 0 ]; then in_window=$((in_window + 1)); fi
    if [ "$magnitude" -ge 80 ] && [ "$state" != 1 ]; then missed=$((missed + 1)); fi
    if [ "$state" = 2 ]; then echo "wide does not hold at $error ps" >&2; fi
    if [ "$state" = 1 ] && [ "$error" -gt 0 ] && [ -z "$late" ]; then late=$error; fi
    if [ "$state" = 1 ] && [ "$error" -lt 0 ]; then early=$magnitude; fi
    if [ "$error" = 0 ]; then
        up_width=$(pulse_width $k 'v(up)')
        dn_width=$(pulse_width $k 'v(dn)')
        outputs $k > outputs.txt
    fi
done
if [ -z "$late" ] || [ -z "$early" ]; then
    echo "error: wide is never set on one side of the sweep" >&2
    exit 1
fi

# halve the step at each window edge
run_deck edges.sp $((late - 5)) $((5 - early))
$VMEAS until wave.txt "$stop"
late_state=$(wide_state 1 "$vdd")
early_state=$(wide_state 2 "$vdd")
if [ "$late_state" = 1 ]; then late=$((late - 5)); fi
if [ "$early_state" = 1 ]; then early=$((early - 5)); fi

awk -v u="$up_width" -v d="$dn_width" 'BEGIN { printf "pulse_width_ps = %.1f\n", 1e12 * (u > d ? u : d) }'
echo "window_late_ps = $late"
echo "window_early_ps = $early"
echo "wide_in_window = $in_window"
echo "wide_missed = $missed"
cat outputs.txt
times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
