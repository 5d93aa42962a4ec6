#!/usr/bin/env bash
BENCH=loop
CELLS="bias pfd cp loop_filter vco divider period_comparator dcc"
source "$(dirname "$0")/lib.sh"

FOUT=${FOUT:-6.0e9}
FREF=250e6
STOP=${LOOP_STOP:-450e-9}
CYCLES=${LOOP_CYCLES:-50}
PHASE_ERROR=30e-12
RELEASE=25e-9
DUTY_CODE=64

ratio=$(awk -v f="$FOUT" -v r="$FREF" 'BEGIN { n = f / r; if (n != int(n) || n < 12 || n > 24) exit 1; print n }') ||
    { echo "error: FOUT must be 12 to 24 times $FREF" >&2; exit 1; }
step=$(awk -v f="$FOUT" 'BEGIN { printf "%.4g", 1 / (50 * f) }')
vdd=$SIGNOFF_VDD

bits() {
    local value=$1 width=$2 prefix=$3 out="" bit
    for ((bit = width - 1; bit >= 0; bit--)); do
        out+="R$prefix$bit $prefix$bit $(( (value >> bit) & 1 ? 1 : 0 ))level 1k"$'\n'
    done
    printf '%s' "$out"
}

common() {
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param mm_sigma=0
.option method=trap

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vhigh 1level 0 {vdd}
vlow 0level 0 0

.subckt bench_inv a y supply fins=2
Nn y a 0 0 nmos_lvt l=20n nfin={fins}
Np y a supply supply pmos_lvt l=20n nfin={fins}
.ends
.subckt bench_driver a y supply
x1 a m supply bench_inv fins=2
x2 m y supply bench_inv fins=4
.ends
DECK
}

# oscillator at the corner, on the bench's 10 uA and its next stages' inputs
oscillator() {
    local code=$1 vctrl=$2 name=$3
    {
        echo "oscillator at code $code, vctrl $vctrl"
        common
        cat <<DECK
vctrl vctrl 0 $vctrl
ibias vdd ibias 10u
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias vdd 0 vco
xdivider_in ck divider_in vdrv bench_inv fins=2
xdcc_in ck dcc_in vdrv bench_inv fins=4
xckb_in ckb ckb_in vdrv bench_inv fins=2
Cdivider_in divider_in 0 2f
Cdcc_in dcc_in 0 2f
Cckb_in ckb_in 0 2f
$(bits "$code" 5 band)
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.tran $step 4n 0 $step
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ck)
.endc
.end
DECK
    } > "$name.sp"
    spice "$name.sp"
    "$VMEAS" until "$name.txt" 4e-9
    "$VMEAS" freq "$name.txt" 'v(ck)' --from 1.8e-9 | awk '{ print $3 }'
}

# band search as the logic runs it, at VDD/2
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
code=0
: > curve.txt
for bit in 4 3 2 1 0; do
    trial=$((code | (1 << bit)))
    f=$(oscillator "$trial" "$half" "search$bit")
    echo "$trial $half $f" >> curve.txt
    if awk -v f="$f" -v t="$FOUT" 'BEGIN { exit !(f > t) }'; then code=$trial; fi
done
for vctrl in 0.15 0.2 0.25 0.3 $half 0.4 0.45 0.5 0.55; do
    f=$(oscillator "$code" "$vctrl" "curve_$vctrl")
    echo "$code $vctrl $f" >> curve.txt
done
chosen=$("$VMEAS" pick curve.txt --vdd "$vdd" --target "$FOUT")
band=$(echo "$chosen" | awk '$1 == "code" { print $3 }')
vstart=$(echo "$chosen" | awk '$1 == "vctrl" { print $3 }')
[ "$band" = "$code" ] || { echo "error: the search chose $code but the curve gives $band" >&2; exit 1; }
pump=$(awk -v b="$band" '$1 == b { print $2 }' "$ROOT/benches/pump_table.txt")
[ -n "$pump" ] || { echo "error: no pump code for band $band" >&2; exit 1; }
echo "band $band, vctrl $vstart V, pump code $pump" >&2

