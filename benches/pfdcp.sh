BENCH=pfdcp
CELLS="pfd cp bias loop_filter vco divider"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/loop_common.sh"

vdd=$SIGNOFF_VDD
period=4e-9
enable_time=30e-9
first_edge=32e-9
div_high=330e-12
edge=15e-12
long_error=1800
ramp_end=2e-9
change_window=600e-12

# One deck runs every case in turn after a single power-up: code 4 (the pump table's code for the
# typical 6 GHz band) first, then 0, 31 and 31 in gear. Each case starts with zero-error cycles, the first with a
# longer stretch for the settling figure, then the errors, then a long up and a long dn pulse whose
# middles give the dc currents. The code changes in the quiet part after the long dn pulse.
cases="4_0 0_0 31_0 31_1"
first_zeros=6
later_zeros=3
sweep=$(for magnitude in 5 10 20 30 40 50 60 70 80 90 100; do printf -- '-%s %s ' $magnitude $magnitude; done)
schedule=$(
    index=0
    for case in $cases; do
        zeros=$later_zeros
        [ $index -eq 0 ] && zeros=$first_zeros
        for k in $(seq $zeros); do echo "$case 0"; done
        for error in $sweep $long_error -$long_error; do echo "$case $error"; done
        index=$((index + 1))
    done
)
count=$(echo "$schedule" | wc -l)
errors=$(echo "$schedule" | awk '{ printf "%s ", $2 }')
stop=$(awk -v t0=$first_edge -v p=$period -v n=$count 'BEGIN { printf "%.4e", t0 + n * p - 1e-9 }')

# code bits and gear as piecewise-linear levels: each case's values from the quiet time before its first cycle
bit_source() {
    local bit=$1
    echo "$schedule" | awk -v bit="$bit" -v v="$vdd" -v t0=$first_edge -v p=$period -v e=$edge '
        function level(c,   code, gear) {
            split(c, part, "_"); code = part[1]; gear = part[2]
            if (bit == "gear") return gear * v
            return (int(code / 2 ^ bit) % 2) * v
        }
        { k = NR; if (NR == 1 || $1 != last) { start[++n] = k; name[n] = $1; last = $1 } }
        END {
            printf "pwl(0 %s", level(name[1])
            for (i = 2; i <= n; i++) {
                t = t0 + (start[i] - 1) * p - 2.5e-9 - e / 2
                printf " %.9e %s %.9e %s", t, level(name[i - 1]), t + e, level(name[i])
            }
            printf ")"
        }'
}

# windows at the fine step: the start up to the given time, the enable, the code changes, each cycle's
# clock edges with the pulses and divider fall behind them, and the reference fall
# After a source corner ngspice restarts from a tenth of the step before it, so a window that opens 15 ps
# before an edge's ramp steps through the edge as a longer one does. The trapezoidal rule rings on the meter current from the end of a pulse until
# the divider fall, and a window edge in that stretch moved single charges by up to 0.0013 fC, so the
# window holds to 90 ps past the divider fall. Windows after a clock fall run 100 ps, since at 60 ps the
# deck stopped with "timestep too small" at ibias 85 ps after a reference fall (tt).
# A long pulse steps freely from the end of its current's read to its closing edge.
fine_windows() {
    echo "0 $1"
    awk -v t="$enable_time" -v w="$change_window" 'BEGIN { print t - 100e-12, t + w }'
    echo "$schedule" | awk -v t0=$first_edge -v p=$period -v e=$edge -v w="$change_window" -v hi=$div_high '
        { t = t0 + (NR - 1) * p; error = $2 * 1e-12 }
        NR > 1 && $1 != last { c = t - 2.5e-9 - e / 2; print c - 100e-12, c + w }
        {
            end = t + (error > 0 ? error : 0) + 420e-12
            if (error < 0 && error > -hi) end = t + error + 420e-12
            if (error > hi) {
                print t - 15e-12, t + 1.5e-9
                print t + error - 15e-12, end
            } else if (error < -hi) {
                print t + error - 15e-12, t - 0.5e-9
                print t - 15e-12, end
            } else
                print t + (error < 0 ? error : 0) - 15e-12, end
            print t + p / 2 - 20e-12, t + p / 2 + 100e-12
            last = $1
        }'
}

