# sourced by benches/model.sh after the fit, in its run folder, with its variables and functions

read -r noise_band noise_pump noise_vctrl < <("$MODEL" linear --fit fit.txt --frequency 6e9 --pump-table "$ROOT/benches/pump_table.txt" |
    awk '$2 == "=" { v[$1] = $3 } END { if (!("band" in v) || !("pump_code" in v) || !("vctrl_v" in v)) exit 1
        print v["band"], v["pump_code"], v["vctrl_v"] }') ||
    { echo "error: no 6 GHz operating point from the model" >&2; exit 1; }
echo "noise at 6 GHz: band $noise_band, pump code $noise_pump, vctrl $noise_vctrl V" >&2

# trap at 200 steps a cycle, as for every jitter run
noise_period=$(awk 'BEGIN { printf "%.6g", 1 / 6e9 }')
noise_step=$(awk -v p="$noise_period" 'BEGIN { printf "%.4g", p / 200 }')

# Kicks: 24 of 1.5 fC at phases a 24th apart, then 4 of 3 fC at the phases of kicks 0, 6, 12 and 18
# for the linearity check. Each kick has 3 cycles to itself, and the ring settles within one. The
# repeats start one cycle later, so that kick 23, late in its cycle, still has two cycles before the
# next one.
kick_current=0.5e-3
kick_first=2e-9
kick_slot=$(awk -v p="$noise_period" 'BEGIN { printf "%.6g", 3 * p }')
kick_times=$(awk -v t0="$kick_first" -v s="$kick_slot" -v p="$noise_period" -v i="$kick_current" 'BEGIN {
    for (k = 0; k < 28; k++) {
        j = (k < 24) ? k : 6 * (k - 24)
        scale = (k < 24) ? 1 : 2
        printf "%.6e %.6e %.4g\n", t0 + k * s + (k >= 24) * p + j / 24 * p, scale * i * 3e-12, scale * i
    }
}')
kick_stop=$(awk -v t0="$kick_first" -v s="$kick_slot" -v p="$noise_period" 'BEGIN { printf "%.6g", t0 + 28 * s + p + 0.1e-9 }')

# one current pulse of 1 ps rise, 2 ps top and 1 ps fall a kick, centred on its time; the reference run
# has the same corners at zero current, so both runs share their breakpoints
kick_source() {
    local node=$1 on=$2
    echo "$kick_times" | awk -v node="$node" -v on="$on" 'BEGIN { printf "Ikick 0 %s pwl(0 0", node }
        { c = $1; a = on * $3; printf " %.6e 0 %.6e %g %.6e %g %.6e 0", c - 2e-12, c - 1e-12, a, c + 1e-12, a, c + 2e-12 } END { print ")" }'
}

# the ring at the 6 GHz band and control voltage, loaded as in the loop, with hold low as the locked
# loop runs it, so the starving filters are in
noise_ring() {
    cat <<DECK
vdd vdd 0 {vdd}
vctrl vctrl 0 $noise_vctrl
iring vdd ibias $ring_current
$(band_bits "$noise_band")
Rhold hold 0level 1k
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco
$(ring_load)
DECK
}

kick_deck() {
    local name=$1 node=$2 on=$3
    {
        echo "ring kicks into $node"
        deck_head
        echo ".option method=trap"
        echo ".option noopiter gminsteps=20"
        noise_ring
        kick_source "$node" "$on"
        cat <<DECK
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.tran $noise_step $kick_stop 0 $noise_step
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ck) v(xvco.ring0) v(xvco.ring1) v(xvco.ring2) v(xvco.pbias) v(ibias) v(xvco.ibias_filtered) v(xvco.pbias_filtered)
.endc
.end
DECK
    } > "$name.sp"
    spice_op "$name.sp"
    "$VMEAS" until "$name.txt" "$kick_stop" > /dev/null
    { "$VMEAS" edges "$name.txt" 'v(ck)' --from 1e-9 | awk '{ print $1, 1 }'
      "$VMEAS" edges "$name.txt" 'v(ck)' --from 1e-9 --falling | awk '{ print $1, 0 }'; } | sort -g > "${name}_edges.txt"
}

