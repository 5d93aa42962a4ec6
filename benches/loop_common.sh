# shared by the loop benches: the target, the oscillator measured at the corner and the band search

FOUT=${FOUT:-6.0e9}
FREF=250e6
PHASE_ERROR=${PHASE_ERROR:-30e-12}
RAMP=1e-9
# The whole deck settles within 0.01% only about 60 ns after a cold power-up (the varactors take their
# charge from the control node as the ring starts, through the filter's own pole), so the runs from the
# supply ramp release the divider at 61 ns. The lock run starts from its operating point with the filter
# and the ring's gates held by fixtures (held_lock), opens them at LOCK_OPEN, and reads its divider's
# edges from LOCK_COUNT. A ramp count must stay a whole number of reference cycles after its release.
RELEASE=61e-9
LOCK_OPEN=3e-9
LOCK_RELEASE=19.5e-9
LOCK_COUNT=19.5e-9
LOCK_RAMP_OPEN=6e-9
LOCK_RAMP_RELEASE=6.5e-9
LOCK_RAMP_COUNT=22.5e-9
DUTY_CODE=64

ratio=$(awk -v f="$FOUT" -v r="$FREF" 'BEGIN { n = f / r; if (n != int(n) || n < 12 || n > 24) exit 1; print n }') ||
    { echo "error: FOUT must be 12 to 24 times $FREF" >&2; exit 1; }
step=$(awk -v f="$FOUT" 'BEGIN { printf "%.4g", 1 / (50 * f) }')
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# seconds as a number for awk
add() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", a + b }'; }

bits() {
    local value=$1 width=$2 prefix=$3 out="" bit
    for ((bit = width - 1; bit >= 0; bit--)); do
        out+="R$prefix$bit $prefix$bit $(( (value >> bit) & 1 ? 1 : 0 ))level 1k"$'\n'
    done
    printf '%s' "$out"
}

common() {
    cat <<DECK
$(deck_head)
.option method=trap
DECK
}

# the bias, detector, pump and filter on the supply vdd, as the loop decks wire them
loop_blocks() {
    cat <<DECK
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
xpfd ref div pfd_enable up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias_cp vdd 0 cp
xfilter vctrl hold gear vref vdd 0 loop_filter
DECK
}

# a logic level that rises or falls once at the given time, through the bench driver
step_input() {
    local name=$1 from=$2 at=$3
    local to=$((1 - from))
    echo "v${name}_source ${name}_source 0 pwl(0 {$from*vdd} $at {$from*vdd} $(add "$at" 15e-12) {$to*vdd})"
    echo "x$name ${name}_source $name vdrv bench_driver"
}