write_deck() {
    local deck=$1 step=$2 start=$3
    local div_points
    div_points=$(echo "$errors" | awk -v t0=$first_edge -v p=$period -v hi=$div_high -v e=$edge '{
        for (k = 1; k <= NF; k++) {
            t = t0 + (k - 1) * p + $k * 1e-12
            printf " %.9e 0 %.9e {vdd} %.9e {vdd} %.9e 0", t - e / 2, t + e / 2, t + hi - e / 2, t + hi + e / 2
        }
    }')
    cat > "$deck" <<DECK
* pfd driving the pump into a held control voltage, every case in turn
$(deck_head)

* supply ramp over 1 ns, every node from zero
Vsupply vdd 0 pwl(0 0 1n {vdd})
Vground vss 0 0

* 10 uA from a pmos source on vdd, its gate filtered as in the bias block
Ireference bias_diode 0 pwl(0 0 1n 10u)
Nbias_diode bias_diode bias_diode vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nbias_source ibias bias_diode vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Cbias_diode bias_diode vdd 0.3p

* clocks through two inverters
Vref ref_source 0 pulse(0 {vdd} $(awk -v t=$first_edge -v e=$edge 'BEGIN { printf "%.9e", t - e / 2 }') $edge $edge $(awk -v p=$period -v e=$edge 'BEGIN { printf "%.9e", p / 2 - e }') $period)
Vdiv div_source 0 pwl(0 0$div_points)
xref ref_source ref vdrv bench_driver
xdiv div_source div vdrv bench_driver

* static bits through 1 kOhm, enable rises at $enable_time
Venable enable_source 0 pwl(0 0 $(awk -v t=$enable_time -v e=$edge 'BEGIN { printf "%.9e 0 %.9e", t - e / 2, t + e / 2 }') {vdd})
Renable enable_source enable 1k
Vcode4 icp4_source 0 $(bit_source 4)
Vcode3 icp3_source 0 $(bit_source 3)
Vcode2 icp2_source 0 $(bit_source 2)
Vcode1 icp1_source 0 $(bit_source 1)
Vcode0 icp0_source 0 $(bit_source 0)
Vgear gear_source 0 $(bit_source gear)
Rcode4 icp4_source icp4 1k
Rcode3 icp3_source icp3 1k
Rcode2 icp2_source icp2 1k
Rcode1 icp1_source icp1 1k
Rcode0 icp0_source icp0 1k
Rgear gear_source gear 1k

* control voltage held at VDD/2 through the meter
Vforce force 0 pwl(0 0 1n {vdd/2})
Vmeter vctrl force 0

Xpfd ref div enable up upb dn dnb wide vdd vss pfd
Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias vdd vss cp
xwide wide wide_load vdrv bench_inv fins=1

* The pfd's dynamic nodes float at dc, so the deck starts from zero with uic; the pump finds its own
* operating point during the supply ramp and the 30 ns before the enable.
* The stretches between the windows are stepped on the truncation error alone, at a tolerance of 1
* against the default 7: at 7 the first cycle after the enable moved by 0.005 fC at tt, at 1 by 0.0006 fC.
.option trtol=1
.control
$(fine_windows "$start" | stepped_run "$step" "$stop")
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(Vmeter) v(xcp.replica) v(vctrl)
.endc
.end
DECK
}