# impulse sensitivity of each ring node against a kick-free twin
kick_deck kick_reference xvco.ring0 0
noise_hz=$("$VMEAS" freq kick_reference.txt 'v(ck)' --from 1e-9 | awk '$1 == "freq" { print $3 }')
[ -n "$noise_hz" ] || { echo "error: no frequency from kick_reference.txt" >&2; exit 1; }
echo "$kick_times" | awk '{ print $1, $2 }' > kicks.txt
: > isf.txt
for node in 0 1 2; do
    kick_deck "kick_$node" "xvco.ring$node" 1
    "$MODEL" isf --node "$node" --reference kick_reference_edges.txt --kicked "kick_${node}_edges.txt" --kicks kicks.txt >> isf.txt
done

# bias points a twelfth of a cycle apart from a rising ck edge of the reference run
held_from=$("$VMEAS" edges kick_reference.txt 'v(ck)' --from "$(awk -v s="$kick_stop" -v p="$noise_period" 'BEGIN { print s - 4 * p }')" | head -n 1)
[ -n "$held_from" ] || { echo "error: no late ck edge in kick_reference.txt" >&2; exit 1; }
held_points=$(awk -v t0="$held_from" -v f="$noise_hz" 'NR > 1 {
        for (m = 0; m < 12; m++) {
            t = t0 + m / 12 / f
            if (!done[m] && last != "" && $1 >= t) {
                w = (t - last) / ($1 - last)
                printf "%d", m
                for (c = 3; c <= 7; c++) printf " %.6f", prev[c] + w * ($c - prev[c])
                printf "\n"
                done[m] = 1
            }
        }
        last = $1
        for (c = 3; c <= 7; c++) prev[c] = $c
    }
    END { for (m = 0; m < 12; m++) if (!done[m]) exit 1 }' kick_reference.txt) ||
    { echo "error: the reference run does not cover a whole cycle after $held_from s" >&2; exit 1; }
ibias_level=$("$VMEAS" average kick_reference.txt 'v(ibias)' --from "$held_from" --to "$kick_stop" | awk '{ print $3 }')
pbias_level=$("$VMEAS" average kick_reference.txt 'v(xvco.pbias)' --from "$held_from" --to "$kick_stop" | awk '{ print $3 }')
ibias_filtered_level=$("$VMEAS" average kick_reference.txt 'v(xvco.ibias_filtered)' --from "$held_from" --to "$kick_stop" | awk '{ print $3 }')
pbias_filtered_level=$("$VMEAS" average kick_reference.txt 'v(xvco.pbias_filtered)' --from "$held_from" --to "$kick_stop" | awk '{ print $3 }')
[ -n "$ibias_filtered_level" ] && [ -n "$pbias_filtered_level" ] ||
    { echo "error: no filtered gate levels from kick_reference.txt" >&2; exit 1; }

read -r first_phase first_ring0 first_ring1 first_ring2 first_rest <<< "$(echo "$held_points" | head -n 1)"

# Each ring node, the ring's input, its pmos mirror node and both filtered gates are held by a source at
# their value at the phase, so the mirror's noise, which every stage shares, is read at its own nodes.
# The current noise into a held node is read through a current-controlled source of 1 Ohm. A filter
# resistor between two held nodes puts its own noise current into the mirror node's source, and that
# part is taken off there, since the resistor acts at the gates (filter rows).
noise_frequencies="dec 2 1e5 1e10"
held_deck() {
    echo "ring held at twelve phases"
    deck_head
    cat <<DECK
$1
$(noise_ring | sed 's/^iring .*/vibias ibias_hold 0 '"$ibias_level"'/')
Vmeter_ibias ibias_hold ibias 0
vpbias pbias_hold 0 $pbias_level
Vmeter_pbias pbias_hold xvco.pbias 0
vibias_filtered xvco.ibias_filtered 0 $ibias_filtered_level
vpbias_filtered xvco.pbias_filtered 0 $pbias_filtered_level
vhold0 hold0 0 $first_ring0
vhold1 hold1 0 $first_ring1
vhold2 hold2 0 $first_ring2
$(for k in 0 1 2; do echo "Vmeter$k hold$k xvco.ring$k 0"; echo "Hsense$k sense$k 0 Vmeter$k 1"; done)
Hsense_ibias sense_ibias 0 Vmeter_ibias 1
Hsense_pbias sense_pbias 0 Vmeter_pbias 1
vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k
.control
set wr_singlescale
set wr_vecnames
noise v(sense_ibias) vnoise_in $noise_frequencies 1
setplot noise1
wrdata held_ibias.txt onoise_spectrum onoise_r.xvco.rfilter_n
destroy all
noise v(sense_pbias) vnoise_in $noise_frequencies 1
setplot noise1
wrdata held_pbias.txt onoise_spectrum onoise_r.xvco.rfilter_p
destroy all
DECK
    echo "$held_points" | while read -r m v0 v1 v2 rest; do
        echo "alter vhold0 dc=$v0"
        echo "alter vhold1 dc=$v1"
        echo "alter vhold2 dc=$v2"
        for k in 0 1 2; do
            echo "noise v(sense$k) vnoise_in $noise_frequencies 1"
            echo "setplot noise1"
            echo "wrdata held_${m}_$k.txt onoise_spectrum onoise_n.xvco.nup$k onoise_n.xvco.nhead$k onoise_n.xvco.ndown$k onoise_n.xvco.nfoot$k"
            echo "destroy all"
        done
    done
    echo ".endc"
    echo ".end"
}
held_deck ".option noopiter gminsteps=20" > held.sp
spice_op held.sp
# spice_op's last set-up is KLU, whose .noise is wrong
if grep -q "Using KLU" held.log; then echo "error: held.sp ran on KLU, so its noise is not usable" >&2; exit 1; fi

