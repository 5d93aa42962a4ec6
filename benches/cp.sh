BENCH=cp
CELLS="cp loop_filter"
source "$(dirname "$0")/lib.sh"

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
cases="0_0 31_0 0_1 31_1"

# code bits, MSB first, as source levels
levels() {
    awk -v code="$1" -v v="$vdd" 'BEGIN {
        for (k = 4; k >= 0; k--) printf "%s ", (int(code / 2 ^ k) % 2) * v
    }'
}

# dc sweeps of the control voltage
# The 2.5 mV step puts VDD/2 on a grid point at every corner.
{
    cat <<DECK
* pump current over the control window
$(deck_head)

* The first Newton passes of an operating point can meet a singular matrix at a device's internal
* thermal node (seen at ss and at ss cold), and any such warning fails the run, so each operating
* point goes straight to gmin stepping in finer steps.
.option noopiter gminsteps=20

Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias vdd ibias 10u

* static control bits through 1 kOhm
Vup up_source 0 0
Vupb upb_source 0 0
Vdn dn_source 0 0
Vdnb dnb_source 0 0
Vcode4 icp4_source 0 0
Vcode3 icp3_source 0 0
Vcode2 icp2_source 0 0
Vcode1 icp1_source 0 0
Vcode0 icp0_source 0 0
Vgear gear_source 0 0
Rup up_source up 1k
Rupb upb_source upb 1k
Rdn dn_source dn 1k
Rdnb dnb_source dnb 1k
Rcode4 icp4_source icp4 1k
Rcode3 icp3_source icp3 1k
Rcode2 icp2_source icp2 1k
Rcode1 icp1_source icp1 1k
Rcode0 icp0_source icp0 1k
Rgear gear_source gear 1k

Vforce force 0 {vdd/2}
Vmeter vctrl force 0

Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias vdd vss cp

.control
set wr_singlescale
set wr_vecnames
DECK
    for direction in up dn; do
        if [ $direction = up ]; then on=up; off=dn; else on=dn; off=up; fi
        for case in $cases; do
            code=${case%_*}
            gear=${case#*_}
            read -r b4 b3 b2 b1 b0 <<< "$(levels "$code")"
            cat <<STEP
alter V$on $vdd
alter V${on}b 0
alter V$off 0
alter V${off}b $vdd
alter Vcode4 $b4
alter Vcode3 $b3
alter Vcode2 $b2
alter Vcode1 $b1
alter Vcode0 $b0
alter Vgear $(awk -v g="$gear" -v v="$vdd" 'BEGIN { print g * v }')
dc Vforce 0.2 0.5 0.0025
wrdata ${direction}_$case.txt i(Vmeter)
STEP
        done
    done
    echo ".endc"
    echo ".end"
} > sweep.sp
spice sweep.sp

# current at VDD/2 in uA, positive into vctrl
current_at_half() {
    $VMEAS average "$1" 'i(Vmeter)' --from "$(awk -v h="$half" 'BEGIN { print h - 1e-6 }')" \
        --to "$(awk -v h="$half" 'BEGIN { print h + 1e-6 }')" | awk '{ printf "%.6g", 1e6 * $3 }'
}

flatness=0
for direction in up dn; do
    for case in $cases; do
        file=${direction}_$case.txt
        current=$(current_at_half "$file")
        figure=$($VMEAS flat "$file" 'i(Vmeter)' --from 0.2 --to 0.5 --at "$half" | awk '{ print $3 }')
        echo "$direction code ${case%_*} gear ${case#*_}: $current uA, flatness $figure %" >&2
        flatness=$(awk -v a="$flatness" -v b="$figure" 'BEGIN { print (b > a) ? b : a }')
    done
done
up=$(current_at_half up_31_0.txt)
dn=$(current_at_half dn_31_0.txt | awk '{ print -$1 }')

# hold settling from either rail, pump idle
for start in high low; do
    if [ $start = high ]; then level=$vdd; else level=0; fi
    cat > hold_$start.sp <<DECK
* hold switch settling from the $start rail
$(deck_head)

Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias vdd ibias 10u
Vreference vref_source 0 {vdd/2}
Rreference vref_source vref {400*res_scale}

* control bits through 1 kOhm, hold closes at 1 ns
Vhold hold_source 0 pulse(0 {vdd} 1n 15p 15p 1 2)
Rhold hold_source hold 1k
Rup 0 up 1k
Rdn 0 dn 1k
Rupb vdd upb 1k
Rdnb vdd dnb 1k
Rcode4 vdd icp4 1k
Rcode3 vdd icp3 1k
Rcode2 vdd icp2 1k
Rcode1 vdd icp1 1k
Rcode0 vdd icp0 1k
Rgear 0 gear 1k

Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias vdd vss cp
Xfilter vctrl hold gear vref vdd vss loop_filter

.ic v(xfilter.c1_node)=$level v(vctrl)=$level
.tran 20p 120n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
let inside = abs(v(xfilter.c1_node) - v(vref_source)) lt 0.005
wrdata hold_$start.txt inside v(xfilter.c1_node) v(vref_source)
.endc
.end
DECK
    spice hold_$start.sp
    $VMEAS until hold_$start.txt 120e-9
    settled=$($VMEAS edges hold_$start.txt inside --level 0.5 | tail -n 1)
    last=$($VMEAS average hold_$start.txt inside --from 115e-9 --to 120e-9 | awk '{ print $3 }')
    if awk -v s="$last" 'BEGIN { exit !(s < 1) }'; then
        echo "error: the R-C1 node is not within 5 mV of vref at the end of the $start run" >&2
        exit 1
    fi
    settle=$(awk -v t="$settled" 'BEGIN { printf "%.4g", (t - 1e-9) * 1e9 }')
    echo "hold from the $start rail: $settle ns" >&2
    if [ $start = high ]; then settle_high=$settle; else settle_low=$settle; fi
done

echo "up_ua = $up"
echo "dn_ua = $dn"
echo "flatness_pct = $flatness"
awk -v u="$up" -v d="$dn" 'BEGIN { m = u - d; if (m < 0) m = -m; printf "mismatch_pct = %.4g\n", 100 * m / ((u + d) / 2) }'
awk -v a="$settle_high" -v b="$settle_low" 'BEGIN { printf "hold_settle_ns = %.4g\n", (a > b) ? a : b }'
times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
