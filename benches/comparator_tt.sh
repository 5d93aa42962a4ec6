BENCH=comparator_tt
CELLS="period_comparator"
source "$(dirname "$0")/lib.sh"

# reference edge k rises at first_edge + k * period, and the logic switches one step after it
period=4e-9
first_edge=1e-9
step=0.1e-9
edge=15e-12

# reset until edge 2, runs from edge 2 to 7 and from 8 to 13, swap set in the gap, strobe at edge 13
at_edge() {
    awk -v t0=$first_edge -v p=$period -v s=$step -v k="$1" 'BEGIN { printf "%.5e", t0 + k * p + s }'
}
reset_end=$(at_edge 2)
run1_end=$(at_edge 7)
run2_start=$(at_edge 8)
strobe_time=$(at_edge 13)
stop=$(at_edge 14)

# the number from a vmeas line "name = value"
measure() {
    "$VMEAS" "$@" | awk '{ print $NF }'
}

# control bit: low or high until t, then the other level
level_after() {
    local from=$1 to=$2 t=$3
    awk -v a="$from" -v b="$to" -v t="$t" -v e=$edge 'BEGIN { printf "pwl(0 %s %.5e %s %.5e %s)", a, t, a, t + e, b }'
}

write_deck() {
    local deck=$1 ratio=$2 lead=$3
    local div_period div_delay run_wave
    div_period=$(awk -v p=$period -v r="$ratio" 'BEGIN { printf "%.6e", p * r }')
    # the first div edge of run 1 leads reference edge 3 by lead degrees of the halved signal
    div_delay=$(awk -v t0=$first_edge -v p=$period -v d="$div_period" -v a="$lead" -v e=$edge \
        'BEGIN { printf "%.6e", t0 + 3 * p - a / 360 * 2 * d - 2 * d - e / 2 }')
    run_wave=$(awk -v a="$reset_end" -v b="$run1_end" -v c="$run2_start" -v d="$strobe_time" -v e=$edge \
        'BEGIN { printf "pwl(0 0 %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0 %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0)", a, a + e, b, b + e, c, c + e, d, d + e }')
    cat > "$deck" <<DECK
* period comparator, ratio $ratio, lead $lead degrees
$(deck_head)

* The supply ramps from zero and the run starts with uic, because the operating point of the
* bistable window latches does not converge. Reset covers the first two cycles. Every node
* carries a 1 TOhm shunt, the strobe a 60 ps edge and the method is gear,
* against the time-step aborts seen at ff when the latch fires.
.option rshunt=1e12 method=gear
Vsupply vdd 0 pwl(0 0 0.5n {vdd})
Vground vss 0 0

* clocks through two inverters
Vref ref_source 0 pulse(0 {vdd} $(awk -v t=$first_edge -v e=$edge 'BEGIN { printf "%.5e", t - e / 2 }') $edge $edge $(awk -v p=$period -v e=$edge 'BEGIN { printf "%.5e", p / 2 - e }') $period)
Vdiv div_source 0 pulse(0 {vdd} $div_delay $edge $edge $(awk -v p="$div_period" -v e=$edge 'BEGIN { printf "%.5e", p / 2 - e }') $div_period)
xref ref_source ref vdrv bench_driver
xdiv div_source div vdrv bench_driver

* control bits from the logic through 1 kOhm
Vreset reset_source 0 $(level_after "{vdd}" 0 "$reset_end")
Vrun run_source 0 $run_wave
Vswap swap_source 0 $(level_after 0 "{vdd}" "$run1_end")
Vstrobe strobe_source 0 $(edge=60e-12 level_after 0 "{vdd}" "$strobe_time")
Rreset reset_source reset 1k
Rrun run_source run 1k
Rswap swap_source swap 1k
Rstrobe strobe_source strobe 1k

* bias current and vdd/2 reference
Ibias vdd ibias 10u
Vhalf half_source 0 {vdd/2}
Rhalf half_source vref 1k

Xcomparator ref div swap run reset strobe faster ibias vref vdd vss period_comparator

* synchroniser input in the logic
xsync faster faster_load vdrv bench_inv fins=1

.tran 1p $stop 0 5p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(faster) v(xcomparator.latchp) v(xcomparator.latchm) v(vdd)
.endc
.end
DECK
}

wrong=0
cases=0
smallest=""
for ratio in 0.99 1.01; do
    for lead in 45 90 120; do
        deck=case_${ratio/./}_$lead.sp
        write_deck "$deck" "$ratio" "$lead"
        spice "$deck"
        "$VMEAS" until wave.txt "$stop" > /dev/null
        vdd=$(measure average wave.txt 'v(vdd)' --from "$reset_end" --to "$stop")
        sample_from=$(awk -v t="$strobe_time" 'BEGIN { printf "%.5e", t - 0.3e-9 }')
        sample_to=$(awk -v t="$strobe_time" 'BEGIN { printf "%.5e", t - 0.05e-9 }')
        plus=$(measure average wave.txt 'v(xcomparator.latchp)' --from "$sample_from" --to "$sample_to")
        minus=$(measure average wave.txt 'v(xcomparator.latchm)' --from "$sample_from" --to "$sample_to")
        read_from=$(awk -v t="$stop" 'BEGIN { printf "%.5e", t - 0.5e-9 }')
        faster=$(measure average wave.txt 'v(faster)' --from "$read_from" --to "$stop")

        # a div period shorter than the reference must read faster = 1 and a positive latch input
        result=$(awk -v r="$ratio" -v p="$plus" -v m="$minus" -v f="$faster" -v v="$vdd" 'BEGIN {
            want = (r < 1) ? 1 : 0
            got = (f > v / 2) ? 1 : 0
            sign = want ? 1 : -1
            printf "%d %.3f", (got != want), sign * (p - m) * 1e3
        }')
        read -r miss margin <<< "$result"
        echo "ratio $ratio lead $lead: faster $faster V, latch input $margin mV toward the right sign" >&2
        wrong=$((wrong + miss))
        cases=$((cases + 1))
        smallest=$(awk -v a="$smallest" -v b="$margin" 'BEGIN { print (a == "" || b < a) ? b : a }')
    done
done

echo "wrong_signs = $wrong"
echo "cases = $cases"
echo "latch_input_mv = $smallest"