# The starving currents move the ring through the gates of its head and foot devices, so a current at
# an offset reaches them through the mirror node and its filter. A current into the ring's input
# reaches both filtered gates, the heads through the pmos mirror, and the two paths add with their
# phases (shape_rows, after the sensitivities).
filter_frequencies="dec 2 1e4 1e10"
starving_deck() {
    echo "ring mirror nodes against frequency"
    deck_head
    cat <<DECK
$1
$(noise_ring | sed 's/^iring .*/iring vdd ibias dc '"$ring_current"' ac 1/')
ipbias 0 xvco.pbias dc 0 ac 0
vhold0 xvco.ring0 0 $first_ring0
vhold1 xvco.ring1 0 $first_ring1
vhold2 xvco.ring2 0 $first_ring2
vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k
.control
set wr_singlescale
set wr_vecnames
ac $filter_frequencies
wrdata starving_ibias.txt real(v(xvco.ibias_filtered)) imag(v(xvco.ibias_filtered)) real(v(xvco.pbias_filtered)) imag(v(xvco.pbias_filtered))
destroy all
alter @iring[acmag]=0
alter @ipbias[acmag]=1
ac $filter_frequencies
wrdata starving_pbias.txt real(v(xvco.pbias_filtered)) imag(v(xvco.pbias_filtered))
destroy all
* each filter resistor's noise at its gates, the input fed by an ideal current
alter @ipbias[acmag]=0
noise v(xvco.ibias_filtered) vnoise_in $filter_frequencies 1
setplot noise1
wrdata filter_ibias.txt onoise_r.xvco.rfilter_n
destroy all
noise v(xvco.pbias_filtered) vnoise_in $filter_frequencies 1
setplot noise1
wrdata filter_pbias.txt onoise_r.xvco.rfilter_p
.endc
.end
DECK
}
starving_deck ".option noopiter gminsteps=20" > starving.sp
spice_op starving.sp
if grep -q "Using KLU" starving.log; then echo "error: starving.sp ran on KLU, so its noise is not usable" >&2; exit 1; fi

# The frequency follows the foot gates with ibias_gate_gain and the head gates with pbias_gate_gain (Hz/V).
# A current into the head mirror node moves only the head gates, which gives the second, and the
# ring's input current moves both, which with the first gives the other, both from the lowest
# frequency of the ac runs.
read -r transfer_nn transfer_np < <(awk 'NR == 2 { print $2, $4 }' starving_ibias.txt)
read -r transfer_pp < <(awk 'NR == 2 { print $2 }' starving_pbias.txt)
shape_rows() {
    awk -v head="$1" -v kn="$2" -v kp="$3" 'NR > 1 {
            re = kn * $2 + kp * $4; im = kn * $3 + kp * $5; z = re * re + im * im
            if (NR == 2) low = z
            if (low <= 0) exit 1
            printf "%s %.6e %.6e\n", head, $1, z / low; n++
        }
        END { if (n < 2) exit 1 }' "$4" || { echo "error: no mirror impedance in $SIGNOFF_DIR/$4" >&2; exit 1; }
}
filter_rows() {
    awk -v head="$1" 'NR > 1 { printf "%s %.6e %.6e\n", head, $1, $2 ^ 2; n++ } END { if (n < 2) exit 1 }' "$2" ||
        { echo "error: no filter resistor noise in $SIGNOFF_DIR/$2" >&2; exit 1; }
}

