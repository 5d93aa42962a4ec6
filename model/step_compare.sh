#!/usr/bin/env bash
# usage: step_compare.sh TRANSISTOR_ERRORS FIT FOUT [STEP_OPTION VALUE ...]
# TRANSISTOR_ERRORS holds "time_ns error_ps" per reference edge from the first compared edge on; the
# options go to the model's step command as they stand.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MODEL=${MODEL:-$ROOT/build/bin/vesband_model}
transistor=$1
fit=$2
fout=$3
shift 3
window_ns=200
output=$(dirname "$fit")/model_step.txt

[ -s "$transistor" ] || { echo "error: no transistor phase errors in $transistor" >&2; exit 1; }
read -r first_ns step_ps < <(awk 'NF == 2 { print; exit }' "$transistor")
[ -n "${step_ps:-}" ] || { echo "error: $transistor has no 'time_ns error_ps' line" >&2; exit 1; }
span_ns=$(awk 'NF == 2 { last = $1 } END { print last }' "$transistor")
duration=$(awk -v a="$first_ns" -v b="$span_ns" 'BEGIN { printf "%.6g", (b - a) * 1e-9 }')

"$MODEL" step --fit "$fit" --frequency "$fout" --error "${step_ps}e-12" --duration "$duration" \
    --pump-table "$ROOT/benches/pump_table.txt" "$@" > "$output"
grep "^#" "$output" | head -n 1

# pairs by reference edge; the difference over the first 200 ns as a share of the step
awk -v first="$first_ns" -v window="$window_ns" -v step="$step_ps" '
    FNR == NR { if (NF == 2) { edge = int(($1 - first) / 4 + 0.5); measured[edge] = $2 } next }
    /^#/ { next }
    {
        edge = int($1 / 4 + 0.5)
        if (!(edge in measured)) next
        difference = $2 - measured[edge]
        printf "%8.2f %9.3f %9.3f %9.3f\n", $1, measured[edge], $2, difference
        if ($1 <= window) { if (difference < 0) difference = -difference; if (difference > worst) worst = difference; seen++ }
    }
    BEGIN { print "# time_ns transistor_ps model_ps difference_ps" }
    END {
        if (seen < 10) { print "error: fewer than ten common edges" > "/dev/stderr"; exit 1 }
        printf "model_error_pct = %.2f\n", 100 * worst / (step < 0 ? -step : step)
    }' "$transistor" "$output"
