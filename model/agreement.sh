#!/usr/bin/env bash
# usage: agreement.sh SETTLE_COMPARISON LOCK_COMPARISON
# Each file is step_compare.sh's output. Prints each comparison's figure on its own line and
# model_error_pct, the larger of the two.
set -euo pipefail

[ $# -eq 2 ] || { echo "usage: agreement.sh SETTLE_COMPARISON LOCK_COMPARISON" >&2; exit 1; }
figure() {
    [ -s "$1" ] || { echo "error: no comparison in $1" >&2; exit 1; }
    awk '$1 == "model_error_pct" && $2 == "=" && NF == 3 && $3 ~ /^[0-9]+(\.[0-9]+)?$/ { v = $3; n++ }
        END { if (n != 1) exit 1; print v }' "$1" ||
        { echo "error: $1 has no single model_error_pct line" >&2; exit 1; }
}
settle=$(figure "$1")
lock=$(figure "$2")
echo "model_error_settle_pct = $settle"
echo "model_error_lock_pct = $lock"
awk -v a="$settle" -v b="$lock" 'BEGIN { printf "model_error_pct = %.2f\n", (a > b) ? a : b }'
