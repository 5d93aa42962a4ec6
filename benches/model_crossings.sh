#!/usr/bin/env bash
# The model bench's loop figures at 3 and 6 GHz at the crossings of supply and temperature, with the
# corner's process and passives: the model bench fits each crossing (FIT_ONLY), and the model reads the
# bandwidth and phase margin at the bands that the logic's search picks there, with the comparator's
# offset as fitted and at either edge of its resolution. The figures are the worst over the crossings.
BENCH=model_crossings
CELLS="bias pfd cp loop_filter vco divider period_comparator"
source "$(dirname "$0")/lib.sh"

MODEL=${MODEL:-$ROOT/build/bin/vesband_model}
[ -x "$MODEL" ] || { echo "error: $MODEL is not built (make model)" >&2; exit 1; }

# the worst of each figure over the crossings' figure files, each of which must hold all three
worst_figures() {
    awk -F' = ' '
        BEGIN { files = ARGC - 1 }
        $1 == "bandwidth_min_mhz" || $1 == "bandwidth_max_mhz" || $1 == "phase_margin_min_deg" {
            if ($2 !~ /^[0-9]+(\.[0-9]+)?$/) bad = 1
            v = $2 + 0
            if (($1, FILENAME) in got) bad = 1
            got[$1, FILENAME] = 1
            count[$1]++
            if ($1 == "bandwidth_min_mhz" && (count[$1] == 1 || v < low)) low = v
            if ($1 == "bandwidth_max_mhz" && (count[$1] == 1 || v > high)) high = v
            if ($1 == "phase_margin_min_deg" && (count[$1] == 1 || v < margin)) margin = v
        }
        END {
            if (bad || files == 0) exit 1
            if (count["bandwidth_min_mhz"] != files || count["bandwidth_max_mhz"] != files || count["phase_margin_min_deg"] != files) exit 1
            printf "bandwidth_min_mhz = %.4f\nbandwidth_max_mhz = %.4f\nphase_margin_min_deg = %.3f\n", low, high, margin
        }' "$@"
}

# figures from given files only, for the tests
if [ -n "${CROSSING_FIGURES:-}" ]; then
    # shellcheck disable=SC2086
    worst_figures $CROSSING_FIGURES || { echo "error: a crossing's figures are missing or garbled" >&2; exit 1; }
    exit
fi

# The supplies and temperatures are the slow and fast corners' own, the ends of the specification's
# ranges. The crossing that is this corner's own supply and temperature is the model bench's run.
range() {
    awk -v want="$1" '
        /^\[\[corner\]\]/ { block = 1; next }
        /^\[/ { block = 0 }
        block && $1 == "name" { gsub(/"/, "", $3); name = $3 }
        block && $1 == want && (name == "ss" || name == "ff") { print $3 }' "$ROOT/signoff/vesband.limits.toml" | sort -g -u
}
supplies=$(range vdd)
temperatures=$(range temp)
[ "$(echo "$supplies" | wc -l)" = 2 ] && [ "$(echo "$temperatures" | wc -l)" = 2 ] ||
    { echo "error: no two supplies and two temperatures at the ss and ff corners of signoff/vesband.limits.toml" >&2; exit 1; }

corner_header=$(awk '$1 == ".include" { print $2; exit }' bench_header.spice)
[ -f "$corner_header" ] || { echo "error: no corner header $corner_header" >&2; exit 1; }

# At -40 C and 0.665 V the pump's zero-error charge at code 2 starts near -9.5 fC a cycle after the
# detector's enable and settles only after 7 (tt) to 13 (ss) cycles, where the model bench waits 6, so
# every crossing waits 24 zero-error cycles at the first code and 6 at each other before its gain points.
gain_zeros="24 6"

# At the fast process, 0.665 V and -40 C the model bench's pump deck finds no operating point without a
# solver failure or a singular-matrix warning under any of its set-ups or with gmin raised to 10 pS to
# 1 nS, so that crossing is not run; signoff/pending lists it as model_crossings_ff_cold.
not_run="ff_0.665V_-40C"

started=$(date +%s)
files=""
for vdd in $supplies; do
    for temp in $temperatures; do
        if awk -v a="$vdd" -v b="$SIGNOFF_VDD" -v c="$temp" -v d="$SIGNOFF_TEMP" 'BEGIN { exit !(a == b && c == d) }'; then
            echo "${vdd} V, ${temp} C: the model bench's own run at $SIGNOFF_CORNER" >&2
            continue
        fi
        name=${SIGNOFF_CORNER}_${vdd}V_${temp}C
        if [ "$name" = "$not_run" ]; then
            echo "$name: not run, no operating point for the model bench's pump deck (signoff/pending)" >&2
            continue
        fi
        mkdir -p "$name"
        sed -E "s/^\.temp .*/.temp $temp/; s/^\.param vdd=.*/.param vdd=$vdd/" "$corner_header" > "$name/corner.spice"
        [ "$(grep -cE "^\.temp $temp\$|^\.param vdd=$vdd\$" "$name/corner.spice")" = 2 ] ||
            { echo "error: no .temp or vdd line to set in $corner_header" >&2; exit 1; }
        CROSSING=$name SIGNOFF_DIR=$PWD/$name SIGNOFF_HEADER=$PWD/$name/corner.spice SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
            FIT_ONLY=1 GAIN_ZEROS=$gain_zeros bash "$ROOT/benches/model.sh" > "$name/fit_run.txt" ||
            { echo "error: the model bench's fit failed at $name, see $SIGNOFF_DIR/$name" >&2; exit 1; }
        "$MODEL" bench --fit "$name/fit.txt" --pump-table "$ROOT/benches/pump_table.txt" > "$name/figures.txt" 2> "$name/bench.log" ||
            { cat "$name/bench.log" >&2; echo "error: the model failed at $name" >&2; exit 1; }
        grep "GHz, comparator offset" "$name/bench.log" | sed "s/^/$name: /" >&2
        files+=" $name/figures.txt"
    done
done

# shellcheck disable=SC2086
worst_figures $files || { echo "error: a crossing's figures are missing or garbled" >&2; exit 1; }
echo "cpu_s = $(( $(date +%s) - started ))"
