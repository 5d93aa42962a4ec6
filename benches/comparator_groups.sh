#!/usr/bin/env bash
# the comparator's mismatch seeds with mismatch drawn on one group of devices at a time
BENCH=comparator_groups
CELLS="period_comparator"
source "$(dirname "$0")/lib.sh"

GROUPS_RUN=${GROUPS_RUN:-"windows steering source_sink integrator calibration latch"}
base=$SIGNOFF_DIR
corner_header=$(awk '$1 == ".include" { print $2; exit }' "$SIGNOFF_HEADER")

# Each device outside the group keeps its agauss call with the draw multiplied by zero, so the
# group's devices draw the same offsets as in the bench's own run of the same seed.
keep_group() {
    awk -v group="$1" '
        function group_of(name) {
            if (cell == "period_comparator_window") return "windows"
            if (name ~ /^N(swp|swn|runp|runn|m[1-4][np]|clear_first|clear_other)$/) return "windows"
            if (name ~ /^N([sk][xyhl][ab]|xx|yy|xy|yx)$/) return "steering"
            if (name ~ /^N(bias[0-9]*|feed[0-9]+|pdiode[0-9]+|source[0-9]+|sink[0-9]+)$/) return "source_sink"
            if (name ~ /^N(tail[0-9]*|in[xy][0-9]+|ld[xy][0-9]+|boost[xy]|clr[xy]|chop[0-9]+|g[xy][xy]|o[xy][xy][np])$/) return "integrator"
            if (name ~ /^N(cm[tsrpq][0-9]+|sd[0-9]+|hold)$/) return "calibration"
            if (name ~ /^N(set[pm]|ltail|in[pm][0-9]+|x[np][pm][0-9]+|pre[pm]|out[pn]|dum[pn])$/) return "latch"
            return ""
        }
        $1 == ".subckt" { cell = $2 }
        /^N/ {
            which = group_of($1)
            if (which == "") { print "error: " $1 " in " cell " belongs to no group" > "/dev/stderr"; bad = 1 }
            if (which != group) sub(/delvtrand=\{agauss\(0, mm_sigma, 1\)\}/, "delvtrand={0*agauss(0, mm_sigma, 1)}")
            if (which == group) kept++
        }
        { print }
        END { if (bad || kept == 0) exit 1 }' "$SIGNOFF_NETLIST"
}

for group in $GROUPS_RUN; do
    mkdir -p "$base/$group"
    keep_group "$group" > "$base/$group/cells.spice"
    SIGNOFF_HEADER=$corner_header SIGNOFF_NETLIST=$base/$group/cells.spice SIGNOFF_DIR=$base/$group \
        NOMINAL=0 COLD=0 TABLE_ONLY=1 bash "$ROOT/benches/comparator.sh" 2> "$base/$group/bench.err" ||
        { tail -n 20 "$base/$group/bench.err" >&2; exit 1; }
done

# mean and seed-to-seed sigma of the latch input at each ratio, and the decisions it gets wrong
for group in $GROUPS_RUN; do
    awk -v group="$group" '
        $1 == "decision" && $2 == "mismatch" {
            key = $5; n[key]++; sum[key] += $8; squares[key] += $8 * $8
            wrong += ($9 != ($5 < 1))
        }
        END {
            if (n["0.99"] < 2 || n["1.01"] < 2) { print "error: group " group " has too few decisions" > "/dev/stderr"; exit 1 }
            printf "%s", group
            for (i = 1; i <= 2; i++) {
                key = (i == 1) ? "0.99" : "1.01"
                printf " %.2f %.2f", sum[key] / n[key], sqrt((squares[key] - sum[key] * sum[key] / n[key]) / (n[key] - 1))
            }
            printf " %d\n", wrong
        }' "$base/$group/warm.txt"
done | tee "$base/groups.txt"
echo "columns: group, mean and sigma of the latch input in mV at 0.99, the same at 1.01, wrong decisions" >&2
