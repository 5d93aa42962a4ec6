#!/usr/bin/env bash
BENCH=divider
CELLS="divider"
source "$(dirname "$0")/lib.sh"

FCK=6e9
SWEEP_GHZ="12 12.8 14 16 18 20 22 24 26 28"
SWEEP_RATIOS="23 24 12"
vdd=$SIGNOFF_VDD

# restart released 1.3 clock periods in with the given preset, to about two clock periods after the third
# output edge
# The sweep only counts, so its clock is a B source, which sets no breakpoints at the clock's corners and
# takes about a fifth fewer steps. The 6 GHz runs read the output delay and power and keep the pulse.
run_ratio() {
    local freq=$1 ratio=$2 name=$3 preset=$4 clock=$5
    local period high release stop step
    period=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 1 / f }')
    high=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 0.5 / f - 10e-12 }')
    release=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 1.3 / f }')
    stop=$(awk -v f="$freq" -v n="$ratio" -v p="$preset" 'BEGIN { printf "%.6g", (10.3 + 2 * p + 2 * n) / f }')
    step=$(awk -v f="$freq" 'BEGIN { s = 1 / (50 * f); if (s > 2e-12) s = 2e-12; printf "%.4g", s }')
    cat > "$name.sp" <<DECK
divider at $freq Hz, ratio $ratio
$(deck_head)
.option method=trap

vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* oscillator buffer
$(if [ "$clock" = pulse ]; then
    echo "vck ck_source 0 pulse(0 {vdd} 0 10p 10p $high $period)"
else
    phase="(time - floor(time / $period) * $period)"
    echo "bck ck_source 0 v = {vdd} * max(0, min(1, min($phase / 10p, (20p + $high - $phase) / 10p)))"
fi)
xck ck_source ck vdrv bench_driver

* restart from the logic, released between clock edges
vrestart restart_source 0 pwl(0 {vdd} $release {vdd} $(awk -v r="$release" 'BEGIN { print r + 15e-12 }') 0)
xrs1 restart_source restart_mid vdd bench_inv fins=1
xrs2 restart_mid restart vdd bench_inv fins=1

$(for bit in 4 3 2 1 0; do echo "Rn$bit n$bit $(( (ratio >> bit) & 1 ? 1 : 0 ))level 1k"; done)
$(for bit in 2 1 0; do echo "Rpreset$bit preset$bit $(( (preset >> bit) & 1 ? 1 : 0 ))level 1k"; done)

xdut ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdiv 0 divider

* phase detector and comparator clocks on div, an inverter on divb
xload1 div load1 vdd bench_inv fins=2
xload2 div load2 vdd bench_inv fins=2
xload3 divb load3 vdd bench_inv fins=1
* Each load output carries 2 fF for the gates behind it. A bare output switched far faster than the
* step and stopped trap with a timestep too small at the fast corner.
Cload1 load1 0 2f
Cload2 load2 0 2f
Cload3 load3 0 2f

* The operating point is skipped because the dynamic nodes make it unsolvable at the fast corner.
* Restart sets the state instead.
.tran $step $stop 0 $step uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ck) v(div) v(divb) v(restart) i(vdiv)
.endc
.end
DECK
    spice "$name.sp"
    "$VMEAS" until "$name.txt" "$stop"
}

# wrong periods in one run, where two periods of the ratio are expected
count_errors() {
    local name=$1 ratio=$2 release
    release=$("$VMEAS" edges "$name.txt" 'v(restart)' --falling | head -n 1)
    "$VMEAS" count "$name.txt" 'v(ck)' 'v(div)' --from "$release" |
        awk -v n="$ratio" '{ seen++; if ($1 != n) bad++ } END { if (seen < 2) bad += 2 - seen; print bad + 0 }'
}

# clock edges from the release to the first output edge, and the output's delay after the last of them
first_edge() {
    local name=$1 release first edges
    release=$("$VMEAS" edges "$name.txt" 'v(restart)' --falling | head -n 1)
    first=$("$VMEAS" edges "$name.txt" 'v(div)' --from "$release" | head -n 1)
    [ -n "$release" ] && [ -n "$first" ] || return 1
    edges=$("$VMEAS" edges "$name.txt" 'v(ck)' --from "$release" --to "$first")
    [ -n "$edges" ] || return 1
    echo "$(echo "$edges" | grep -c .) $(awk -v f="$first" -v l="$(echo "$edges" | tail -n 1)" 'BEGIN { printf "%.6g", f - l }')"
}

