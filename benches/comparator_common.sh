# shared by the period comparator's benches

# reference edge k rises at first_edge + k * period, and the logic switches one step after it
period=4e-9
first_edge=1e-9
step=0.1e-9
edge=15e-12

# the band search's smallest and largest leads, the ends of the preset table's ranges rounded outward
lead_small=50
lead_large=85

# maximum step and charge tolerance, the first that runs to the end
# With chgtol at 1e-16 one deck in about twenty still stopped at a clock edge, and a different step
# sequence passed the same edge. Each deck therefore runs with the attempts in order until one reaches its
# end. The 50 ps attempt matched a 2 ps run within 0.1 mV of the latch input (seed 1203 at tt). The
# 100 ps one before it takes a sixth fewer steps and left every deck's latch inputs within 0.035 mV of
# the 50 ps runs at tt and ss, cold included; the others are finer. A first attempt at 1e-16 takes a quarter fewer steps but stopped in one deck in four at tt
# and in every nominal deck at ff, which costs more than it saves.
# At ff 10 of the 25 decks stopped at 100 ps and ran again at 50 ps, so that corner starts at 50 ps.
attempts=$comparator_attempts
[ "$SIGNOFF_CORNER" != ff ] || attempts=${attempts#100p:1e-17 }
sigma=0.015
seeds=${SEEDS:-"1201 1202 1203 1204 1205 1206 1207 1208 1209 1210 1211 1212 1213 1214 1215 1216 1217 1218 1219 1220"}
COMPARATOR_JOBS=${COMPARATOR_JOBS:-1}

# power-up ramp of the supply, which a bench can set before its decks are written
supply_ramp=0.5n

# reset, run 1, swap, run 2 and strobe per comparison, the divider running between runs and restarted
# to its lead for each run, then the sources and each comparison's sample windows
# The decision settles within 0.1 ns of the strobe, so it is read from 0.5 ns after it and the run
# ends 1 ns after the last strobe. The power-up reset keeps its two cycles: with one, seed 1203 read
# 16.9 mV at 0.99 in place of 23.6 mV at tt.
# A fifth field holds the divider low and the comparator in reset for that many more cycles from
# power-up, as the logic does through its bias start, and the divider then runs on from one release
# through both runs, as in a trial.
timeline() {
    awk -v t0=$first_edge -v p=$period -v s=$step -v e=$edge -v out="$1" '
        function at(k) { return t0 + k * p + s }
        function level(name, t, v) { wave[name] = wave[name] sprintf(" %.5e %s %.5e %s", t, last[name], t + e, v); last[name] = v }
        function pulse(t) { wave["div"] = wave["div"] sprintf(" %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", t - e / 2, t + e / 2, t + d / 2 - e / 2, t + d / 2 + e / 2) }
        function restart(start, stop, lead,   t, first) {
            first = at(start + 1) - s - lead
            for (t = first - d * int((first - free) / d); t < at(start) - 0.5e-9; t += d) pulse(t)
            for (t = first; t < at(stop) - d / 2; t += d) { pulse(t); free = t + d }
        }
        BEGIN { last["reset"] = "{vdd}"; last["run"] = 0; last["swap"] = 0; last["strobe"] = 0; free = t0 }
        NF == 4 || NF == 5 {
            d = p * $1; lead = $2 / 360 * 2 * d; held = (NF == 5)
            if (held && (n > 0 || $3 != 0)) { print "error: a held divider starts a deck and runs on through both runs: " $0 > "/dev/stderr"; exit 1 }
            if (n > 0) { level("strobe", at(k), 0); level("swap", at(k), 0); level("reset", at(k), "{vdd}") }
            k += (n == 0) ? 2 + held * $5 : 1
            level("reset", at(k), 0); level("run", at(k), "{vdd}")
            if (held) {
                # released a cycle before the run, so its first edge falls in the reset and its second
                # leads the first reference edge of the run
                if (at(k + 1) - s - lead - d < at(k - 1)) { print "error: the divider would rise before its release: " $0 > "/dev/stderr"; exit 1 }
                for (t = at(k + 1) - s - lead - d; t < at(k + 2 * $4 + 1) - d / 2; t += d) pulse(t)
            } else restart(k, k + $4, lead)
            k += $4
            level("run", at(k), 0); level("swap", at(k), "{vdd}")
            k += 1
            level("run", at(k), "{vdd}")
            if (!held) restart(k, k + $4, lead + $3 * d)
            k += $4
            level("run", at(k), 0); level("strobe", at(k), "{vdd}")
            printf "%s %s %s %s %.5e %.5e %.5e %.5e\n", $1, $2, $3, $4, at(k) - 0.3e-9, at(k) - 0.05e-9, at(k) + 0.5e-9, at(k) + 0.95e-9 > out
            strobed = at(k)
            k += 1; n += 1
        }
        END {
            printf "Vref ref_source 0 pulse(0 {vdd} %.5e %g %g %.5e %g)\n", t0 - e / 2, e, e, p / 2 - e, p
            printf "Vdiv div_source 0 pwl(0 0%s)\n", wave["div"]
            printf "Vreset reset_source 0 pwl(0 {vdd}%s)\n", wave["reset"]
            printf "Vrun run_source 0 pwl(0 0%s)\n", wave["run"]
            printf "Vswap swap_source 0 pwl(0 0%s)\n", wave["swap"]
            printf "Vstrobe strobe_source 0 pwl(0 0%s)\n", wave["strobe"]
            printf "STOP %.5e\n", strobed + 1e-9
        }'
}

inputs_pair() {
    local side n
    for side in p m; do
        for n in $(seq 1 32); do printf " @n.xcomparator.nin%s%d[delvtrand]" $side "$n"; done
    done
}

write_deck() {
    local deck=$1 seed=$2 mm=$3 plan=$4 header=$5 sources stop
    sources=$(tr ',' '\n' <<< "$plan" | timeline "${deck%.sp}.times")
    stop=$(awk '$1 == "STOP" { print $2 }' <<< "$sources")
    cat > "$deck" <<DECK
* period comparator, seed $seed
* ngspice keeps the first seed option of a deck, so this one comes before the corner header's
.option seed=$seed
$(SIGNOFF_HEADER=$header deck_head)
.param mm_sigma=$mm

* chgtol sits below the charge of one wire load at the supply. At the default of 1e-14 C the step
* control ignores the comparator's femtofarad nodes and steps across their edges, and the kit's devices
* then stop the run with "timestep too small" at a later clock or strobe edge.
.option method=trap chgtol=CHGTOL
Vsupply vdd 0 pwl(0 0 $supply_ramp {vdd})
Vground vss 0 0

* clocks and control bits from the logic, the clocks into their drivers through 100 Ohm because an
* ideal source on the driver's gates stopped a 2 ps run at one of its edges
$(grep -v '^STOP' <<< "$sources")
Rref_source ref_source ref_in 100
Rdiv_source div_source div_in 100
xref ref_in ref vdrv bench_driver
xdiv div_in div vdrv bench_driver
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

.tran 1p $stop 0 MAXSTEP uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ${deck%.sp}.txt v(faster) v(xcomparator.latchp) v(xcomparator.latchm) v(vdd)
print$(inputs_pair)
.endc
.end
DECK
}


# the number from a vmeas line "name = value"
measure() {
    local value
    value=$("$VMEAS" "$@" | awk '{ print $NF }')
    [ -n "$value" ] || { echo "error: vmeas $* gave no value" >&2; exit 1; }
    echo "$value"
}

# one deck: a decision line per comparison, and the input pair's drawn offsets
run_deck() {
    local kind=$1 name=$2 seed=$3 mm=$4 plan=$5 header=$6 deck=$2.sp wave=$2.txt
    local ratio lead shift cycles from to read_from read_to stop plus minus faster vdd count
    write_deck "$deck" "$seed" "$mm" "$plan" "$header"
    run_attempts "$deck" "$attempts"
    stop=$(grep -m 1 '^\.tran' "$deck" | awk '{ print $3 }')
    "$VMEAS" until "$wave" "$stop" > /dev/null
    while read -r ratio lead shift cycles from to read_from read_to; do
        plus=$(measure average "$wave" 'v(xcomparator.latchp)' --from "$from" --to "$to")
        minus=$(measure average "$wave" 'v(xcomparator.latchm)' --from "$from" --to "$to")
        faster=$(measure average "$wave" 'v(faster)' --from "$read_from" --to "$read_to")
        vdd=$(measure average "$wave" 'v(vdd)' --from "$read_from" --to "$read_to")
        awk -v k="$kind" -v n="$name" -v s="$seed" -v r="$ratio" -v a="$lead" -v h="$shift" -v p="$plus" -v m="$minus" -v f="$faster" -v v="$vdd" \
            'BEGIN { printf "decision %s %s %s %s %s %s %.4f %d\n", k, n, s, r, a, h, (p - m) * 1e3, (f > v / 2) }'
    done < "$name.times"
    count=$(grep -c '^@n\.xcomparator\.nin[pm][0-9]*\[delvtrand\] = ' "$name.log" || true)
    [ "$count" = 64 ] || { echo "error: $name.log gives $count of the 64 input-pair offsets" >&2; exit 1; }
    awk -v k="$kind" -v s="$seed" '/^@n\.xcomparator\.nin[pm][0-9]*\[delvtrand\] = / { printf "draw %s %s %s\n", k, s, $3 }' "$name.log"
}

# the corner's header at 0.665 V and -40 C, as cold_header.spice in the run folder
cold_header() {
    local corner_header
    corner_header=$(awk '$1 == ".include" { print $2; exit }' "$SIGNOFF_HEADER")
    sed -E 's/^\.temp .*/.temp -40/; s/^\.param vdd=.*/.param vdd=0.665/' "$corner_header" > cold_corner.spice
    [ "$(grep -cE '^\.temp -40$|^\.param vdd=0\.665$' cold_corner.spice)" = 2 ] || { echo "error: no .temp or vdd line to set in $corner_header" >&2; exit 1; }
    sed "s|^\.include .*|.include $SIGNOFF_DIR/cold_corner.spice|" "$SIGNOFF_HEADER" > cold_header.spice
}

# the decks of a list, COMPARATOR_JOBS at a time, each deck's lines kept in its own file until all have
# run and then added to its set's file
run_decks() {
    local pids=() set kind name seed mm header plan rest pid failures=0
    while read -r set kind name seed mm header plan; do
        while [ "$(jobs -rp | wc -l)" -ge "$COMPARATOR_JOBS" ]; do wait -n || true; done
        (run_deck "$kind" "$name" "$seed" "$mm" "$plan" "$header" > "$name.rows" 2> "$name.err") &
        pids+=("$!")
    done < "$1"
    for pid in "${pids[@]}"; do wait "$pid" || failures=$((failures + 1)); done
    while read -r set kind name rest; do
        cat "$name.err" >&2
        [ -s "$name.rows" ] || failures=$((failures + 1))
        cat "$name.rows" >> "$set.txt"
    done < "$1"
    [ "$failures" = 0 ] || { echo "error: $failures of the comparator's decks failed" >&2; exit 1; }
}

# figures from the decision and draw lines, failing on a missing or garbled line; prefix names the set,
# and NO_BIAS=1 leaves out the bias, for sets without decisions at a period ratio of 1.00
figures() {
    local prefix=$1
    shift
    awk -v sigma="$sigma" -v period="$period" -v prefix="$prefix" -v no_bias="${NO_BIAS:-0}" '
        function fail(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        function number(x) { return x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }
        function spread(key,   mean) {
            if (count[key] < 2) fail("fewer than two mismatch seeds at a ratio of " key)
            mean = sum[key] / count[key]
            deviation[key] = sqrt((squares[key] - sum[key] * sum[key] / count[key]) / (count[key] - 1))
            if (deviation[key] == 0) fail("no spread of the latch input at a ratio of " key)
            return mean
        }
        $1 == "decision" {
            if (NF != 9 || !number($5) || !number($6) || !number($7) || !number($8) || $9 !~ /^[01]$/) fail("garbled line: " $0)
            ratio = $5 + 0; latch = $8 + 0
            if ($2 == "mismatch") { decisions[$4]++; seen[$4] = 1 }
            if (ratio == 1) {
                if ($2 == "mismatch") fail("mismatch decision at a ratio of 1.00: " $0)
                if ($2 == "nominal" && $7 == 0) even[$6] = latch
                next
            }
            right = (ratio < 1) ? 1 : 0
            toward = right ? latch : -latch
            if (!have_margin || toward < margin) { margin = toward; have_margin = 1 }
            if ($2 == "mismatch") {
                wrong += ($9 != right)
                key = sprintf("%.2f", ratio)
                if (key != "0.99" && key != "1.01") fail("mismatch decision at a ratio other than 0.99 and 1.01: " $0)
                count[key]++; sum[key] += latch; squares[key] += latch * latch
            } else if ($2 == "nominal") {
                nominal_wrong += ($9 != right)
                if ($7 == 0 && ratio == 0.99) below[$6] = latch
                if ($7 == 0 && ratio == 1.01) above[$6] = latch
            } else fail("unknown kind: " $0)
            next
        }
        $1 == "draw" {
            if (NF != 4 || !number($4)) fail("garbled line: " $0)
            if ($2 == "nominal") { if ($4 != 0) fail("nominal deck with a drawn offset: " $0); next }
            if ($2 != "mismatch") fail("unknown kind: " $0)
            draws++; total += $4; squares_drawn += $4 * $4
            drawn_by[$3] = drawn_by[$3] " " $4
            next
        }
        { fail("garbled line: " $0) }
        END {
            if (failed) exit 1
            for (s in seen) { seeds++; if (decisions[s] != 2) fail("seed " s " has " decisions[s] " decisions, not 2") }
            if (seeds == 0 || draws < 2) fail("no mismatch seeds")
            for (s in drawn_by) { if (drawn_by[s] in owner) fail("seeds " owner[drawn_by[s]] " and " s " draw the same offsets"); owner[drawn_by[s]] = s }
            drawn = sqrt((squares_drawn - total * total / draws) / (draws - 1))
            if (drawn < 0.9 * sigma || drawn > 1.1 * sigma) fail(sprintf("the input pair draws a sigma of %.2f mV, not %.1f", drawn * 1e3, sigma * 1e3))
            printf "drawn sigma over %d input-pair instances: %.2f mV\n", draws, drawn * 1e3 > "/dev/stderr"
            for (lead in even) {
                if (!(lead in below) || !(lead in above)) fail("no 0.99 and 1.01 cases at a lead of " lead)
                # latch input per ps of divider period, from the 1% cases either side
                slope = (below[lead] - above[lead]) / (0.02 * period * 1e12)
                if (slope <= 0) fail("the latch input does not fall as the divider period grows at a lead of " lead)
                bias = even[lead] / slope
                printf "bias at a lead of %s degrees: %.2f ps (latch input %.3f mV at 1.00, %.4f mV/ps)\n", lead, bias, even[lead], slope > "/dev/stderr"
                if (bias < 0) bias = -bias
                if (bias > worst) worst = bias
                biases++
            }
            if (biases == 0 && !no_bias) fail("no decision at a period ratio of 1.00")

            # the mean toward the right sign over the seed-to-seed sigma, the smaller of the two ratios
            below_mean = spread("0.99"); above_mean = spread("1.01")
            margin_sigma = below_mean / deviation["0.99"]
            if (-above_mean / deviation["1.01"] < margin_sigma) margin_sigma = -above_mean / deviation["1.01"]

            printf "%swrong_signs = %d\n", prefix, wrong
            printf "%ssigma_vth_mv = %g\n", prefix, sigma * 1e3
            printf "%sseeds = %d\n", prefix, seeds
            printf "%snominal_wrong = %d\n", prefix, nominal_wrong
            if (!no_bias) printf "%sbias_ps = %.2f\n", prefix, worst
            printf "%slatch_input_mv = %.3f\n", prefix, margin
            printf "%slatch_mean_099_mv = %.3f\n", prefix, below_mean
            printf "%slatch_sigma_099_mv = %.3f\n", prefix, deviation["0.99"]
            printf "%slatch_mean_101_mv = %.3f\n", prefix, above_mean
            printf "%slatch_sigma_101_mv = %.3f\n", prefix, deviation["1.01"]
            printf "%smargin_sigma = %.2f\n", prefix, margin_sigma
        }' "$@"
}
