BENCH=bias
CELLS="bias"
source "$(dirname "$0")/lib.sh"

vdd=$SIGNOFF_VDD
enable_at=20e-9
stop=400e-9
settled_from=300e-9
cycle=4e-9

cat > bias.sp <<DECK
* bias currents, half-supply reference and start-up
$(deck_head)

Vsupply vdd 0 {vdd}

* reference through the bench driver, on its own supply
Vclock clock_source 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)
xclock clock_source ref vdrv bench_driver

* enable rises once, through 1 kOhm
Venable enable_source 0 PULSE(0 {vdd} $enable_at 15p 15p 1 2)
Renable enable_source enable 1k

Xbias enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias

* receiving diodes
Vmeter_cp ibias_cp load_cp 0
Vmeter_vco ibias_vco load_vco 0
Vmeter_cmp ibias_cmp load_cmp 0
Vmeter_dcc ibias_dcc load_dcc 0
Nload_cp load_cp load_cp 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_vco load_vco load_vco 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_cmp load_cmp load_cmp 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_dcc load_dcc load_dcc 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}

* vref feeds the hold switch and the filter's large capacitor
Rhold vref hold_node 1k
Chold hold_node 0 {21p*cap_scale}

* The pump current times R is read against a 10 kOhm resistor of the same kind, because only the
* deck knows the corner's res_scale. Its source current is -1 V over R.
Vruler ruler 0 1
Rruler ruler 0 {10k*res_scale}

.tran 100p $stop 0 20p

.control
run
let cmp_squared = i(vmeter_cmp) * i(vmeter_cmp)
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeter_cp) i(vmeter_vco) i(vmeter_cmp) i(vmeter_dcc) cmp_squared v(vref) v(enable) i(vsupply) i(vruler)
linearize i(vmeter_cp) i(vmeter_vco) i(vmeter_cmp) i(vmeter_dcc)
wrdata cycles.txt i(vmeter_cp) i(vmeter_vco) i(vmeter_cmp) i(vmeter_dcc)
.endc
.end
DECK

# vmeas average, bare number; an empty answer is a failure
average() {
    local value
    value=$($VMEAS average "$@" | awk '$1 == "average" { print $3 }')
    [ -n "$value" ] || { echo "error: no average of $2 in $1" >&2; return 1; }
    echo "$value"
}

spice bias.sp
$VMEAS until wave.txt "$stop"
$VMEAS until cycles.txt "$stop"

# power-up from zero: supply ramped, enable already high, every output on its real receiver
ramp=1e-9
powerup_stop=150e-9
powerup_final_from=120e-9
cat > powerup.sp <<DECK
* bias power-up from zero with the supply ramped
$(deck_head)

Vsupply vdd 0 PWL(0 0 $ramp {vdd})

* reference through the bench driver, running from the end of the ramp
Vclock clock_source 0 PULSE(0 {vdd} $ramp 15p 15p 1.985n 4n)
xclock clock_source ref vdrv bench_driver

Renable vdd enable 1k

Xbias enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd 0 bias

* receiving diodes of the pump, ring, comparator and corrector
Vmeter_cp ibias_cp load_cp 0
Vmeter_vco ibias_vco load_vco 0
Vmeter_cmp ibias_cmp load_cmp 0
Vmeter_dcc ibias_dcc load_dcc 0
Nload_cp load_cp load_cp 0 0 nmos_lvt l=40n nfin=35 asej={35*fin_area} adej={35*fin_area} psej={35*fin_edge} pdej={35*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_vco load_vco load_vco 0 0 nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_cmp load_cmp load_cmp 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nload_dcc load_dcc load_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}

* The filter's capacitor starts at vdd/2, as the loop benches preset it, so vref shows the block and not 21 pF.
Rhold vref hold_node 1k
Chold hold_node 0 {21p*cap_scale}
.ic v(hold_node)={vdd/2}

* the loop decks' step: 50 points of a 6 GHz cycle
.tran 10p $powerup_stop 0 3.333p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata powerup.txt i(vmeter_cp) i(vmeter_vco) i(vmeter_cmp) i(vmeter_dcc) v(vref)
.endc
.end
DECK

spice powerup.sp
$VMEAS until powerup.txt "$powerup_stop"