# spectra in A^2/Hz from the densities in A/sqrt(Hz): total, pull-up (nup, nhead), pull-down (ndown, nfoot)
spectrum_rows() {
    awk -v head="$1" 'NR > 1 { printf "%s %.6e %.6e %.6e %.6e\n", head, $1, $2 ^ 2, $3 ^ 2 + $4 ^ 2, $5 ^ 2 + $6 ^ 2; n++ }
        END { if (n < 2) exit 1 }' "$2" || { echo "error: no noise spectrum in $SIGNOFF_DIR/$2" >&2; exit 1; }
}
mirror_rows() {
    awk -v head="$1" 'NR > 1 { s = $2 ^ 2 - (NF > 2 ? $3 ^ 2 : 0); if (s < 0) s = 0; printf "%s %.6e %.6e\n", head, $1, s; n++ }
        END { if (n < 2) exit 1 }' "$2" || { echo "error: no noise spectrum in $SIGNOFF_DIR/$2" >&2; exit 1; }
}

# the ring's frequency against its input current and against a current into its pmos mirror node
sensitivity_step=$(awk -v p="$noise_period" 'BEGIN { printf "%.4g", p / 50 }')
{
    echo "ring frequency against its bias"
    deck_head
    echo ".option method=trap"
    echo ".option noopiter gminsteps=20"
    noise_ring
    cat <<DECK
ipbias 0 xvco.pbias 0
.ic v(xvco.ring0)=0 v(xvco.ring1)={vdd} v(xvco.ring2)=0
.control
set wr_singlescale
set wr_vecnames
DECK
    for run in "$(awk -v i="$ring_current" 'BEGIN { print 1.05 * i }') 0 ibias_up" \
               "$(awk -v i="$ring_current" 'BEGIN { print 0.95 * i }') 0 ibias_down" \
               "$ring_current 1e-6 pbias_up" "$ring_current -1e-6 pbias_down"; do
        read -r current extra name <<< "$run"
        echo "alter iring dc=$current"
        echo "alter ipbias dc=$extra"
        echo "tran $sensitivity_step 3n 0 $sensitivity_step"
        echo "wrdata sensitivity_$name.txt v(ck)"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > sensitivity.sp
spice_op sensitivity.sp
sensitivity_hz() {
    "$VMEAS" until "sensitivity_$1.txt" 3e-9 > /dev/null
    "$VMEAS" freq "sensitivity_$1.txt" 'v(ck)' --from 1.2e-9 | awk '$1 == "freq" { print $3 }'
}
ibias_gain=$(awk -v a="$(sensitivity_hz ibias_up)" -v b="$(sensitivity_hz ibias_down)" -v i="$ring_current" \
    'BEGIN { if (a == "" || b == "") exit 1; printf "%.6e", (a - b) / (0.1 * i) }') ||
    { echo "error: no frequency from the ibias runs" >&2; exit 1; }
pbias_gain=$(awk -v a="$(sensitivity_hz pbias_up)" -v b="$(sensitivity_hz pbias_down)" \
    'BEGIN { if (a == "" || b == "") exit 1; printf "%.6e", (a - b) / 2e-6 }') ||
    { echo "error: no frequency from the pbias runs" >&2; exit 1; }
echo "ring: $ibias_gain Hz/A from its input current, $pbias_gain Hz/A from its pmos mirror node" >&2
read -r ibias_gate_gain pbias_gate_gain < <(awk -v gi="$ibias_gain" -v gp="$pbias_gain" -v nn="$transfer_nn" -v np="$transfer_np" \
    -v pp="$transfer_pp" 'BEGIN { if (nn == 0 || pp == 0) exit 1; kp = gp / pp; printf "%.6e %.6e\n", (gi - kp * np) / nn, kp }') ||
    { echo "error: no gate transfer from the ac runs" >&2; exit 1; }
echo "ring: $ibias_gate_gain Hz/V from its foot gates, $pbias_gate_gain Hz/V from its head gates" >&2

# Pump and bias block: up and dn both on at the 6 GHz pump code, vctrl held at its locked value, the
# ring's input held at its level, which gives the bias block's ring current noise too. The second deck feeds the pump from an ideal source, so the bias
# block's share is the difference.
pump_noise_deck() {
    local feed=$1
    echo "pump noise, $feed"
    deck_head
    cat <<DECK
$2
vdd vdd 0 {vdd}
Rbias_enable bias_enable 1level 1k
Vref_clock ref 0 0
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias
vring_hold ring_hold 0 $ibias_level
Vmeter_ring ibias_vco ring_hold 0
Hsense_ring sense_ring 0 Vmeter_ring 1
Ncmp_in ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: the comparator's input, as in the pump deck
Ndcc_in ibias_dcc ibias_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} ; 2 fins: the corrector's input, as in the pump deck
$(if [ "$feed" = bias ]; then echo "Vcp_feed ibias_cp cp_in 0"; else
    echo "Ncp_in ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=35 asej={35*fin_area} adej={35*fin_area} psej={35*fin_edge} pdej={35*fin_edge} ; 35 fins: the pump's input diode, so the bias block sees its usual load"
    echo "Icp_feed vdd cp_in $pump_feed"; fi)
Rup up 1level 1k
Rupb upb 0level 1k
Rdn dn 1level 1k
Rdnb dnb 0level 1k
$(for bit in 4 3 2 1 0; do echo "Ricp$bit icp$bit $(( (noise_pump >> bit) & 1 ))level 1k"; done)
Rgear gear 0level 1k
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl cp_in vdd 0 cp
Vforce force 0 $noise_vctrl
Vmeter_cp vctrl force 0
Hsense_cp sense_cp 0 Vmeter_cp 1
vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let value = i(Vmeter_cp)
echo "pump_net \$&value"
$(if [ "$feed" = bias ]; then echo "let value = i(Vcp_feed)"; echo "echo \"pump_feed \$&value\""; fi)
noise v(sense_cp) vnoise_in $noise_frequencies 1
setplot noise1
wrdata pump_$feed.txt onoise_spectrum
$(if [ "$feed" = bias ]; then echo "destroy all"; echo "noise v(sense_ring) vnoise_in $noise_frequencies 1"; echo "setplot noise1"; echo "wrdata ring_bias.txt onoise_spectrum"; fi)
.endc
.end
DECK
}
pump_deck_bias() { pump_noise_deck bias "$1"; }
pump_deck_ideal() { pump_noise_deck ideal "$1"; }
op_deck pump_deck_bias pump_noise_bias.sp
pump_feed=$(logged pump_noise_bias.log pump_feed)
op_deck pump_deck_ideal pump_noise_ideal.sp