# the bias block's ring current at the corner, into the ring's own input device
# It differs from an ideal 10 uA enough to move the ring by 0.5% at tt, which the loop would otherwise
# have to pull in after its release.
ring_current() {
    {
        echo "bias block ring current"
        common
        cat <<DECK
vdd vdd 0 {vdd}
Rbias_enable bias_enable 1level 1k
xbias bias_enable 0level ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
Ncp_in ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=35 asej={35*fin_area} adej={35*fin_area} psej={35*fin_edge} pdej={35*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
vmeter ibias_vco vco_in 0
Nvco_in vco_in vco_in 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
.control
op
print i(vmeter)
.endc
.end
DECK
    } > ring_current.sp
    spice ring_current.sp
    awk '$1 == "i(vmeter)" && $2 == "=" && $3 > 0 { found = $3 } END { if (!found) exit 1; print found }' ring_current.log ||
        { echo "error: no ring current from ring_current.log" >&2; exit 1; }
}

# the ring on the bias block's current at the given code and control source, with its next stages'
# inputs, kicked from a stopped state
# ring_hold is 1 for the search's trials, which the logic runs with the starving filters bypassed, and
# 0 for the ring that the loop runs locked.
ring_netlist() {
    local code=$1 control=$2
    cat <<DECK
vdd vdd 0 {vdd}
vctrl vctrl 0 $control
ibias vdd ibias $ring_bias
Rhold hold ${ring_hold:-0}level 1k
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco
$(ring_load)
$(bits "$code" 5 band)
* spice_op picks the operating point's solver set-up
.option noopiter gminsteps=20
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
DECK
}

# the ring alone on that current, its next stages' inputs and the given control source
ring_deck() {
    local code=$1 control=$2 name=$3 saved=$4
    {
        echo "oscillator at code $code"
        common
        cat <<DECK
$(ring_netlist "$code" "$control")
.tran $step 4n 0 $step
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.txt $saved
.endc
.end
DECK
    } > "$name.sp"
    spice_op "$name.sp"
    "$VMEAS" until "$name.txt" 4e-9
}

# oscillator frequency at the corner
oscillator() {
    local code=$1 vctrl=$2 name=$3
    ring_deck "$code" "$vctrl" "$name" 'v(ck)'
    "$VMEAS" freq "$name.txt" 'v(ck)' --from 1.8e-9 | awk '{ print $3 }'
}

# band search as the logic runs it, at VDD/2; code_half is the chosen code's frequency there
search_code() {
    local bit trial f ring_hold=1
    ring_bias=$(ring_current)
    echo "ring current from the bias block: $ring_bias A" >&2
    code=0
    code_half=""
    : > curve.txt
    for bit in 4 3 2 1 0; do
        trial=$((code | (1 << bit)))
        f=$(oscillator "$trial" "$half" "search$bit")
        echo "$trial $half $f" >> curve.txt
        if awk -v f="$f" -v t="$FOUT" 'BEGIN { exit !(f > t) }'; then
            code=$trial
            code_half=$f
        fi
    done
    if [ -z "$code_half" ]; then
        code_half=$(oscillator 0 "$half" search_code0)
        echo "0 $half $code_half" >> curve.txt
    fi
}

# divider restart at the corner: the first output edge after the release, in oscillator cycles
restart_latency() {
    local first
    {
        echo "divider restart at $FOUT Hz"
        common
        cat <<DECK
vdd vdd 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 0 10p 10p $(awk -v f="$FOUT" 'BEGIN { printf "%.6g", 0.5 / f - 10e-12 }') $(awk -v f="$FOUT" 'BEGIN { printf "%.6g", 1 / f }'))
xck ck_source ck vdrv bench_driver
$(step_input restart 1 2e-9)
$(bits "$ratio" 5 n)
$(bits 0 3 preset)
xdivider ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdd 0 divider
xpfd_in div pfd_in vdrv bench_inv fins=2
xcmp_in div cmp_in vdrv bench_inv fins=2
* the divider's own bench found 3.3 ps too coarse for its edges
.tran 2p 10n 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(restart_source) v(div)
.endc
.end
DECK
    } > restart.sp
    spice restart.sp
    "$VMEAS" until restart.txt 10e-9
    first=$("$VMEAS" edges restart.txt 'v(div)' --from 2e-9 | head -n 1)
    [ -n "$first" ] || { echo "error: no divider edge after the restart" >&2; exit 1; }
    awk -v t="$first" -v f="$FOUT" 'BEGIN { printf "%.6g", (t - 2e-9 - 7.5e-12) * f }'
}

# band search, then the chosen band's curve
search_band() {
    local vctrl f chosen
    search_code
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

    # the oscillator speeds up with the control voltage where the curve rises
    gain_sign=$(awk -v b="$band" -v h="$half" '$1 == b && $2 == 0.25 { low = $3 } $1 == b && $2 == 0.45 { high = $3 }
        END { if (!low || !high || low == high) exit 1; print (high > low) ? 1 : -1 }' curve.txt) ||
        { echo "error: no gain sign from the band's curve" >&2; exit 1; }
    echo "band $band, vctrl $vstart V, pump code $pump, gain sign $gain_sign" >&2
}

# a resistor or capacitor of the loop filter as drawn, before res_scale or cap_scale
filter_value() {
    awk -v name="$1" '$1 == name { v = $4; gsub(/[{}]/, "", v); sub(/\*(cap|res)_scale$/, "", v); print v; found = 1 }
        END { if (!found) exit 1 }' "$ROOT/circuits/loop_filter.sp" ||
        { echo "error: no $1 in circuits/loop_filter.sp" >&2; exit 1; }
}

# a short run finds the first divider edge and the reference driver's delay
place_reference() {
    local file=$1 want_error=$2 div=$3
    local first_div driver
    first_div=$("$VMEAS" edges "$file" "$div" --from "$RELEASE" | head -n 1)
    [ -n "$first_div" ] || { echo "error: no divider edge after the release in $file" >&2; exit 1; }
    driver=$("$VMEAS" delay "$file" 'v(ref_source)' 'v(ref)' --from "$(add "$RELEASE" -4e-9)" | awk '{ print $3 }')
    # the reference runs from the start; one of its edges lands the wanted error ahead of the divider
    # (the source's own midpoint is half its 15 ps edge after the pulse delay)
    awk -v d="$first_div" -v e="$want_error" -v w="$driver" 'BEGIN {
        t = d - e - w - 7.5e-12; while (t > 4e-9) t -= 4e-9; printf "%.9g %.9g\n", t, d - e }'
}

