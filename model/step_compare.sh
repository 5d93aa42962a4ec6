#!/usr/bin/env bash
# usage: step_compare.sh TRANSISTOR_ERRORS FIT FOUT [--start FILE] [--window NS] [--output FILE] [STEP_OPTION VALUE ...]
# TRANSISTOR_ERRORS holds "time_ns error_ps" per reference edge from the first compared edge on. A start
# file is vmeas start's output for the deck, with band_code and pump_code lines where the deck gives
# them; the model then starts from that state. The other options go to the model's step command as
# they stand.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MODEL=${MODEL:-$ROOT/build/bin/vesband_model}
START_LIMIT_PPM=40
transistor=$1
fit=$2
fout=$3
shift 3
window_ns=200
output=$(dirname "$fit")/model_step.txt
start=""
passed=()
while [ $# -gt 0 ]; do
    case $1 in
        --start) start=$2; shift 2 ;;
        --window) window_ns=$2; shift 2 ;;
        --output) output=$2; shift 2 ;;
        *) [ $# -ge 2 ] || { echo "error: $1 needs a value" >&2; exit 1; }; passed+=("$1" "$2"); shift 2 ;;
    esac
done

[ -s "$transistor" ] || { echo "error: no transistor phase errors in $transistor" >&2; exit 1; }
read -r first_ns step_ps < <(awk 'NF == 2 { print; exit }' "$transistor")
[ -n "${step_ps:-}" ] || { echo "error: $transistor has no 'time_ns error_ps' line" >&2; exit 1; }
span_ns=$(awk 'NF == 2 { last = $1 } END { print last }' "$transistor")
duration=$(awk -v a="$first_ns" -v b="$span_ns" 'BEGIN { printf "%.6g", (b - a) * 1e-9 }')

# the deck's measured start, refused where its frequency drifts by more than the limit over the window
if [ -n "$start" ]; then
    [ -s "$start" ] || { echo "error: no start file $start" >&2; exit 1; }
    start_value() {
        awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; found = 1 }
            END { if (!found) exit 1 }' "$start" || { echo "error: no $1 in $start" >&2; exit 1; }
    }
    vctrl=$(start_value start_vctrl_v)
    c1=$(start_value start_c1_v)
    ring=$(start_value start_frequency_hz)
    ring_vctrl=$(start_value start_ring_vctrl_v)
    uncertainty=$(start_value start_uncertainty_ppm)
    band=$(awk '$1 == "band_code" && $2 == "=" { print $3 }' "$start")
    pump=$(awk '$1 == "pump_code" && $2 == "=" { print $3 }' "$start")
    [ -z "$band" ] || passed+=(--band "$band")
    [ -z "$pump" ] || passed+=(--pump-code "$pump")
    echo "start: vctrl $vctrl V, C1 $c1 V, ring $ring Hz at $ring_vctrl V, uncertainty $uncertainty ppm"
    awk -v u="$uncertainty" -v l="$START_LIMIT_PPM" 'BEGIN { exit !(u <= l) }' ||
        { echo "error: the start's uncertainty, $uncertainty ppm, is above $START_LIMIT_PPM ppm" >&2; exit 1; }
    passed+=(--start-vctrl "$vctrl" --start-c1 "$c1" --start-frequency "$ring" --start-ring-vctrl "$ring_vctrl")
fi

"$MODEL" step --fit "$fit" --frequency "$fout" --error "${step_ps}e-12" --duration "$duration" \
    --pump-table "$ROOT/benches/pump_table.txt" ${passed[@]+"${passed[@]}"} > "$output"
grep "^#" "$output" | head -n 1

# pairs by reference edge; the largest difference over the window as a share of the step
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