# the loop resistor's own noise at the corner
{
    echo "loop resistor noise"
    deck_head
    cat <<DECK
Rloop loop 0 $resistance
vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k
.control
set wr_singlescale
set wr_vecnames
noise v(loop) vnoise_in dec 1 1e6 1e7 1
setplot noise1
wrdata resistor.txt onoise_spectrum
.endc
.end
DECK
} > resistor.sp
spice resistor.sp
resistor_noise=$(awk 'NR == 2 { printf "%.6e", $2 ^ 2 }' resistor.txt)
[ -n "$resistor_noise" ] || { echo "error: no noise in resistor.txt" >&2; exit 1; }

# Reference buffer: the bench driver's two stages into a 4-fin load like the pfd's reference gates.
# Each stage's edge jitter is the current noise that its on device puts into its held output over the
# stage's delay, over the drive current: sigma^2 = S delay / (2 I^2).
{
    echo "reference buffer edges and noise"
    deck_head
    cat <<DECK
.option method=trap
vsource source 0 pulse(0 {vdd} 0.2n 15p 15p 0.5n 1n)
xbuffer source y vdrv bench_driver
xload y load vdrv bench_inv fins=4
Cload load 0 2f
.tran 0.2p 1.2n 0 0.2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata buffer_edges.txt v(source) v(xbuffer.m) v(y)
.endc
.end
DECK
} > buffer_edges.sp
spice buffer_edges.sp
first_delay=$("$VMEAS" delay buffer_edges.txt 'v(source)' 'v(xbuffer.m)' --from 0.1e-9 --to-falling | awk '{ print $3 }')
second_delay=$("$VMEAS" delay buffer_edges.txt 'v(xbuffer.m)' 'v(y)' --from 0.1e-9 --from-falling | awk '{ print $3 }')
[ -n "$first_delay" ] && [ -n "$second_delay" ] || { echo "error: no stage delays from buffer_edges.txt" >&2; exit 1; }
{
    echo "reference buffer stage noise"
    deck_head
    cat <<DECK
vin_hold2 in_hold2 0 {vdd}
vin_hold4 in_hold4 0 0
$(for fins in 2 4; do echo "Nn$fins out$fins in_hold$fins 0 0 nmos_lvt l=20n nfin=$fins asej={$fins*fin_area} adej={$fins*fin_area} psej={$fins*fin_edge} pdej={$fins*fin_edge} ; $fins fins: the bench driver's $fins-fin stage"
    echo "Np$fins out$fins in_hold$fins vdrv vdrv pmos_lvt l=20n nfin=$fins asej={$fins*fin_area} adej={$fins*fin_area} psej={$fins*fin_edge} pdej={$fins*fin_edge} ; as the nmos"
    echo "vout$fins hold$fins 0 {vdd/2}"; echo "Vmeter$fins hold$fins out$fins 0"; echo "Hsense$fins sense$fins 0 Vmeter$fins 1"; done)
vnoise_in noise_in 0 0 ac 1
Rnoise_in noise_in 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let value = abs(i(Vmeter2))
echo "drive_2 \$&value"
let value = abs(i(Vmeter4))
echo "drive_4 \$&value"
noise v(sense2) vnoise_in dec 1 1e9 1e10 1
setplot noise1
wrdata buffer_2.txt onoise_spectrum
destroy all
noise v(sense4) vnoise_in dec 1 1e9 1e10 1
setplot noise1
wrdata buffer_4.txt onoise_spectrum
.endc
.end
DECK
} > buffer_noise.sp
spice buffer_noise.sp
stage_sigma() {
    awk -v i="$1" -v d="$2" 'NR == 2 { s = $2 ^ 2 } END { if (!s || i <= 0) exit 1; printf "%.6e", sqrt(s * d / 2) / i }' "$3" ||
        { echo "error: no stage noise from $SIGNOFF_DIR/$3" >&2; exit 1; }
}
first_sigma=$(stage_sigma "$(logged buffer_noise.log drive_2)" "$first_delay" buffer_2.txt)
second_sigma=$(stage_sigma "$(logged buffer_noise.log drive_4)" "$second_delay" buffer_4.txt)
reference_sigma=$(awk -v a="$first_sigma" -v b="$second_sigma" 'BEGIN { printf "%.6e", sqrt(a * a + b * b) }')
# The divider is not simulated for noise: its edge leaves ck through seven gate stages (the first cell's
# three, the second cell's modulus three, the output inverter), each taken as the buffer's 2-fin stage.
divider_sigma=$(awk -v a="$first_sigma" 'BEGIN { printf "%.6e", sqrt(7) * a }')
echo "edge jitter: reference buffer $(awk -v s="$reference_sigma" 'BEGIN { printf "%.1f", s * 1e15 }') fs, divider estimate $(awk -v s="$divider_sigma" 'BEGIN { printf "%.1f", s * 1e15 }') fs" >&2