# "time_ns error_ps" for each reference edge from first_ref on, the divider's edge less the reference's
edge_errors() {
    local file=$1 div=$2
    paste <("$VMEAS" edges "$file" 'v(ref)' --from "$(add "$first_ref" -1e-10)") \
          <("$VMEAS" edges "$file" "$div" --from "$(add "$first_ref" -2e-9)") |
        awk 'NF == 2 { printf "%.4f %.3f\n", $1 * 1e9, ($2 - $1) * 1e12 }'
}

# the whole deck's instances and fixed inputs: the reference from ref_at, the detector enabled at
# enable_at and the divider released at the given time
whole_deck() {
    local ref_at=$1 enable_at=$2 release=$3
    cat <<DECK
xdut ref n4 n3 n2 n1 n0 restart preset2 preset1 preset0 band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 gear hold
+ bias_enable pfd_enable swap run cmp_reset strobe dcc_enable d6 d5 d4 d3 d2 d1 d0 spine wide faster duty_high vdd 0 vesband
.include $ROOT/circuits/vesband.sp
Cspine spine 0 50f
vref_source ref_source 0 pulse(0 {vdd} $ref_at 15p 15p 1.985n 4n)
xref ref_source ref vdrv bench_driver
$(step_input restart 1 "$release")
vpfd_enable_source pfd_enable_source 0 pulse(0 {vdd} $enable_at 15p 15p 1 2)
xpfd_enable pfd_enable_source pfd_enable vdrv bench_driver
$(bits "$band" 5 band)
$(bits "$ratio" 5 n)
$(bits 0 3 preset)
$(bits "$pump" 5 icp)
$(bits "$DUTY_CODE" 7 d)
Rgear gear 0level 1k
Rhold hold 0level 1k
Rbias_enable bias_enable 1level 1k
Rswap swap 0level 1k
Rrun run 0level 1k
Rcmp_reset cmp_reset 1level 1k
Rstrobe strobe 0level 1k
Rdcc_enable dcc_enable 1level 1k
DECK
}

# charge on the filter's two capacitors in pC
charge_probe() {
    cat <<DECK
* charge on the filter's two capacitors in pC, the loop filter's values
Bcharge charge 0 v = 1e12 * ({$(filter_value C1)*cap_scale} * v(xdut.xfilter.c1_node) + {$(filter_value C2)*cap_scale} * v(xdut.vctrl))
DECK
}

# the whole deck's written vectors and the end of its control block
lock_write() {
    cat <<DECK
set wr_singlescale
set wr_vecnames
wrdata $1.txt v(ref_source) v(ref) v(xdut.div) v(xdut.ck) v(charge) i(vdd) v(xdut.xfilter.c1_node) v(xdut.vctrl)
.endc
.end
DECK
}

