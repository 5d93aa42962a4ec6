#!/usr/bin/env bash
BENCH=model
CELLS="bias pfd cp loop_filter vco divider period_comparator"
source "$(dirname "$0")/lib.sh"

MODEL=${MODEL:-$ROOT/build/bin/vesband_model}
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

# the detector's window is the pfd bench's 60 ps design value
window=60e-12

# oscillator levels, and the codes measured at every level; the others are measured at VDD/2 alone
levels="0.1 0.2 0.25 0.3 $half 0.4 0.45 0.5 0.6"
curve_codes="0 2 4 8 12 16 24 31"
restart_ratios="12 17 24"
divider_hz=6e9
full_codes=$curve_codes
ring_codes=$(seq 0 31)
cmp_ratios="0.99 1.01"

# FIT_STEP=1 fits for the loop bench's phase step alone, which reads the band FIT_BAND and no
# comparator: that band and the curve codes either side of it are measured as usual, the other curve
# codes at VDD/2 only, the other codes' periods at VDD/2 are interpolated in the code, and the
# comparator's offset is left at zero.
if [ "${FIT_STEP:-0}" = 1 ]; then
    [[ "${FIT_BAND:-}" =~ ^[0-9]+$ ]] && [ "$FIT_BAND" -le 31 ] ||
        { echo "error: FIT_STEP=1 needs FIT_BAND, a band code from 0 to 31" >&2; exit 1; }
    full_codes=$(awk -v c="$FIT_BAND" -v measured="$curve_codes" 'BEGIN {
        nm = split(measured, code, " ")
        for (m = 1; m < nm && code[m + 1] < c; m++);
        a = code[m]; b = (c > a && m < nm) ? code[m + 1] : a
        print a, b }')
    ring_codes=$(echo $curve_codes "$FIT_BAND" | tr ' ' '\n' | sort -n -u)
    cmp_ratios=""
fi

# the value of an "echo NAME VALUE" line of a log, which must be there
logged() {
    local log=$1 name=$2
    awk -v n="$name" '$1 == n && NF == 2 { value = $2; found = 1 } END { if (!found) exit 1; print value }' "$log" ||
        { echo "error: no $name in $SIGNOFF_DIR/$log" >&2; exit 1; }
}

bits_of() {
    awk -v code="$1" -v width="$2" -v v="$vdd" 'BEGIN {
        for (k = width - 1; k >= 0; k--) printf "%s ", (int(code / 2 ^ k) % 2) * v
    }'
}

# Bias, pump and filter decks try ngspice's own operating-point set-up first, then spice_op's. At ff
# and -40 C the pump deck's operating points pass with ngspice's own gmin stepping and with none of
# spice_op's set-ups.
op_deck() {
    local writer=$1 deck=$2
    "$writer" "" > "$deck"
    if (spice "$deck") 2> "${deck%.sp}.attempt.log"; then
        return 0
    fi
    echo "$deck: no clean run with ngspice's own operating-point set-up" >&2
    "$writer" ".option noopiter gminsteps=20" > "$deck"
    spice_op "$deck"
}

# band bits through 1 kOhm from the logic levels
band_bits() {
    local code=$1 bit
    for bit in 4 3 2 1 0; do
        echo "Rband$bit band$bit $(( (code >> bit) & 1 ))level 1k"
    done
}

# filter, pump and hold at dc, every current from the bias block
pump_deck() {
    echo "filter, pump and hold at the corner"
    deck_head
    cat <<DECK
$1

vdd vdd 0 {vdd}
Rbias_enable bias_enable 1level 1k
Vref_clock ref 0 0
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
Vring ibias_vco ring_in 0
Nring_in ring_in ring_in 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}

* control bits through 1 kOhm
$(for name in up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear hold; do echo "V$name ${name}_source 0 0"; echo "R$name ${name}_source $name 1k"; done)

xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias_cp vdd 0 cp
xfilter vctrl hold gear vref vdd 0 loop_filter
Vforce force 0 {vdd/2}
Vmeter vctrl force 0

.control
let value = @r.xfilter.rzero[resistance]
echo "resistance $&value"
let value = @c.xfilter.c1[capacitance]
echo "c1 $&value"
let value = @c.xfilter.c2[capacitance]
echo "c2 $&value"
alter Vupb $vdd
alter Vdnb $vdd
op
let value = i(Vring)
echo "ring_current $&value"
let value = i(Vmeter)
echo "leakage $&value"
DECK
    for direction in up down; do
        for code in 0 31; do
            for gear in 0 1; do
                read -r b4 b3 b2 b1 b0 <<< "$(bits_of "$code" 5)"
                if [ $direction = up ]; then on="alter Vup $vdd"$'\n'"alter Vupb 0"; sign=1
                else on="alter Vdn $vdd"$'\n'"alter Vdnb 0"; sign=-1; fi
                cat <<STEP
alter Vup 0
alter Vupb $vdd
alter Vdn 0
alter Vdnb $vdd
$on
alter Vicp4 $b4
alter Vicp3 $b3
alter Vicp2 $b2
alter Vicp1 $b1
alter Vicp0 $b0
alter Vgear $(awk -v g="$gear" -v v="$vdd" 'BEGIN { print g * v }')
op
let value = $sign * i(Vmeter)
echo "pump_${direction}_${code}_$gear \$&value"
STEP
            done
        done
    done
    echo ".endc"
    echo ".end"
}
op_deck pump_deck pump.sp

resistance=$(logged pump.log resistance)
c1=$(logged pump.log c1)
c2=$(logged pump.log c2)
ring_current=$(logged pump.log ring_current)
leakage=$(logged pump.log leakage)
pump() { logged pump.log "pump_$1"; }
echo "filter $resistance Ohm, $c1 F, $c2 F; ring current $ring_current A; idle pump $leakage A into vctrl" >&2

