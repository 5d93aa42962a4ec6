#!/usr/bin/env bash
# each block's shortest bench at the crossings that the supply, temperature and passive ranges allow
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
JOBS=${JOBS:-4}
OUT=${OUT:-$ROOT/build/crossings}
BENCHES=${BENCHES:-"cp bias pfd divider dcc_tt comparator bands"}

# name, process corner, supply, temperature, res and cap scales
CROSSINGS=${CROSSINGS:-"ss_cold:ss:0.665:-40:1.2:1.2
ff_hot:ff:0.665:125:0.8:0.8
ss_passives_low:ss:0.665:125:0.8:0.8
ff_passives_high:ff:0.735:-40:1.2:1.2"}

rm -rf "$OUT"
mkdir -p "$OUT"
for crossing in $CROSSINGS; do
    for bench in $BENCHES; do
        echo "$crossing $bench"
    done
done > "$OUT/jobs.txt"

run_one() {
    local crossing=$1 bench=$2 name corner vdd temp res cap
    IFS=: read -r name corner vdd temp res cap <<< "$crossing"
    if CROSSING=$name CORNER=$corner CROSS_VDD=$vdd CROSS_TEMP=$temp CROSS_RES_SCALE=$res CROSS_CAP_SCALE=$cap \
        RUNS=$OUT/runs bash "$ROOT/benches/$bench.sh" > "$OUT/${name}_$bench.out" 2> "$OUT/${name}_$bench.err"; then
        echo "$name $bench ran"
    else
        echo "$name $bench FAILED, see $OUT/${name}_$bench.err"
    fi
}
export -f run_one
export ROOT OUT

xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"' < "$OUT/jobs.txt" | sort > "$OUT/status.txt"
cat "$OUT/status.txt"

# every figure each bench printed, a line per crossing and bench
for crossing in $CROSSINGS; do
    name=${crossing%%:*}
    for bench in $BENCHES; do
        figures=$(awk -F' = ' 'NF == 2 && $1 !~ / / { printf "%s=%s ", $1, $2 }' "$OUT/${name}_$bench.out" 2> /dev/null)
        echo "$name $bench: ${figures:-no figures}"
    done
done | tee "$OUT/figures.txt"
! grep -q FAILED "$OUT/status.txt"