# settling after the ramp: the last sample farther than the tolerance from the final average
declare -A powerup_final settle
columns=(cp vco cmp dcc vref)
for k in "${!columns[@]}"; do
    name=${columns[$k]}
    if [ "$name" = vref ]; then signal='v(vref)'; else signal="i(vmeter_$name)"; fi
    powerup_final[$name]=$(average powerup.txt "$signal" --from "$powerup_final_from" --to "$powerup_stop")
    settle[$name]=$(awk -v column=$((k + 2)) -v final="${powerup_final[$name]}" -v ramp="$ramp" -v name="$name" '
        NR == 1 { next }
        {
            tolerance = (name == "vref") ? 5e-3 : 0.01 * (final < 0 ? -final : final)
            error = $column - final
            if (error > tolerance || error < -tolerance) last = $1
        }
        END { t = last - ramp; print (t > 0) ? t : 0 }' powerup.txt)
done

# settled values
enabled=$($VMEAS edges wave.txt 'v(enable)')
enabled=${enabled%%$'\n'*}
[ -n "$enabled" ] || { echo "error: enable never rises" >&2; exit 1; }
ruler=$(average wave.txt 'i(vruler)' --from "$settled_from" --to "$stop")
declare -A final off
for name in cp vco cmp dcc; do
    final[$name]=$(average wave.txt "i(vmeter_$name)" --from "$settled_from" --to "$stop")
    off[$name]=$(average wave.txt "i(vmeter_$name)" --from 5e-9 --to 19e-9)
done
cmp_squared=$(average wave.txt cmp_squared --from "$settled_from" --to "$stop")
vref=$(average wave.txt 'v(vref)' --from "$settled_from" --to "$stop")
power=$($VMEAS power wave.txt 'i(vsupply)' --vdd "$vdd" --from "$settled_from" --to "$stop" | awk '{ print $3 }')
off_power=$($VMEAS power wave.txt 'i(vsupply)' --vdd "$vdd" --from 5e-9 --to 19e-9 | awk '{ print $3 }')

# start-up: the last reference cycle whose mean current is more than 2% off, scanned from the end
startup=0
for name in cp vco cmp dcc; do
    k=$(awk -v a="$enabled" -v b="$settled_from" -v c="$cycle" 'BEGIN { print int((b - a) / c) - 1 }')
    while [ "$k" -ge 0 ]; do
        from=$(awk -v a="$enabled" -v c="$cycle" -v k="$k" 'BEGIN { print a + k * c }')
        to=$(awk -v a="$enabled" -v c="$cycle" -v k="$k" 'BEGIN { print a + (k + 1) * c }')
        mean=$(average cycles.txt "i(vmeter_$name)" --from "$from" --to "$to")
        if awk -v m="$mean" -v f="${final[$name]}" 'BEGIN { exit !(m < 0.98 * f || m > 1.02 * f) }'; then
            break
        fi
        k=$((k - 1))
    done
    startup=$(awk -v s="$startup" -v c="$cycle" -v k="$k" 'BEGIN { t = (k + 1) * c; print (t > s) ? t : s }')
done

# The ripple is the rms deviation over the settled window, since vmeas has no peak-to-peak reading.
awk -v cp="${final[cp]}" -v vco="${final[vco]}" -v cmp="${final[cmp]}" -v dcc="${final[dcc]}" -v sq="$cmp_squared" \
    -v vref="$vref" -v ruler="$ruler" -v startup="$startup" -v power="$power" -v off_power="$off_power" \
    -v off_cp="${off[cp]}" -v off_vco="${off[vco]}" -v off_cmp="${off[cmp]}" -v off_dcc="${off[dcc]}" 'BEGIN {
    printf "ibias_cp_ua = %.4f\n", 1e6 * cp
    printf "ibias_vco_ua = %.4f\n", 1e6 * vco
    printf "ibias_cmp_ua = %.4f\n", 1e6 * cmp
    printf "ibias_dcc_ua = %.4f\n", 1e6 * dcc
    printf "vref_v = %.5f\n", vref
    printf "icp_times_r_v = %.5f\n", -cp / ruler
    variance = sq - cmp * cmp
    printf "cmp_ripple_pct = %.3f\n", 100 * sqrt(variance > 0 ? variance : 0) / cmp
    printf "enable_startup_ns = %.1f\n", 1e9 * startup
    printf "power_uw = %.1f\n", 1e6 * power
    off = off_cp
    if (off_vco > off) off = off_vco
    if (off_cmp > off) off = off_cmp
    if (off_dcc > off) off = off_dcc
    printf "off_current_na = %.3f\n", 1e9 * off
    printf "off_power_uw = %.1f\n", 1e6 * off_power
}'
awk -v cp="${settle[cp]}" -v vco="${settle[vco]}" -v vref="${settle[vref]}" -v cmp="${settle[cmp]}" -v dcc="${settle[dcc]}" 'BEGIN {
    startup = cp
    if (vco > startup) startup = vco
    if (vref > startup) startup = vref
    printf "startup_ns = %.1f\n", 1e9 * startup
    printf "startup_cp_ns = %.1f\n", 1e9 * cp
    printf "startup_vco_ns = %.1f\n", 1e9 * vco
    printf "startup_vref_ns = %.1f\n", 1e9 * vref
    printf "startup_cmp_ns = %.1f\n", 1e9 * cmp
    printf "startup_dcc_ns = %.1f\n", 1e9 * dcc
}'
# the ngspice runs are this shell's children
times > times.txt
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.1f\n", 60 * u[1] + u[2] + 60 * s[1] + s[2] }' times.txt