# the logic's restart preset for a ratio during trials
trial_preset() {
    awk -v n="$1" '!/^#/ && $1 == n { print $2; found = 1 } END { if (!found) exit 1 }' "$ROOT/benches/preset_table.txt" ||
        { echo "error: no preset for ratio $1 in benches/preset_table.txt" >&2; exit 1; }
}

# The loop closes from preset 0 at every ratio and each trial restarts from its ratio's preset, which
# must put the first output edge 2 clock cycles later for each step of the preset. Every ratio runs from
# its trial preset, and 24 from preset 0 as well, for the other end of the range.
for ratio in $(seq 12 24); do trial_preset "$ratio" > /dev/null; done
errors=0
ratios=0
: > first_edge.txt
runs="$(for ratio in $(seq 12 24); do echo "$ratio $(trial_preset "$ratio") ratio$ratio"; done)
24 0 park24"
while read -r ratio preset name; do
    run_ratio "$FCK" "$ratio" "$name" "$preset" pulse
    bad=$(count_errors "$name" "$ratio")
    [ "$bad" -eq 0 ] || echo "ratio $ratio, preset $preset: $bad wrong periods" >&2
    errors=$((errors + bad))
    [ "$name" = park24 ] || ratios=$((ratios + 1))
    edge=$(first_edge "$name") || { echo "error: no output edge after the release in $name.txt" >&2; exit 1; }
    echo "$ratio $preset $edge" >> first_edge.txt
done <<< "$runs"

# the first edge from preset 0, and each preset against it
read -r latency_low latency_high < <(awk '$2 == 0 { if (!n++ || $3 < low) low = $3; if ($3 > high) high = $3 }
    END { if (!n) exit 1; print low, high }' first_edge.txt) ||
    { echo "error: no run from preset 0" >&2; exit 1; }
preset_errors=$(awk -v base="$latency_high" '$3 != base + 2 * $2 { bad++; print "ratio " $1 ", preset " $2 ": first edge after " $3 " clock edges" > "/dev/stderr" }
    END { print bad + 0 }' first_edge.txt)

# power over two whole output periods at the largest ratio
release=$("$VMEAS" edges ratio24.txt 'v(restart)' --falling | head -n 1)
edges=$("$VMEAS" edges ratio24.txt 'v(div)' --from "$release")
from=$(echo "$edges" | sed -n 1p)
to=$(echo "$edges" | sed -n 3p)
[ -n "$to" ] || { echo "error: fewer than three div edges at ratio 24" >&2; exit 1; }
power=$("$VMEAS" power ratio24.txt 'i(vdiv)' --vdd "$vdd" --from "$from" --to "$to" | awk '{ print $3 * 1e6 }')

# highest clock at which the end ratios and an odd one still count and start where their presets put
# them, upwards through the points
# 12 and 24 leave the first cell's swallow idle, so 23 is counted as well. It runs first because it is
# the first to miscount at the corners that find a miscount.
max_ghz=0
miscount=0
for ghz in $SWEEP_GHZ; do
    bad=0
    for ratio in $SWEEP_RATIOS; do
        name=speed${ghz}_$ratio
        preset=$(trial_preset "$ratio")
        run_ratio "${ghz}e9" "$ratio" "$name" "$preset" breakpoint_free
        bad=$((bad + $(count_errors "$name" "$ratio")))
        edge=$(first_edge "$name") || edge=0
        [ "${edge%% *}" -eq $((latency_high + 2 * preset)) ] || bad=$((bad + 1))
        [ "$bad" -eq 0 ] || break
    done
    if [ "$bad" -ne 0 ]; then
        echo "first miscount at $ghz GHz" >&2
        miscount=1
        break
    fi
    max_ghz=$ghz
done
[ "$miscount" -eq 1 ] || echo "every sweep point counted right, so max_ghz is a lower bound" >&2

echo "count_errors = $errors"
echo "ratios = $ratios"
echo "max_ghz = $max_ghz"
echo "restart_latency_ck = $latency_high"
echo "restart_latency_spread_ck = $((latency_high - latency_low))"
echo "preset_errors = $preset_errors"
awk '{ count[$2] = $3 } END { for (p in count) printf "first_edge_p%d_ck = %d\n", p, count[p] }' first_edge.txt | sort
awk '{ sum += $4; n++ } END { printf "output_delay_ps = %.1f\n", sum / n * 1e12 }' first_edge.txt
echo "power_uw = $power"
times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
