#!/usr/bin/env bash
# the control logic's self-checking bench around the model, and its reset test in Icarus
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/runs/logic}
mkdir -p "$RUN"
started=$(date +%s)

for target in logic-bench logic-reset; do
    if ! make -s -C "$ROOT" "$target" > "$RUN/$target.log" 2>&1; then
        echo "error: make $target failed, see $RUN/$target.log" >&2
        tail -n 20 "$RUN/$target.log" >&2
        exit 1
    fi
done

# each case's line, then the counts
grep -E '^[a-z0-9_]+ +(pass|FAIL)' "$RUN/logic-bench.log" >&2 || true
for figure in failures cases; do
    grep -E "^$figure = [0-9]+$" "$RUN/logic-bench.log" ||
        { echo "error: the logic bench printed no $figure" >&2; exit 1; }
done
grep -E '^reset_unknown_bits = [0-9]+$' "$RUN/logic-reset.log" ||
    { echo "error: the reset test printed no reset_unknown_bits" >&2; exit 1; }
echo "cpu_s = $(( $(date +%s) - started ))"
