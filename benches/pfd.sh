BENCH=pfd
CELLS="pfd"
source "$(dirname "$0")/lib.sh"

period=4e-9
first_edge=4e-9
div_high=330e-12
edge=15e-12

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
            printf " %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", t - e / 2, t + e / 2, t + hi - e / 2, t + hi + e / 2
        }
    }')
    cat > "$deck" <<DECK
* pfd phase sweep
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param mm_sigma=0

.subckt bench_inverter in out vdd vss fins=1
Np out in vdd vdd pmos_lvt l=20n nfin={fins} delvtrand={agauss(0, mm_sigma, 1)}
Nn out in vss vss nmos_lvt l=20n nfin={fins} delvtrand={agauss(0, mm_sigma, 1)}
.ends bench_inverter

Vsupply vdd 0 {vdd}
Vground vss 0 0

* clocks through two inverters
Vref ref_source 0 pulse(0 {vdd} $(awk -v t=$first_edge -v e=$edge 'BEGIN { printf "%.5e", t - e / 2 }') $edge $edge $(awk -v p=$period -v e=$edge 'BEGIN { printf "%.5e", p / 2 - e }') $period)
Vdiv div_source 0 pwl(0 0$div_points)
Xref1 ref_source ref_mid vdd vss bench_inverter fins=2
Xref2 ref_mid ref vdd vss bench_inverter fins=4
Xdiv1 div_source div_mid vdd vss bench_inverter fins=2
Xdiv2 div_mid div vdd vss bench_inverter fins=4

Xpfd ref div vdd up upb dn dnb wide vdd vss pfd

* pump steering gates and the logic input
Xup up up_load vdd vss bench_inverter fins=2
Xupb upb upb_load vdd vss bench_inverter fins=2
Xdn dn dn_load vdd vss bench_inverter fins=2
Xdnb dnb dnb_load vdd vss bench_inverter fins=2
Xwide wide wide_load vdd vss bench_inverter fins=1

* The dynamic nodes float at dc and the operating point does not converge, so the run starts from
* zero with uic and the first cycle is left out.
.tran $step $stop 0 $step uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(div) v(up) v(dn) v(wide) v(vdd)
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
        if (spice "$deck"); then
            return 0
        fi
        echo "$deck stopped short at a maximum step of $step" >&2
    done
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