# hold: the R-C1 node with the pump idle, then with 10 uA more into vctrl
hold_deck() {
    echo "hold level and resistance"
    deck_head
    cat <<DECK
$1
vdd vdd 0 {vdd}
Rbias_enable bias_enable 1level 1k
Vref_clock ref 0 0
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
Nring_in ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Rup up 0level 1k
Rdn dn 0level 1k
Rupb upb 1level 1k
Rdnb dnb 1level 1k
$(for bit in 4 3 2 1 0; do echo "Ricp$bit icp$bit 0level 1k"; done)
Rgear gear 0level 1k
Rhold hold 1level 1k
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias_cp vdd 0 cp
xfilter vctrl hold gear vref vdd 0 loop_filter
Itest 0 vctrl 0
.control
op
let value = v(xfilter.c1_node)
echo "held $&value"
alter Itest dc=10u
op
let value = v(xfilter.c1_node)
echo "pushed $&value"
.endc
.end
DECK
}
op_deck hold_deck hold.sp
held=$(logged hold.log held)
pushed=$(logged hold.log pushed)
hold_error=$(awk -v h="$held" -v v="$half" 'BEGIN { printf "%.6g", h - v }')
hold_resistance=$(awk -v h="$held" -v p="$pushed" 'BEGIN { printf "%.6g", (p - h) / 10e-6 }')
echo "hold at $held V, $hold_resistance Ohm to the reference" >&2