# the whole transistor deck, from the supply ramp, with the filter preset to the given voltage
# With a sixth argument, a phase error, the run places its own reference (placed_control), ends the
# given stop's time after the first compared edge, and sets first_ref and placed_stop.
lock_deck() {
    local ref_at=$1 enable_at=$2 stop=$3 name=$4 preset=$5 placed=${6:-}
    # The ring's filtered starving gates start at their settled values: from zero through their
    # filters they would take hundreds of nanoseconds, where the chip has charged them through the
    # bypass while hold was high in the search. The bias block's comparator loop and pump bias start
    # settled too, as in the locked run, so that the ring runs at its settled frequency over the 20 ns
    # before the release from which the model's start is measured.
    bias_settle
    ring_gates
    {
        echo "whole transistor loop at $FOUT Hz, band $band"
        common
        cat <<DECK
vdd vdd 0 pwl(0 0 $RAMP {vdd})
$(whole_deck "$ref_at" "$enable_at" "$RELEASE")
.ic v(xdut.vctrl)=$preset v(xdut.xfilter.c1_node)=$preset
+ v(xdut.xvco.ring0)=0 v(xdut.xvco.ring1)={vdd} v(xdut.xvco.ring2)=0
$(ring_gate_ic ramp)
$(bias_ic ramp)
$(charge_probe)
.control
$(if [ -n "$placed" ]; then placed_control "$placed" "$stop"; else echo "tran $step $stop 0 $step uic"; fi)
$(lock_write "$name")
DECK
    } > "$name.sp"
    spice "$name.sp"
    if [ -n "$placed" ]; then
        read -r first_ref placed_stop < <(awk '$1 == "placed" && NF == 3 { print $2, $3 }' "$name.log")
        [ -n "${placed_stop:-}" ] || { echo "error: $name.sp placed no reference, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
        awk -v f="$first_ref" -v h="$(add "$RELEASE" 7.1e-9)" 'BEGIN { exit !(f > h + 1e-9 && f < h + 5e-9) }' ||
            { echo "error: $name.sp placed its first compared edge at $first_ref s, not 1 to 5 ns after its stop" >&2; exit 1; }
        stop=$placed_stop
    fi
    "$VMEAS" until "$name.txt" "$stop"
}


# the reference's delay, the first two divider edges from the release, and the reference and the
# detector's enable moved so that the next reference edge leads the third divider edge by the error;
# the run then resumes to the given time after that edge
placed_resume() {
    local from=$1 release=$2 error=$3 after=$4
    cat <<CONTROL
meas tran driver trig v(ref_source) val=$half rise=1 td=$from targ v(ref) val=$half rise=1 td=$from
meas tran first_div when v(xdut.div)=$half rise=1 td=$release
meas tran second_div when v(xdut.div)=$half rise=2 td=$release
let compared = 2 * second_div - first_div - $error
let ref_delay = compared - driver - 7.5e-12
let enable_delay = compared - 1e-9
let end = compared + $after
alter @vref_source[pulse] = [ 0 $vdd \$&ref_delay 15p 15p 1.985n 4n ]
alter @vpfd_enable_source[pulse] = [ 0 $vdd \$&enable_delay 15p 15p 1 2 ]
echo placed \$&compared \$&end
stop when time > \$&end
resume
CONTROL
}

# The reference from 2 ns is low from 68 to 70 ns. The run stops there, after the second divider edge
# from the release, and measures the first two edges and the reference driver's delay. The reference's
# next edge is moved to lead the third divider edge, extrapolated from the first two, by the given
# error, the pfd is enabled 1 ns before that edge, and the run ends the given time after it. This
# replaces a separate run that found the first divider edge, whose reference ran at the placed phase
# from the start.
placed_control() {
    local error=$1 after=$2
    local hold=$(add "$RELEASE" 7.1e-9) from=$(add "$RELEASE" -4e-9)
    cat <<CONTROL
stop when time > $hold
tran $step $(add "$hold" "$(add "$after" 8e-9)") 0 $step uic
delete all
$(placed_resume "$from" "$RELEASE" "$error" "$after")
CONTROL
}

# the bias block's comparator loop, clocked by the reference until it has settled, run once a bench:
# sets bias_settled, a line of node and voltage for each of its slow nodes
# The switched-capacitor loop has no dc operating point of its own and takes about 40 ns to settle from
# one, which would move the supply current through the first lock cycles.
bias_settle() {
    [ -z "${bias_settled:-}" ] || return 0
    local node
    {
        echo "bias block settling"
        common
        cat <<DECK
vdd vdd 0 {vdd}
Rbias_enable bias_enable 1level 1k
vref_source ref_source 0 pulse(0 {vdd} 2e-9 15p 15p 1.985n 4n)
xref ref_source ref vdrv bench_driver
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
Ncp_in ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=35 asej={35*fin_area} adej={35*fin_area} psej={35*fin_edge} pdej={35*fin_edge}
Nvco_in ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
.save v(xbias.cmp_node) v(xbias.cmp_gate) v(xbias.cmp_filter1) v(xbias.cmp_filtered) v(xbias.cp_gate)
.tran 10p 160n 0 10p
.control
run
$(for node in cmp_node cmp_gate cmp_filter1 cmp_filtered cp_gate; do
    echo "meas tran $node avg v(xbias.$node) from=152n to=160n"
done)
.endc
.end
DECK
    } > bias_settle.sp
    spice bias_settle.sp
    bias_settled=$(for node in cmp_node cmp_gate cmp_filter1 cmp_filtered cp_gate; do
        awk -v n="$node" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print n, v }' bias_settle.log ||
            { echo "error: no $node in bias_settle.log" >&2; exit 1; }
    done) || exit 1
}