# whole transistor deck from that band
loop_deck() {
    local first_ref=$1 stop=$2 name=$3
    {
        echo "closed loop at $FOUT Hz"
        common
        cat <<DECK
xdut ref n4 n3 n2 n1 n0 restart band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 gear hold
+ bias_enable swap run cmp_reset strobe enable d6 d5 d4 d3 d2 d1 d0 spine wide faster duty_high vdd 0 vesband
.include $ROOT/circuits/vesband.sp
Cspine spine 0 50f
vref_source ref_source 0 pulse(0 {vdd} $first_ref 15p 15p 1.985n 4n)
xref ref_source ref vdrv bench_driver
vrestart restart_source 0 pwl(0 {vdd} $RELEASE {vdd} $(awk -v t=$RELEASE 'BEGIN { print t + 15e-12 }') 0)
xrestart restart_source restart vdrv bench_driver
$(bits "$band" 5 band)
$(bits "$ratio" 5 n)
$(bits "$pump" 5 icp)
$(bits "$DUTY_CODE" 7 d)
Rgear gear 0level 1k
Rhold hold 0level 1k
Rbias_enable bias_enable 1level 1k
Rswap swap 0level 1k
Rrun run 0level 1k
Rcmp_reset cmp_reset 1level 1k
Rstrobe strobe 0level 1k
Renable enable 1level 1k
.ic v(xdut.vctrl)=$vstart v(xdut.xfilter.$FILTER_NODE)=$vstart
+ v(xdut.xvco.ring0)=0 v(xdut.xvco.ring1)={vdd} v(xdut.xvco.ring2)=0
.save v(ref) v(xdut.div) v(xdut.ck) v(xdut.vctrl) v(spine) i(vdd) v(restart_source) v(restart)
.tran $step $stop 0 $step uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref) v(xdut.div) v(xdut.ck) v(xdut.vctrl) v(spine) i(vdd) v(restart_source) v(restart)
.endc
.end
DECK
    } > "$name.sp"
    spice "$name.sp"
    "$VMEAS" until "$name.txt" "$stop"
}

# the first divider edge sets where the reference must start for the phase error
FILTER_NODE=c1_node
loop_deck 1 $(awk -v t=$RELEASE 'BEGIN { print t + 10e-9 }') start
first_div=$("$VMEAS" edges start.txt 'v(xdut.div)' --from "$RELEASE" | head -n 1)
[ -n "$first_div" ] || { echo "error: no divider edge after the restart" >&2; exit 1; }
# the reference source is placed early by its driver's delay, which the restart driver shows
driver=$("$VMEAS" delay start.txt 'v(restart_source)' 'v(restart)' --from-falling --to-falling --from "$(awk -v t=$RELEASE 'BEGIN { print t - 1e-9 }')" | awk '{ print $3 }')
first_ref=$(awk -v d="$first_div" -v e="$PHASE_ERROR" -v w="$driver" 'BEGIN { printf "%.6g", d - e - w }')

start=$(date +%s)
loop_deck "$first_ref" "$STOP" loop
seconds=$(( $(date +%s) - start ))

window_from=$(awk -v s="$STOP" -v n="$CYCLES" 'BEGIN { print s - n * 4e-9 - 1e-9 }')
window_to=$(awk -v s="$STOP" 'BEGIN { print s - 1e-9 }')
"$VMEAS" phase loop.txt 'v(ref)' 'v(xdut.div)' 'v(xdut.ck)' --cycles "$CYCLES" --ratio "$ratio" > phase.txt
# the row holds the size of the error; its sign is printed apart
awk '$1 == "frequency_error_ppm" { v = $3; print "frequency_offset_ppm = " v; if (v < 0) v = -v; print "frequency_error_ppm = " v; next } { print }' phase.txt
initial=$(paste <("$VMEAS" edges loop.txt 'v(ref)' | head -n 1) <("$VMEAS" edges loop.txt 'v(xdut.div)' --from "$first_ref" | head -n 1) | awk '{ printf "%.2f", ($2 - $1) * 1e12 }')
echo "initial_phase_error_ps = $initial"
power=$("$VMEAS" power loop.txt 'i(vdd)' --vdd "$vdd" --from "$window_from" --to "$window_to" | awk '{ print $3 }')
vend=$("$VMEAS" average loop.txt 'v(xdut.vctrl)' --from "$window_from" --to "$window_to" | awk '{ print $3 }')
awk -v p="$power" 'BEGIN { printf "power_mw = %.4f\n", p * 1e3 }'
echo "band_code = $band"
echo "pump_code = $pump"
echo "vctrl_start_v = $vstart"
echo "vctrl_locked_v = $vend"
echo "first_div_ns = $(awk -v d="$first_div" 'BEGIN { print d * 1e9 }')"
echo "cpu_s = $seconds"