# oscillator: the ring on the bias block's current, loaded by the divider's and corrector's inputs
# The step and run length follow the bands bench: 1/50 of the fastest period expected at the code,
# eight periods of the slowest and at least 2.5 ns, frequency over the last 55%.
step_of() { awk -v c="$1" 'BEGIN { printf "%.4g", (1 + 0.085 * c) / (50 * 12e9) }'; }
stop_of() { awk -v c="$1" 'BEGIN { t = 8 * (1 + 0.07 * c) / 5.2e9; if (t < 2.5e-9) t = 2.5e-9; printf "%.4g", t }'; }
# One deck a code, so that a solver set-up that fails at one code costs only that code's runs.
points_of() {
    local code=$1 level
    case " $full_codes " in
        *" $code "*) for level in $levels; do echo "$code:$level"; done ;;
        *) echo "$code:$half" ;;
    esac
}
ring_deck() {
    echo "oscillator at code $ring_code"
    deck_head
    cat <<DECK
.option method=trap
.option noopiter gminsteps=20
vdd vdd 0 {vdd}
vctrl vctrl 0 {vdd/2}
iring vdd ibias $ring_current
$(band_bits "$ring_code")
* hold high: the search compares these frequencies with the starving filters bypassed
Rhold hold 1level 1k
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco

* divider first cell, corrector input and an inverter on ckb, each with 2 fF behind it
$(ring_load)
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0

.control
set wr_singlescale
set wr_vecnames
DECK
    for point in $(points_of "$ring_code"); do
        level=${point#*:}
        echo "alter vctrl dc=$level"
        echo "tran $(step_of "$ring_code") $(stop_of "$ring_code") 0 $(step_of "$ring_code")"
        echo "wrdata ring_${ring_code}_$level.txt v(ck)"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
}
points=""
for ring_code in $ring_codes; do
    ring_deck > "ring_$ring_code.sp"
    spice_op "ring_$ring_code.sp"
    points+="$(points_of "$ring_code" | tr '\n' ' ')"
done
: > curves.txt
for point in $points; do
    code=${point%%:*}
    level=${point#*:}
    wave=ring_${code}_$level.txt
    stop=$(stop_of "$code")
    "$VMEAS" until "$wave" "$stop" > /dev/null
    freq=$("$VMEAS" freq "$wave" 'v(ck)' --from "$(awk -v s="$stop" 'BEGIN { print 0.45 * s }')" |
        awk '$1 == "freq" { print $3 }')
    [ -n "$freq" ] || { echo "error: no frequency from $wave" >&2; exit 1; }
    echo "$code $level $freq" >> curves.txt
done

# Every code's curve: its own period at VDD/2 plus the period change from VDD/2 at each level, taken
# between the nearest measured codes. The bank adds capacitance, so the period is close to affine in
# the code and the varactor's share changes slowly; on the typical, slow and fast bands runs this
# subset reproduced all 32 codes within 0.09% at 0.2, 0.5 V and VDD.
band_lines=$(awk -v half="$half" -v levels="$levels" -v measured="$full_codes" -v step="${FIT_STEP:-0}" '
    { f[$1, $2] = $3 }
    END {
        nl = split(levels, level, " ")
        nm = split(measured, code, " ")
        for (c = 0; c < 32; c++) {
            if (step == 1 && !((c, half) in f)) {
                for (below = c - 1; below >= 0 && !((below, half) in f); below--);
                for (above = c + 1; above < 32 && !((above, half) in f); above++);
                if (below < 0 || above > 31) { print "missing " c " " half; exit 1 }
                period = 1 / f[below, half] + (1 / f[above, half] - 1 / f[below, half]) * (c - below) / (above - below)
                f[c, half] = 1 / period
            }
        }
        for (c = 0; c < 32; c++) {
            line = "band " c
            for (k = 1; k <= nl; k++) {
                v = level[k]
                if (!((c, half) in f)) { print "missing " c " " half; exit 1 }
                for (m = 1; m < nm && code[m + 1] < c; m++);
                a = code[m]; b = (c > a && m < nm) ? code[m + 1] : a
                if (!((a, v) in f) || !((b, v) in f)) { print "missing " a " " b " " v; exit 1 }
                da = 1 / f[a, v] - 1 / f[a, half]
                db = 1 / f[b, v] - 1 / f[b, half]
                shift = (a == b) ? da : da + (db - da) * (c - a) / (b - a)
                line = line sprintf(" %.6e", 1 / (1 / f[c, half] + shift))
            }
            print line
        }
    }' curves.txt) || { echo "error: oscillator curves incomplete: $band_lines" >&2; exit 1; }

# divider: ck edges from the restart's release to the first output edge, and the last one's delay, from
# preset 0 at three ratios and from each trial preset of the logic at the first ratio that uses it
restart_runs=$(for ratio in $restart_ratios; do echo "$ratio 0"; done
    awk '!/^#/ && NF && $2 > 0 && !seen[$2]++ { print $1, $2 }' "$ROOT/benches/preset_table.txt")
[ "$(echo "$restart_runs" | wc -l)" -gt "$(echo $restart_ratios | wc -w)" ] ||
    { echo "error: no trial preset in benches/preset_table.txt" >&2; exit 1; }
period=$(awk -v f=$divider_hz 'BEGIN { printf "%.6g", 1 / f }')
release=$(awk -v f=$divider_hz 'BEGIN { printf "%.6g", 3.3 / f }')
# each run ends 3 cycles after the first output edge that its preset should give, the last edge read
divider_stop_of() { awk -v f=$divider_hz -v p="$1" 'BEGIN { printf "%.6g", (13.3 + 2 * p) / f }'; }
{
    echo "divider restart"
    deck_head
    cat <<DECK
.option method=trap
vdd vdd 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 0 10p 10p $(awk -v p="$period" 'BEGIN { printf "%.6g", p / 2 - 10e-12 }') $period)
xck ck_source ck vdrv bench_driver
vrestart restart_source 0 pwl(0 {vdd} $release {vdd} $(awk -v r="$release" 'BEGIN { print r + 15e-12 }') 0)
xrs1 restart_source restart_mid vdrv bench_inv fins=1
xrs2 restart_mid restart vdrv bench_inv fins=1
Cw_restart_mid restart_mid 0 {0.15f*wire_scale}
$(for bit in 4 3 2 1 0; do echo "Vn$bit n${bit}_source 0 0"; echo "Rn$bit n${bit}_source n$bit 1k"; done)
$(for bit in 2 1 0; do echo "Vpreset$bit preset${bit}_source 0 0"; echo "Rpreset$bit preset${bit}_source preset$bit 1k"; done)
xdut ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdd 0 divider
xload1 div load1 vdrv bench_inv fins=2
xload2 div load2 vdrv bench_inv fins=2
xload3 divb load3 vdrv bench_inv fins=1
Cload1 load1 0 2f
Cload2 load2 0 2f
Cload3 load3 0 2f

.control
set wr_singlescale
set wr_vecnames
DECK
    while read -r ratio preset; do
        read -r b4 b3 b2 b1 b0 <<< "$(bits_of "$ratio" 5)"
        for bit in 4 3 2 1 0; do eval "echo \"alter Vn$bit dc=\$b$bit\""; done
        read -r b2 b1 b0 <<< "$(bits_of "$preset" 3)"
        for bit in 2 1 0; do eval "echo \"alter Vpreset$bit dc=\$b$bit\""; done
        # The dynamic nodes make the operating point unsolvable at the fast corner; restart sets the state.
        echo "tran 2p $(divider_stop_of "$preset") 0 2p uic"
        echo "wrdata restart_${ratio}_$preset.txt v(ck) v(div) v(restart)"
        echo "destroy all"
    done <<< "$restart_runs"
    echo ".endc"
    echo ".end"
} > restart.sp
spice restart.sp
restart_pairs=""
: > restart_counts.txt
delays=""
while read -r ratio preset; do
    wave=restart_${ratio}_$preset.txt
    "$VMEAS" until "$wave" "$(divider_stop_of "$preset")" > /dev/null
    released=$("$VMEAS" edges "$wave" 'v(restart)' --falling | head -n 1)
    first=$("$VMEAS" edges "$wave" 'v(div)' --from "$released" | head -n 1)
    [ -n "$released" ] && [ -n "$first" ] || { echo "error: no divider edge after the restart at ratio $ratio, preset $preset" >&2; exit 1; }
    edges=$("$VMEAS" edges "$wave" 'v(ck)' --from "$released" --to "$first")
    count=$(echo "$edges" | grep -c .)
    last=$(echo "$edges" | tail -n 1)
    [ "$preset" -ne 0 ] || restart_pairs+=" $ratio $count"
    echo "$ratio $preset $count" >> restart_counts.txt
    delays+=" $(awk -v f="$first" -v l="$last" 'BEGIN { printf "%.6g", f - l }')"
    echo "divider at ratio $ratio, preset $preset: first edge after $count ck edges, $(awk -v f="$first" -v l="$last" 'BEGIN { printf "%.1f", (f - l) * 1e12 }') ps after the last" >&2
done <<< "$restart_runs"

# the cycles that each preset adds, against preset 0 at the same ratio, interpolated between ratios and
# rounded as the model does
restart_preset=$(awk '
    $2 == 0 { n++; r[n] = $1; c[n] = $3; next }
    { ratio[$2] = $1; count[$2] = $3; if ($2 > top) top = $2 }
    END {
        line = "0"
        for (p = 1; p <= top; p++) {
            if (!(p in count)) exit 1
            x = ratio[p]
            for (k = 2; k < n && x > r[k]; k++);
            base = c[k - 1] + (c[k] - c[k - 1]) * (x - r[k - 1]) / (r[k] - r[k - 1])
            line = line " " (count[p] - int(base + 0.5))
        }
        print line
    }' restart_counts.txt) || { echo "error: a trial preset below the largest was not measured" >&2; exit 1; }
divider_delay=$(echo $delays | awk '{ s = 0; for (k = 1; k <= NF; k++) s += $k; printf "%.6g", s / NF }')

# the fit file from the measured values; a caller sets the static tables, the slopes, the detector's
# width and the comparator's pairs
fit_file() {
    echo "# model fit at ${CROSSING:-$SIGNOFF_CORNER} from the model bench"
    [ -n "${1:-}" ] && echo "# $1"
    echo "corner ${CROSSING:-$SIGNOFF_CORNER}"
    echo "vdd $vdd"
    echo "reference_hz 250e6"
    echo "resistance $resistance"
    echo "c1 $c1"
    echo "c2 $c2"
    echo "varactor $varactor"
    echo "hold_resistance $hold_resistance"
    echo "hold_error $hold_error"
    echo "leakage $leakage"
    echo "$zero_lines"
    echo "$ring_lines"
    echo "pump_up $(pump up_0_0) $(pump up_31_0)"
    echo "pump_down $(pump down_0_0) $(pump down_31_0)"
    echo "pump_up_gear $(pump up_0_1) $(pump up_31_1)"
    echo "pump_down_gear $(pump down_0_1) $(pump down_31_1)"
    echo "pump_slope $pump_slope"
    echo "window $window"
    echo "reset_width $reset_width"
    echo "divider_delay $divider_delay"
    echo "restart$restart_pairs"
    echo "restart_preset $restart_preset"
    echo "comparator$comparator_pairs"
    echo "comparator_resolution 0.01"
    echo "duty_step 0.003"
    echo "duty_centre 64"
    echo "duty_detector 2e-9"
    echo "levels $levels"
    echo "$band_lines"
}

# One point a code or band in "key:vctrl" words, keys rising, a later word replacing an earlier one at
# the same key. A key must be a whole number from 0 to 31 and the voltage inside the supply.
merge_points() {
    local name=$1
    shift
    echo "$@" | tr ' ' '\n' | awk -F: -v vdd="$vdd" -v name="$name" '
        NF == 0 { next }
        NF != 2 || $1 !~ /^[0-9]+$/ || $1 > 31 || $2 !~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ || $2 <= 0 || $2 >= vdd {
            print "error: " name " takes code:vctrl words inside the supply, not \"" $0 "\"" > "/dev/stderr"
            bad = 1
            exit 1
        }
        { at[$1 + 0] = $2 }
        END {
            if (bad) exit 1
            for (k = 0; k < 32; k++) if (k in at) printf "%s%d:%s", (n++ ? " " : ""), k, at[k]
        }'
}

# The pump's zero-error charge and the ring's dc current into vctrl are measured at the pump code and
# locked control voltage of the band that the model's search picks for each target, asked of the model
# on a first fit of the curves. That fit has no static terms, slopes, detector width or comparator yet,
# which the search at VDD/2 with an ideal comparator and the locked voltage on the curve do not read.
# ZERO_POINTS ("code:vctrl ...") and RING_POINTS ("band:vctrl ...") add points and replace a found one
# at the same code or band; FIT_STEP=1 measures the given points alone.
search_targets="3e9 6e9"
found_zero=""
found_ring=""
if [ "${FIT_STEP:-0}" != 1 ]; then
    (
        varactor=0
        zero_lines="zero_charge 0 $half 0"
        ring_lines="ring_current 0 $half 0"
        pump_slope="0 $(pump up_0_0) $(pump down_0_0)"
        reset_width=0
        comparator_pairs=" 90 0"
        fit_file "first fit, for the band search alone: static terms, slopes, detector and comparator not measured"
    ) > search_fit.txt
    for target in $search_targets; do
        read -r found_band found_code found_vctrl < <("$MODEL" linear --fit search_fit.txt --frequency "$target" \
            --pump-table "$ROOT/benches/pump_table.txt" |
            awk '$1 == "band" { b = $3 } $1 == "pump_code" { c = $3 } $1 == "vctrl_v" { v = $3 }
                END { if (b != "" && c != "" && v != "") print b, c, v }') || true
        [ -n "${found_vctrl:-}" ] || { echo "error: the model found no band for $target Hz on search_fit.txt" >&2; exit 1; }
        echo "search at $target Hz: band $found_band, pump code $found_code, $found_vctrl V" >&2
        found_zero+=" $found_code:$found_vctrl"
        found_ring+=" $found_band:$found_vctrl"
        unset found_band found_code found_vctrl
    done
fi
zero_points=$(merge_points ZERO_POINTS $found_zero ${ZERO_POINTS:-})
ring_points=$(merge_points RING_POINTS $found_ring ${RING_POINTS:-})
[ -n "$zero_points" ] && [ -n "$ring_points" ] ||
    { echo "error: no point for the zero-error charge or the ring's current (FIT_STEP=1 needs ZERO_POINTS and RING_POINTS)" >&2; exit 1; }

# the pump's charge per cycle at zero phase error, detector driving it at code 2 into VDD/2, and the
# detector's pulse width there, which the model takes as its reset width
# The pump settles within three cycles of the enable; a first edge at 14 ns stopped the deck on a
# too-small step at tt and ss, where the bias block is still starting. The loop bench sets ZERO_CODE
# and ZERO_VCTRL to its settling run's pump code and control voltage.
zero_code=${ZERO_CODE:-2}
zero_vctrl=${ZERO_VCTRL:-$half}
zero_enable=24e-9
zero_first=26e-9

# The same deck goes on to the pump's gain: the slope of charge per cycle against phase error on each
# side, at the zero code and then at each gain code after three zero-error cycles for the pump to settle
# on its new code. The model takes the loop's gain from these slopes, not from the dc currents.
gain_errors="-40 -20 20 40"
# GAIN_ZEROS gives the zero-error cycles at the zero code and at each other gain code, 6 and 3 unless
# set; the crossings bench waits longer where the pump settles slowly when cold.
gain_codes=$(echo "$zero_code ${GAIN_CODES:-0 31}" | tr ' ' '\n' | awk '!seen[$1]++' | tr '\n' ' ')
read -r zeros_first zeros_next <<< "${GAIN_ZEROS:-6 3}"
[[ "$zeros_first" =~ ^[0-9]+$ && "${zeros_next:-}" =~ ^[0-9]+$ && $zeros_first -ge 3 && $zeros_next -ge 3 ]] ||
    { echo "error: GAIN_ZEROS must be two whole numbers of at least 3" >&2; exit 1; }
gain_schedule=$(
    for code in $gain_codes; do
        zeros=$zeros_next
        [ "$code" = "$zero_code" ] && zeros=$zeros_first
        for k in $(seq $zeros); do echo "$code 0"; done
        for error in $gain_errors; do echo "$code $error"; done
    done
)
gain_count=$(echo "$gain_schedule" | wc -l)
# the zero code's last three zero-error cycles
zero_from=$(awk -v t="$zero_first" -v n="$zeros_first" 'BEGIN { printf "%.6g", t + (n - 3) * 4e-9 - 1e-9 }')
zero_to=$(awk -v t="$zero_from" 'BEGIN { printf "%.6g", t + 3 * 4e-9 }')

# Then each zero-error point: the code and the forced voltage step together, the pump settles for
# ZERO_SETTLE cycles and the next three are averaged. A point at the zero code and voltage takes the
# gain part's own three cycles.
# Each step comes 2.5 ns before the first edge at its code, inside the cycle before, so a spacer cycle
# at the code before takes it; without one the step moved the last gain cycle's charge by 8% at tt.
zero_settle=${ZERO_SETTLE:-6}
segment_points=""
for point in $zero_points; do
    if awk -v p="$point" -v c="$zero_code" -v v="$zero_vctrl" 'BEGIN { split(p, a, ":"); exit !(a[1] == c && a[2] == v) }'; then
        continue
    fi
    segment_points+="${segment_points:+ }$point"
done
segment_schedule=$(
    spacer="$(echo "$gain_schedule" | tail -n 1 | awk '{ print $1 }') 0 $zero_vctrl"
    for point in $segment_points; do
        echo "$spacer"
        spacer="${point%%:*} 0 ${point#*:}"
        for k in $(seq $((zero_settle + 3))); do echo "$spacer"; done
    done
)
zero_schedule=$(echo "$gain_schedule" | awk -v v="$zero_vctrl" '{ print $1, $2, v }'
    [ -z "$segment_schedule" ] || echo "$segment_schedule")
zero_count=$(echo "$zero_schedule" | wc -l)
# the last point's average ends 1 ns before the edge that would follow it
zero_tail=1.6e-9
[ -z "$segment_points" ] || zero_tail=3.1e-9
zero_stop=$(awk -v t="$zero_first" -v n="$zero_count" -v e="$zero_tail" 'BEGIN { printf "%.6g", t + (n - 1) * 4e-9 + e }')

# code bits as levels that change 2.5 ns before the first edge of each code
gain_bit() {
    echo "$zero_schedule" | awk -v bit="$1" -v v="$vdd" -v t0="$zero_first" '
        function level(code) { return (int(code / 2 ^ bit) % 2) * v }
        { if (NR == 1 || $1 != last) { start[++n] = NR; name[n] = $1; last = $1 } }
        END {
            printf "pwl(0 %s", level(name[1])
            for (i = 2; i <= n; i++) {
                t = t0 + (start[i] - 1) * 4e-9 - 2.5e-9 - 7.5e-12
                printf " %.9e %s %.9e %s", t, level(name[i - 1]), t + 15e-12, level(name[i])
            }
            printf ")"
        }'
}

# the forced control voltage, stepping with the code
zero_force() {
    echo "$zero_schedule" | awk -v t0="$zero_first" '
        NR == 1 { printf "pwl(0 0 1n %s", $3; last = $3; next }
        $3 != last {
            t = t0 + (NR - 1) * 4e-9 - 2.5e-9 - 7.5e-12
            printf " %.9e %s %.9e %s", t, last, t + 15e-12, $3
            last = $3
        }
        END { printf ")" }'
}

# the divider's edges, each cycle's error after the reference edge; its high time is 330 ps
gain_divider() {
    echo "$zero_schedule" | awk -v t0="$zero_first" '
        BEGIN { printf "pwl(0 0" }
        {
            t = t0 + (NR - 1) * 4e-9 + $2 * 1e-12
            printf " %.9e 0 %.9e {vdd} %.9e {vdd} %.9e 0", t - 7.5e-12, t + 7.5e-12, t + 322.5e-12, t + 337.5e-12
        }
        END { printf ")" }'
}

# 1 ps steps on the supply ramp, the enable, the code and voltage changes and every clock edge, from
# 100 ps before each to at least 250 ps after it
zero_windows() {
    echo "0 $1"
    awk -v t="$zero_enable" 'BEGIN { print t - 100e-12, t + 500e-12 }'
    echo "$zero_schedule" | awk -v t0="$zero_first" '
        { t = t0 + (NR - 1) * 4e-9; error = $2 * 1e-12 }
        NR > 1 && ($1 != last || $3 != level) { c = t - 2.5e-9; print c - 100e-12, c + 600e-12 }
        {
            print t + (error < 0 ? error : 0) - 100e-12, t + (error > 0 ? error : 0) + 500e-12
            print t + 2e-9 - 100e-12, t + 2e-9 + 250e-12
            last = $1
            level = $3
        }'
}

zero_deck() {
    local fine_until=$1
    echo "pump charge at zero phase error and the pump's gain"
    deck_head
    cat <<DECK
.option method=trap
vdd vdd 0 pwl(0 0 1n {vdd})
Rbias_enable bias_enable 1level 1k
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
Nring_in ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge}
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge}

* reference and divider through the bench driver
vref_source ref_source 0 pulse(0 {vdd} $(awk -v t="$zero_first" 'BEGIN { printf "%.6g", t - 7.5e-12 }') 15p 15p 1.985n 4n)
vdiv_source div_source 0 $(gain_divider)
xref ref_source ref vdrv bench_driver
xdiv div_source div vdrv bench_driver
venable enable_source 0 pwl(0 0 $zero_enable 0 $(awk -v t="$zero_enable" 'BEGIN { print t + 15e-12 }') {vdd})
Renable enable_source enable 1k
$(for bit in 4 3 2 1 0; do echo "Vicp$bit icp${bit}_source 0 $(gain_bit $bit)"; echo "Ricp$bit icp${bit}_source icp$bit 1k"; done)
Rgear gear 0level 1k

xpfd ref div enable up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias_cp vdd 0 cp
xwide wide wide_load vdrv bench_inv fins=1
Vforce force 0 $(zero_force)
Vmeter vctrl force 0

* The detector's dynamic nodes float at dc, so the deck starts from zero with uic and a supply ramp.
* Between the windows the truncation error alone sets the step, at a tolerance of 1 as in the pfdcp
* bench.
.option trtol=1
.control
$(zero_windows "$fine_until" | stepped_run 1p "$zero_stop")
set wr_singlescale
set wr_vecnames
wrdata zero.txt i(Vmeter) v(up) v(dn)
.endc
.end
DECK
}

# A deck that stops short while the bias block starts runs again at 1 ps up to 12 ns, then up to the
# first edge. At ff the first deck stops at 9.2 ns on bias_enable, and the second runs through in a
# third less time than the last, with every charge read within 1e-6 fC of it.
: > zero.attempt.log
for fine_until in 1e-9 12e-9 "$zero_first"; do
    zero_deck "$fine_until" > zero.sp
    if (spice zero.sp) 2>> zero.attempt.log; then
        break
    fi
    echo "zero.sp: stopped short with 1 ps steps up to $fine_until s" >&2
    [ "$fine_until" != "$zero_first" ] || { cat zero.attempt.log >&2; exit 1; }
done
"$VMEAS" until zero.txt "$zero_stop" > /dev/null
zero_current=$("$VMEAS" average zero.txt 'i(Vmeter)' --from "$zero_from" --to "$zero_to" | awk '$1 == "average" { print $3 }')
[ -n "$zero_current" ] || { echo "error: no zero-error pump current" >&2; exit 1; }

# each side's slope at every gain code, the zero point the code's last zero-error cycle, or at the
# zero code the mean of the three cycles that give the static error
"$VMEAS" cycles zero.txt 'i(Vmeter)' 'v(up)' 'v(dn)' --first "$zero_first" --period 4e-9 --count "$gain_count" \
    --open 2.5e-9 --quiet 0.5e-9 | paste -d ' ' <(echo "$gain_schedule") - > gain_cycles.txt
[ "$(wc -l < gain_cycles.txt)" -eq "$gain_count" ] && ! awk 'NF != 5 { bad = 1 } END { exit !bad }' gain_cycles.txt ||
    { echo "error: gain_cycles.txt does not hold one charge for each of $gain_count cycles" >&2; exit 1; }
pump_slope=""
for code in $(echo $gain_codes | tr ' ' '\n' | sort -n); do
    awk -v c="$code" -v z="$zero_code" -v q="$zero_current" '
        $1 != c { next }
        $2 == 0 { last = $4 }
        $2 != 0 { print $2, $4 }
        END { print 0, (c == z) ? q * 4e-9 * 1e15 : last }' gain_cycles.txt > gain_points_$code.txt
    read -r gain_up gain_dn < <("$VMEAS" gains gain_points_$code.txt |
        awk '$1 == "gain_up_a" { u = $3 } $1 == "gain_dn_a" { d = $3 } END { if (u > 0 && d > 0) print u, d }')
    [ -n "${gain_dn:-}" ] || { echo "error: no positive pump gain on both sides at code $code" >&2; exit 1; }
    pump_slope+="${pump_slope:+ }$code $gain_up $gain_dn"
    echo "pump gain at code $code: up $(awk -v g="$gain_up" 'BEGIN { printf "%.3f", g * 1e6 }') uA, down $(awk -v g="$gain_dn" 'BEGIN { printf "%.3f", g * 1e6 }') uA" >&2
    unset gain_up gain_dn
done

# Each point's charge per cycle, less the idle pump's current that the model adds apart, and its static
# error, the charge over the code's dc current. The segments' cycles go to zero_cycles.txt, which shows
# how the pump settles after each step.
zero_gain_charge=$(awk -v i="$zero_current" 'BEGIN { printf "%.4f", i * 4e-9 * 1e15 }')
echo "pump at zero error at code $zero_code and $zero_vctrl V, the gain codes' zero point: $zero_gain_charge fC a cycle" >&2
if [ -n "$segment_points" ]; then
    "$VMEAS" cycles zero.txt 'i(Vmeter)' 'v(up)' 'v(dn)' --period 4e-9 --count "$((zero_count - gain_count))" \
        --first "$(awk -v t="$zero_first" -v n="$gain_count" 'BEGIN { printf "%.6g", t + n * 4e-9 }')" \
        --open 2.5e-9 --quiet 0.5e-9 | paste -d ' ' <(echo "$segment_schedule") - > zero_cycles.txt
fi
dc_current() {
    awk -v c="$1" -v u0="$(pump up_0_0)" -v u31="$(pump up_31_0)" -v d0="$(pump down_0_0)" -v d31="$(pump down_31_0)" \
        'BEGIN { printf "%.6g", 0.5 * (u0 + d0 + (u31 - u0 + d31 - d0) * c / 31) }'
}
zero_lines=""
segment=0
for point in $zero_points; do
    code=${point%%:*}
    level=${point#*:}
    from=$zero_from
    case " $segment_points " in
        *" $point "*)
            from=$(awk -v t="$zero_first" -v n="$gain_count" -v s="$segment" -v k="$zero_settle" \
                'BEGIN { printf "%.6g", t + (n + s * (k + 4) + 1 + k) * 4e-9 - 1e-9 }')
            segment=$((segment + 1))
            ;;
    esac
    to=$(awk -v t="$from" 'BEGIN { printf "%.6g", t + 3 * 4e-9 }')
    current=$("$VMEAS" average zero.txt 'i(Vmeter)' --from "$from" --to "$to" | awk '$1 == "average" { print $3 }')
    [ -n "$current" ] || { echo "error: no zero-error pump current at code $code and $level V" >&2; exit 1; }
    charge=$(awk -v i="$current" -v l="$leakage" 'BEGIN { printf "%.6g", (i - l) * 4e-9 }')
    zero_lines+="${zero_lines:+$'\n'}zero_charge $code $level $charge"
    echo "pump at zero error at code $code and $level V: $(awk -v q="$charge" 'BEGIN { printf "%.4f", q * 1e15 }') fC a cycle, static error $(awk -v q="$charge" -v i="$(dc_current "$code")" 'BEGIN { printf "%.2f", q / i * 1e12 }') ps on $(awk -v i="$(dc_current "$code")" 'BEGIN { printf "%.3f", i * 1e6 }') uA" >&2
done

# reset width: the longer of the up and down pulses, averaged over the same cycles
reset_width=$(for signal in 'v(up)' 'v(dn)'; do
        "$VMEAS" pulse zero.txt "$signal" --from "$zero_from" --to "$zero_to" |
            awk '$1 > 0 { sum += $1; n++ } END { if (n != 3) exit 1; printf "%.6g\n", sum / n }' ||
            echo "error: no three $signal pulses in zero.txt" >&2
    done | awk '{ if ($1 > width) width = $1; n++ } END { if (n != 2) exit 1; printf "%.6g", width }') ||
    { echo "error: no detector pulse width from zero.txt" >&2; exit 1; }
echo "detector pulse width at zero error: $(awk -v w="$reset_width" 'BEGIN { printf "%.1f", w * 1e12 }') ps" >&2

# the ring's load on vctrl, from its current while the control ramps by 50 mV at code 8 from 0.3 V
# The ring's dc current into vctrl is a thousandth of the varactors' charge swing a cycle, so it is
# averaged over the whole cycles from 4 to 12 ns; shorter windows scattered by a factor of two at ff.
{
    echo "ring load on vctrl"
    deck_head
    cat <<DECK
.option method=trap
.option noopiter gminsteps=20
vdd vdd 0 {vdd}
vctrl vctrl 0 pwl(0 0.3 12n 0.3 14n 0.35)
iring vdd ibias $ring_current
$(band_bits 8)
* hold low: the locked loop sees this load with the starving filters in
Rhold hold 0level 1k
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco
$(ring_load)
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.tran 2p 14n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata varactor.txt i(vctrl) v(ck)
.endc
.end
DECK
} > varactor.sp
spice_op varactor.sp
"$VMEAS" until varactor.txt 14e-9 > /dev/null
varactor=$("$VMEAS" capacitance varactor.txt 'i(vctrl)' 'v(ck)' --from 10.5e-9 --to 12e-9 --at 12.4e-9 --until 13.6e-9 \
    --slope 2.5e7 | awk '$3 > 0 { printf "%.4g", $3 }')
[ -n "$varactor" ] || { echo "error: no capacitance from the ring's control node" >&2; exit 1; }

# the ring's own dc current into vctrl, over whole cycles while the control is still
ring_average() {
    local wave=$1 edges
    edges=$("$VMEAS" edges "$wave" 'v(ck)' --from 4e-9 --to 12e-9)
    [ "$(echo "$edges" | grep -c .)" -ge 2 ] || { echo "error: no whole ring cycles in $wave" >&2; exit 1; }
    "$VMEAS" average "$wave" 'i(vctrl)' --from "$(echo "$edges" | head -n 1)" --to "$(echo "$edges" | tail -n 1)" |
        awk '$1 == "average" { print $3 }'
}
ring_varactor=$(ring_average varactor.txt)
[ -n "$ring_varactor" ] || { echo "error: no ring current on vctrl" >&2; exit 1; }
echo "ring load on vctrl: $varactor F, and $ring_varactor A at code 8 and 0.3 V" >&2

# the same current at each band's locked control voltage, one run a point from the ring's start
{
    echo "ring current into vctrl at the locked points"
    deck_head
    cat <<DECK
.option method=trap
.option noopiter gminsteps=20
vdd vdd 0 {vdd}
vctrl vctrl 0 0.3
iring vdd ibias $ring_current
$(for bit in 4 3 2 1 0; do echo "Vband$bit band${bit}_source 0 0"; echo "Rband$bit band${bit}_source band$bit 1k"; done)
* hold low: the locked loop sees this load with the starving filters in
Rhold hold 0level 1k
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco
$(ring_load)
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.control
set wr_singlescale
set wr_vecnames
DECK
    for point in $ring_points; do
        read -r b4 b3 b2 b1 b0 <<< "$(bits_of "${point%%:*}" 5)"
        for bit in 4 3 2 1 0; do eval "echo \"alter Vband$bit dc=\$b$bit\""; done
        echo "alter vctrl dc=${point#*:}"
        echo "tran 2p 12n 0 2p"
        echo "wrdata ring_current_${point%%:*}.txt i(vctrl) v(ck)"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > ring_current.sp
spice_op ring_current.sp
ring_lines=""
for point in $ring_points; do
    band=${point%%:*}
    "$VMEAS" until "ring_current_$band.txt" 12e-9 > /dev/null
    amperes=$(ring_average "ring_current_$band.txt")
    [ -n "$amperes" ] || { echo "error: no ring current on vctrl at band $band" >&2; exit 1; }
    ring_lines+="${ring_lines:+$'\n'}ring_current $band ${point#*:} $amperes"
    echo "ring current into vctrl at band $band and ${point#*:} V: $amperes A" >&2
done
case " $ring_points " in
    *" 8:"*) ;;
    *) ring_lines+=$'\n'"ring_current 8 0.3 $ring_varactor" ;;
esac

# comparator: latch input before the strobe at period ratios 0.99 and 1.01, at the smallest and largest
# middle leads of the logic's trial presets
read -r lead_small lead_large < <(awk '!/^#/ && NF == 4 { m = ($3 + $4) / 2; if (!n++ || m < low) low = m; if (m > high) high = m }
    END { if (n) printf "%.1f %.1f\n", low, high }' "$ROOT/benches/preset_table.txt")
[ -n "${lead_large:-}" ] || { echo "error: no leads in benches/preset_table.txt" >&2; exit 1; }
cmp_leads="$lead_small $lead_large"
cmp_period=4e-9
cmp_first=1e-9
cmp_step=0.1e-9
cmp_edge=15e-12
at_edge() { awk -v t0=$cmp_first -v p=$cmp_period -v s=$cmp_step -v k="$1" 'BEGIN { printf "%.5e", t0 + k * p + s }'; }
reset_end=$(at_edge 2)
run1_end=$(at_edge 7)
run2_start=$(at_edge 8)
strobe_time=$(at_edge 13)
# the decision settles within 0.1 ns of the strobe and is read from 0.5 ns on
cmp_stop=$(awk -v t="$strobe_time" 'BEGIN { printf "%.5e", t + 1e-9 }')
level_after() {
    awk -v a="$1" -v b="$2" -v t="$3" -v e="${4:-$cmp_edge}" 'BEGIN { printf "pwl(0 %s %.5e %s %.5e %s)", a, t, a, t + e, b }'
}
comparator_pairs=""
for lead in $cmp_leads; do
    for ratio in $cmp_ratios; do
        div_period=$(awk -v p=$cmp_period -v r="$ratio" 'BEGIN { printf "%.6e", p * r }')
        div_delay=$(awk -v t0=$cmp_first -v p=$cmp_period -v d="$div_period" -v e=$cmp_edge -v l="$lead" \
            'BEGIN { printf "%.6e", t0 + 3 * p - l / 360 * 2 * d - 2 * d - e / 2 }')
        run_wave=$(awk -v a="$reset_end" -v b="$run1_end" -v c="$run2_start" -v d="$strobe_time" -v e=$cmp_edge \
            'BEGIN { printf "pwl(0 0 %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0 %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0)", a, a + e, b, b + e, c, c + e, d, d + e }')
        deck=comparator_${lead/./}_${ratio/./}.sp
        comparator_deck() {
            echo "period comparator at a period ratio of $ratio, $lead degree lead"
            deck_head
            cat <<DECK
* As in the comparator bench: the supply ramps and the run starts with uic because the window latches
* have no operating point, and chgtol lies below one wire load's charge so that no step crosses an edge
* of the comparator's femtofarad nodes.
.option method=trap chgtol=1e-17
Vsupply vdd 0 pwl(0 0 0.5n {vdd})
Vref ref_source 0 pulse(0 {vdd} $(awk -v t=$cmp_first -v e=$cmp_edge 'BEGIN { printf "%.5e", t - e / 2 }') $cmp_edge $cmp_edge $(awk -v p=$cmp_period -v e=$cmp_edge 'BEGIN { printf "%.5e", p / 2 - e }') $cmp_period)
Vdiv div_source 0 pulse(0 {vdd} $div_delay $cmp_edge $cmp_edge $(awk -v p="$div_period" -v e=$cmp_edge 'BEGIN { printf "%.5e", p / 2 - e }') $div_period)
xref ref_source ref vdrv bench_driver
xdiv div_source div vdrv bench_driver
Vreset reset_source 0 $(level_after "{vdd}" 0 "$reset_end")
Vrun run_source 0 $run_wave
Vswap swap_source 0 $(level_after 0 "{vdd}" "$run1_end")
Vstrobe strobe_source 0 $(level_after 0 "{vdd}" "$strobe_time" 60e-12)
Rreset reset_source reset 1k
Rrun run_source run 1k
Rswap swap_source swap 1k
Rstrobe strobe_source strobe 1k
Ibias vdd ibias 10u
Vhalf half_source 0 {vdd/2}
Rhalf half_source vref 1k
xcomparator ref div swap run reset strobe faster ibias vref vdd 0 period_comparator
xsync faster faster_load vdrv bench_inv fins=1
.tran 1p $cmp_stop 0 100p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ${deck%.sp}.txt v(faster) v(xcomparator.latchp) v(xcomparator.latchm)
.endc
.end
DECK
        }
        # the comparator bench's maximum steps and charge tolerances, the first that runs to the end
        comparator_deck > "$deck"
        run_attempts "$deck" "$comparator_attempts"
        wave=${deck%.sp}.txt
        "$VMEAS" until "$wave" "$cmp_stop" > /dev/null
        from=$(awk -v t="$strobe_time" 'BEGIN { printf "%.5e", t - 0.3e-9 }')
        to=$(awk -v t="$strobe_time" 'BEGIN { printf "%.5e", t - 0.05e-9 }')
        plus=$("$VMEAS" average "$wave" 'v(xcomparator.latchp)' --from "$from" --to "$to" | awk '{ print $3 }')
        minus=$("$VMEAS" average "$wave" 'v(xcomparator.latchm)' --from "$from" --to "$to" | awk '{ print $3 }')
        faster=$("$VMEAS" average "$wave" 'v(faster)' --from "$(awk -v t="$cmp_stop" 'BEGIN { print t - 0.5e-9 }')" --to "$cmp_stop" | awk '{ print $3 }')
        want=$(awk -v r="$ratio" 'BEGIN { print (r < 1) ? 1 : 0 }')
        got=$(awk -v f="$faster" -v v="$vdd" 'BEGIN { print (f > v / 2) ? 1 : 0 }')
        [ "$got" = "$want" ] || { echo "error: the comparator reads faster = $got at a period ratio of $ratio" >&2; exit 1; }
        signal=$(awk -v p="$plus" -v m="$minus" 'BEGIN { printf "%.6g", p - m }')
        eval "signal_${ratio/./}=\$signal"
        echo "comparator at a period ratio of $ratio, $lead degree lead: latch input $(awk -v s="$signal" 'BEGIN { printf "%.2f", s * 1e3 }') mV" >&2
    done

    # offset as a frequency difference: the latch input is linear in (f_div - f_ref) / f_ref = 1 / ratio - 1
    [ -z "$cmp_ratios" ] && break
    comparator_offset=$(awk -v a="$signal_099" -v b="$signal_101" 'BEGIN {
        xa = 1 / 0.99 - 1; xb = 1 / 1.01 - 1
        g = (a - b) / (xa - xb)
        if (g <= 0) exit 1
        printf "%.6g", xa - a / g
    }') || { echo "error: the comparator's latch input does not rise with the divider's frequency" >&2; exit 1; }
    echo "comparator offset at a $lead degree lead: $(awk -v o="$comparator_offset" 'BEGIN { printf "%.3f", o * 100 }') % of the reference frequency" >&2
    comparator_pairs+=" $lead $comparator_offset"
done
[ -n "$cmp_ratios" ] || comparator_pairs=" $lead_small 0"

# the fit; the comparator's resolution is the 1% that its sign row guarantees under mismatch
note=""
[ "${FIT_STEP:-0}" = 1 ] &&
    note="for the phase step at band $FIT_BAND alone: comparator not run, other bands interpolated at VDD/2"
fit_file "$note" > fit.txt

# FIT_ONLY=1 stops here, for a bench that wants the fit alone
if [ "${FIT_ONLY:-0}" = 1 ]; then
    times > times.txt
    echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
    exit 0
fi

# the jitter estimate's sensitivities and device noise at 6 GHz
source "$ROOT/benches/noise_decks.sh"

"$MODEL" bench --fit fit.txt --pump-table "$ROOT/benches/pump_table.txt" --noise noise.txt

times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