# the bias block's settled nodes as ".ic" lines for a deck from its operating point (op) or from the
# supply ramp (ramp), under the given instance prefix
# From the ramp, the nodes whose capacitors hang from vdd start at their settled value less vdd, and the
# pump bias's dominant pole, which would slew for up to 20 ns, starts settled too.
bias_ic() {
    local start=$1 prefix=${2-xdut.}
    awk -v start="$start" -v vdd="$vdd" -v prefix="$prefix" '
        start == "op" && $1 == "cp_gate" || start == "ramp" && $1 == "cmp_gate" { next }
        { v = $2; if (start == "ramp" && $1 != "cmp_node") v -= vdd; printf "+ v(%sxbias.%s)=%s\n", prefix, $1, v }' <<< "$bias_settled"
}

# the ring alone on the bias block's current at the preset, until its bias mirror has settled: its
# filtered foot and head gates' voltages
# Each mirror diode drives the gates of 4950 fins through its filter, whose gate current changes once the
# ring runs, so the gates drift for about 20 ns from the operating point of a stopped ring. The run
# bypasses the starving filters, as the search does before the loop closes, since through them the gates
# would take hundreds of nanoseconds. The diode nodes are left to the whole deck's operating point: held
# beside the gates, the operating point at tt found no solution under any set-up (the clean-clone CI run
# of commit a3f5a19), and alone they are set by the bias block's currents.
vco_settle() {
    local ring_hold=1
    {
        echo "oscillator bias at code $band"
        common
        cat <<DECK
$(ring_netlist "$band" "$vstart")
.save v(xvco.ibias_filtered) v(xvco.pbias_filtered)
.tran $step 30n 0 $step
.control
run
meas tran ibias_filtered avg v(xvco.ibias_filtered) from=26n to=30n
meas tran pbias_filtered avg v(xvco.pbias_filtered) from=26n to=30n
.endc
.end
DECK
    } > vco_settle.sp
    spice_op vco_settle.sp
    awk '$2 == "=" { v[$1] = $3 }
        END { if (!("ibias_filtered" in v) || !("pbias_filtered" in v)) exit 1
            print v["ibias_filtered"], v["pbias_filtered"] }' vco_settle.log ||
        { echo "error: no filtered gates in vco_settle.log" >&2; exit 1; }
}

# the ring's settled filtered gates, run once a bench: sets ring_gate_ibias and ring_gate_pbias, and
# ring_gate_pbias_ramp, the head gates' value less vdd for a start from the supply ramp
ring_gates() {
    [ -z "${ring_gate_pbias:-}" ] || return 0
    local gates
    gates=$(vco_settle) || exit 1
    read -r ring_gate_ibias ring_gate_pbias <<< "$gates"
    [ -n "${ring_gate_pbias:-}" ] || { echo "error: no settled filtered gates from vco_settle" >&2; exit 1; }
    ring_gate_pbias_ramp=$(awk -v p="$ring_gate_pbias" -v vdd="$vdd" 'BEGIN { printf "%.6e", p - vdd }')
}