# The kit's gate-current model stops the solver on a too-small step where a drain-source voltage
# changes sign; at ff it still stops this deck at 1 ps. At tt the deck runs to its end at 5 ps, but
# the charges of single cycles then move by up to 0.06 fC, and at 2 ps by up to 0.014 fC, which moves
# the slope over a 5 ps error step by 13%. At 1.25 ps tt and ss agree with 1 ps within 2%, but at ff
# the largest slope reads 1.23 against 1.12 at 0.8 ps. So the windows of fine_windows run at 1 ps and,
# if the deck stops short there, again finer.
# Every clock corner lies at an odd multiple of 2.5 ps, and the enable and code edges are centred
# the same way. After a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step and then
# the maximum step, so at 1 ps and 0.75 ps no later corner falls on that grid. At 0.8 ps a corner
# 10 ps or 310 ps on is reached a rounding error early, and the tiny step left ends the run with
# "timestep too small"; at 1 ps an uncentred code edge 477.5 ps before a reference corner does the same.
# Each window of fine_windows starts that grid afresh from a first step that depends on the step before
# the window, so the corners' placement no longer keeps them off it.
# At ff the bias diode stopped the deck on a too-small step at 7 and 8 ns, at 1 ps and at 0.75 ps, where
# the truncation error set the step after the supply ramp. So a deck that stops short runs again with
# the fine step from the start to the first edge, at 1 ps and then at 0.75 ps.
run_deck() {
    local attempt step start
    : > attempt.log
    for attempt in "1p $ramp_end" "1p $first_edge" "0.75p $first_edge"; do
        read -r step start <<< "$attempt"
        write_deck pfdcp.sp "$step" "$start"
        # a step that a finer one replaces is no failure, so its messages stay in the attempt log
        if (spice pfdcp.sp) 2>> attempt.log; then
            echo "maximum step $step, fine up to $start s" >&2
            return 0
        fi
        echo "pfdcp.sp stopped short at a maximum step of $step, fine up to $start s" >&2
    done
    cat attempt.log >&2
    return 1
}

# per cycle: case, error, charge in fC, replica offset in mV 0.5 ns before the reference edge, edge time
# The charge window of a cycle runs from 2.5 ns before its reference edge to 1.5 ns after it.
cycles() {
    $VMEAS cycles wave.txt 'i(Vmeter)' 'v(xcp.replica)' 'v(vctrl)' --first $first_edge --period $period \
        --count "$count" --open 2.5e-9 --quiet 0.5e-9 |
        paste -d ' ' <(echo "$schedule") - | awk '{ print $1, $2, $4, $5, $3 }'
}

# average meter current in uA over a window
mean_current() {
    $VMEAS average wave.txt 'i(Vmeter)' --from "$1" --to "$2" | awk '{ printf "%.6g", 1e6 * $3 }'
}

# figures of one case from its rows of the cycle table
judge() {
    local case=$1 up=$2 dn=$3 first=$4
    awk -v want="$case" '$1 == want' cycles.txt > case_$case.txt

    # the zero-error cycles come first, and the last of them is the zero point of the sweep
    awk '$2 == 0 { print $5, $3 }' case_$case.txt > zeros_$case.txt
    if [ "$first" = 1 ]; then
        $VMEAS settle zeros_$case.txt --tolerance 0.1 |
            awk -v enable="$enable_time" '{ t = 1e9 * ($3 - 2.5e-9 - enable); printf "settle_ns %.3f\n", t < 0 ? 0 : t }'
    fi
    { tail -n 1 zeros_$case.txt | awk '{ print 0, $2 }'
      awk -v long="$long_error" '$2 != 0 && $2 != long && $2 != -long { print $2, $3 }' case_$case.txt; } > points_$case.txt
    $VMEAS slopes points_$case.txt --up "$up" --dn "$dn" | awk '{ print $1, $3 }'

    # the replica is read where neither this cycle nor the one before carried a long pulse
    awk -v long="$long_error" '{ this = ($2 == long || $2 == -long) }
        NR > 1 && !this && !before { print $4 } { before = this }' case_$case.txt > offsets_$case.txt
    $VMEAS largest offsets_$case.txt | awk '{ printf "replica_offset_mv %.3f\n", $3 }'
}

run_deck
$VMEAS until wave.txt "$stop"
cycles > cycles.txt