# the table
{
    echo "# noise table at $SIGNOFF_CORNER from the model bench; spectra one-sided, A^2/Hz and V^2/Hz"
    echo "corner $SIGNOFF_CORNER"
    echo "oscillator_hz $noise_hz"
    echo "band $noise_band"
    echo "pump_code $noise_pump"
    echo "vctrl $noise_vctrl"
    cat isf.txt
    echo "$held_points" | while read -r m rest; do
        for k in 0 1 2; do spectrum_rows "ring $k $(awk -v m="$m" 'BEGIN { printf "%.6f", m / 12 }')" "held_${m}_$k.txt"; done
    done
    mirror_rows "mirror ibias" held_ibias.txt
    mirror_rows "mirror pbias" held_pbias.txt
    shape_rows "starving_shape ibias" "$ibias_gate_gain" "$pbias_gate_gain" starving_ibias.txt
    shape_rows "starving_shape pbias" 0 1 <(awk '{ print $1, 0, 0, $2, $3 }' starving_pbias.txt)
    echo "ibias_gain $ibias_gain"
    echo "pbias_gain $pbias_gain"
    filter_rows "filter ibias" filter_ibias.txt
    filter_rows "filter pbias" filter_pbias.txt
    echo "ibias_gate_gain $ibias_gate_gain"
    echo "pbias_gate_gain $pbias_gate_gain"
    mirror_rows bias_ring ring_bias.txt
    paste <(mirror_rows pump pump_bias.txt) <(mirror_rows x pump_ideal.txt) |
        awk '{ printf "pump %s %s %s\n", $2, $3, $6 }'
    echo "pump_duty $(awk -v w="$reset_width" 'BEGIN { printf "%.6g", w * 250e6 }')"
    echo "resistor_noise $resistor_noise"
    echo "reference_sigma $reference_sigma"
    echo "divider_sigma $divider_sigma"
} > noise.txt