# those gates as an ".ic" line for a deck from its operating point (op) or from the supply ramp (ramp),
# under the given instance prefix
# The head gates' capacitor hangs from vdd, which is at zero when a run from the ramp starts, so their
# node starts at its settled value less vdd and reaches that value as the supply ramps.
ring_gate_ic() {
    local start=$1 prefix=${2-xdut.} pbias=$ring_gate_pbias
    [ "$start" = op ] || pbias=$ring_gate_pbias_ramp
    echo "+ v(${prefix}xvco.ibias_filtered)=$ring_gate_ibias v(${prefix}xvco.pbias_filtered)=$pbias"
}

# a control block's average of the given vector over the ring's whole cycles between two times, as the
# vector name; the run must have stopped at the later time
cycle_average() {
    local name=$1 vector=$2 from=$3
    cat <<CONTROL
meas tran ${name}_first when v(xdut.ck)=$half rise=1 td=$from
meas tran ${name}_last when v(xdut.ck)=$half rise=last
meas tran $name avg $vector from=\$&${name}_first to=\$&${name}_last
CONTROL
}

# The lock run starts from the whole deck's operating point, with the bias block's comparator loop and
# the ring's filtered starving gates preset from their own settled runs. Bench fixtures hold C1 through a
# switch, vctrl through 500 Ohm and the two filtered starving gates through 200 Ohm each, which leaves
# the ring's ripple on those nodes, so that the ring's start kicks the fixtures and not the nodes.
# Unheld, the gates took the start's kick (1.5 mV at tt, 11 mV on the head gates from the supply ramp at
# ff) and drifted back through their 70 ns filters across the 20 ns from which the model's start is
# read. Held through a switch, they lost their ripple and jumped by 0.7 mV once released.
# The fixtures open at LOCK_OPEN, once the kick has passed, after C1 has moved up by the vctrl
# fixture's current times the filter's resistor. The current is read over whole ring cycles, since
# across a window's last partial cycle the ring's 20 uA of ripple through the fixture misread it by
# 30 nA (tt). Once the fixture is open the ring draws about twice as much from vctrl, which falls by
# 0.7 to 1.4 mV and settles before the model's start is read. Opened 1 ns before the release with no
# current left in them, the fixtures let vctrl fall by 0.5 mV within that read (tt and ff).
# The divider is released at LOCK_RELEASE. The run stops after the second divider edge from LOCK_COUNT
# and measures those two edges and the reference driver's delay. The reference's next edge is moved to
# lead the third divider edge, extrapolated from the first two, by the given error, the pfd is enabled
# 1 ns before that edge, and the run ends the given cycles after it.
# Where the deck has no operating point (ff, and tt at pump code 3), the same deck starts from the
# supply ramp with every preset as its initial state and takes the LOCK_RAMP_ times. There the divider runs from just after
# the fixtures open, four reference cycles before its edges are read, since its start moved the ring
# by 560 ppm within the read, three times what vctrl's own rise explains (ff). The head gates' fixture
# hangs from vdd, as their capacitor does, so it follows the ramp.
held_deck() {
    local name=$1 error=$2 cycles=$3 start=$4
    local release=$LOCK_RELEASE count_from=$LOCK_COUNT open_at=$LOCK_OPEN supply="{vdd}" uic="" filter=""
    if [ "$start" = ramp ]; then
        release=$LOCK_RAMP_RELEASE count_from=$LOCK_RAMP_COUNT open_at=$LOCK_RAMP_OPEN supply="pwl(0 0 $RAMP {vdd})" uic=uic
        filter=" v(xdut.vctrl)=$vstart v(xdut.xfilter.c1_node)=$vstart"
    fi
    local measure_from=$(add "$open_at" -1.5e-9) measure_at=$(add "$open_at" -0.1e-9)
    local hold=$(add "$count_from" 7.1e-9) from=$(add "$count_from" -4e-9)
    local after=$(awk -v n="$cycles" 'BEGIN { printf "%.9g", n * 4e-9 + 0.5e-9 }')
    {
        echo "whole transistor loop at $FOUT Hz, band $band, from its $([ "$start" = op ] && echo "operating point" || echo "supply ramp")"
        common
        cat <<DECK
vdd vdd 0 $supply
$(whole_deck 2e-9 1 "$release")

* preset fixtures
vc1_hold c1_hold 0 $vstart
vvctrl_hold vctrl_hold 0 $vstart
vfoot_hold foot_hold 0 $ring_gate_ibias
vhead_hold head_hold vdd $ring_gate_pbias_ramp
vfixture fixture_on 0 pwl(0 {vdd} $open_at {vdd} $(add "$open_at" 15e-12) 0)
Sc1_hold xdut.xfilter.c1_node c1_hold fixture_on 0 fixture_switch
Svctrl_hold xdut.vctrl vctrl_fixture fixture_on 0 fixture_switch
Rvctrl_hold vctrl_fixture vctrl_hold 500
Sfoot_hold xdut.xvco.ibias_filtered foot_fixture fixture_on 0 fixture_switch
Rfoot_hold foot_fixture foot_hold 200
Shead_hold xdut.xvco.pbias_filtered head_fixture fixture_on 0 fixture_switch
Rhead_hold head_fixture head_hold 200
.model fixture_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12

.ic v(xdut.xvco.ring0)=0 v(xdut.xvco.ring1)={vdd} v(xdut.xvco.ring2)=0
$(bias_ic "$start")
$(ring_gate_ic "$start")$filter
$(charge_probe)
$([ "$start" = op ] && printf '%s\n%s' "* spice_op picks the operating point's solver set-up" ".option noopiter gminsteps=20")
.save v(ref_source) v(ref) v(xdut.div) v(xdut.ck) v(charge) i(vdd) v(xdut.xfilter.c1_node) v(xdut.vctrl)
.save i(vvctrl_hold)
.control
stop when time > $measure_at
tran $step $(add "$hold" "$(add "$after" 8e-9)") 0 $step $uic
delete all
$(cycle_average fixture 'i(vvctrl_hold)' "$measure_from")
let c1_hold = $vstart - (@r.xdut.xfilter.rzero[resistance] + 500) * fixture
alter @vc1_hold[dc] = \$&c1_hold
echo fixture \$&fixture \$&c1_hold
stop when time > $hold
resume
delete all
$(placed_resume "$from" "$count_from" "$error" "$after")
$(lock_write "$name")
DECK
    } > "$name.sp"
    held_hold=$hold
}