first=1
for case in $cases; do
    up_edge=$(awk -v c="$case" -v e="$long_error" '$1 == c && $2 == e { print $5 }' cycles.txt)
    dn_edge=$(awk -v c="$case" -v e="-$long_error" '$1 == c && $2 == e { print $5 }' cycles.txt)
    up=$(mean_current "$(awk -v t="$up_edge" 'BEGIN { print t + 0.5e-9 }')" "$(awk -v t="$up_edge" 'BEGIN { print t + 1.5e-9 }')")
    dn=$(mean_current "$(awk -v t="$dn_edge" 'BEGIN { print t - 1.5e-9 }')" "$(awk -v t="$dn_edge" 'BEGIN { print t - 0.5e-9 }')" | awk '{ print -$1 }')
    echo "code ${case%_*} gear ${case#*_}: up $up uA, dn $dn uA" >&2
    judge "$case" "$up" "$dn" $first > figures_$case.txt
    sed "s/^/  /" figures_$case.txt >&2
    first=0
done

# worst over the cases
cat figures_*.txt | awk '
    $1 == "settle_ns" || $1 == "static_phase_error_ps" || $1 == "slope_max_ratio" || $1 == "replica_offset_mv" { if (!($1 in v) || $2 > v[$1]) v[$1] = $2 }
    $1 == "slope_min_ratio" { if (!($1 in v) || $2 < v[$1]) v[$1] = $2 }
    $1 == "nonmonotonic_steps" { v[$1] += $2 }
    END {
        split("slope_min_ratio slope_max_ratio nonmonotonic_steps settle_ns static_phase_error_ps replica_offset_mv", order, " ")
        for (i = 1; i <= 6; i++) print order[i] " = " v[order[i]]
    }'
# reference spur: the first case's settled zero-error ripple through the filter, with the gain of the
# oscillator at the band that the search picks for 6 GHz, for a narrowband sideband of Kvco V / (2 fref)
search_code
low=$(oscillator "$code" "$(add "$half" -0.025)" gain_low)
high=$(oscillator "$code" "$(add "$half" 0.025)" gain_high)
ring_deck "$code" "pwl(0 $half 2n $half 4n $(add "$half" 0.05))" varactor 'i(vctrl) v(ck)'
ring=$("$VMEAS" capacitance varactor.txt 'i(vctrl)' 'v(ck)' --from 1e-9 --to 2e-9 --at 2.4e-9 --until 3.6e-9 \
    --slope 2.5e7 | awk '$3 > 0 { printf "%.4g", $3 }')
[ -n "$ring" ] || { echo "error: no capacitance from the ring's control node" >&2; exit 1; }
settled=$(awk -v c="${cases%% *}" '$1 == c && $2 == 0 { edge = $5 } END { print edge }' cycles.txt)
ripple=$("$VMEAS" harmonic wave.txt 'i(Vmeter)' --at 250e6 --from "$(add "$settled" -2.5e-9)" --to "$(add "$settled" 1.5e-9)" |
    awk '{ print $3 }')
awk -v i="$ripple" -v low="$low" -v high="$high" -v ring="$ring" -v rs="$SIGNOFF_RES_SCALE" -v cs="$SIGNOFF_CAP_SCALE" \
    -v r="$(filter_value Rzero)" -v c1="$(filter_value C1)" -v c2="$(filter_value C2)" -v band="$code" '
    function number(x) {
        if (x ~ /p$/) return substr(x, 1, length(x) - 1) * 1e-12
        if (x ~ /k$/) return substr(x, 1, length(x) - 1) * 1e3
        return x + 0
    }
    BEGIN {
        w = 2 * 3.14159265358979 * 250e6
        re1 = number(r) * rs; a = number(c1) * cs; b = number(c2) * cs + ring
        # R + 1/(jwC1) in parallel with 1/(jwC2), C2 with the ring on the control node
        im1 = -1 / (w * a); im2 = -1 / (w * b)
        nre = -im1 * im2; nim = re1 * im2
        dre = re1; dim = im1 + im2
        z = sqrt((nre * nre + nim * nim) / (dre * dre + dim * dim))
        gain = (high - low) / 0.05
        beta = gain * i * z / 250e6
        printf "spur: band %d, %.4g GHz/V, ripple %.4g uA at 250 MHz, filter %.4g Ohm\n", band, gain / 1e9, i * 1e6, z > "/dev/stderr"
        printf "spur_dbc = %.2f\n", 20 * log(beta / 2) / log(10)
    }'

times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