# the locked run; sets preset, c1_preset, fixture_current, first_ref and stop
held_lock() {
    local name=$1 error=$2 cycles=$3
    bias_settle
    ring_gates
    held_deck "$name" "$error" "$cycles" op

    # A failed operating point shows only in the log, so a copy that stops at 100 ps picks the solver
    # set-up before the whole run. Dynamic gmin stepping alone gave the only clean operating point at
    # tt; spice_op's set-ups follow it.
    sed -e '/^\.control$/,/^\.endc$/c\.control\ntran '"$step"' 100e-12 0 '"$step"'\n.endc' \
        -e 's/^\.option .*gminsteps=.*$/.option noopiter gminsteps=1/' "$name.sp" > "${name}_op.sp"
    if ! (spice "${name}_op.sp") 2> "${name}_op.first.log" && ! (spice_op "${name}_op.sp") 2>> "${name}_op.first.log"; then
        echo "$name: no operating point for the whole deck (see ${name}_op.first.log), so it starts from the supply ramp" >&2
        held_deck "$name" "$error" "$cycles" ramp
    else
        sed -i "s/^\.option .*gminsteps=.*$/$(grep -E '^\.option .*gminsteps=' "${name}_op.sp")/" "$name.sp"
    fi
    spice "$name.sp"
    read -r fixture_current c1_preset < <(awk '$1 == "fixture" && NF == 3 { print $2, $3 }' "$name.log")
    [ -n "${c1_preset:-}" ] || { echo "error: $name.sp moved no C1 hold, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
    preset=$vstart
    read -r first_ref stop < <(awk '$1 == "placed" && NF == 3 { print $2, $3 }' "$name.log")
    [ -n "${stop:-}" ] || { echo "error: $name.sp placed no reference, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
    awk -v f="$first_ref" -v h="$held_hold" 'BEGIN { exit !(f > h + 1e-9 && f < h + 5e-9) }' ||
        { echo "error: $name.sp placed its first compared edge at $first_ref s, not 1 to 5 ns after its stop" >&2; exit 1; }
    "$VMEAS" until "$name.txt" "$stop"
}
