#!/usr/bin/env bash
# the crossings bench's worst figures from hand-written figure files
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

figures() {
    CROSSING_FIGURES="$*" RUNS=$work/runs bash "$root/benches/model_crossings.sh" 2> "$work/stderr"
}

expect() {
    local name=$1 want=$2 got
    shift 2
    got=$(figures "$@" | tr '\n' ' ')
    if [ "$got" = "$want" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: got '$got', want '$want'"
    fi
}

refuse() {
    local name=$1
    shift
    if figures "$@" > /dev/null; then
        failed=$((failed + 1))
        echo "FAIL $name: accepted"
    else
        passed=$((passed + 1))
    fi
}

hot=$cases/crossing_figures_hot.txt
cold=$cases/crossing_figures_cold.txt
# the least bandwidth and margin come from different files than the greatest bandwidth
want="bandwidth_min_mhz = 4.1357 bandwidth_max_mhz = 9.6026 phase_margin_min_deg = 63.598 "
expect "worst of two crossings" "$want" "$hot" "$cold"
expect "the same in the other order" "$want" "$cold" "$hot"
expect "one crossing alone" "bandwidth_min_mhz = 5.6269 bandwidth_max_mhz = 9.6026 phase_margin_min_deg = 63.598 " "$hot"

refuse "no figure file" "$work/missing.txt"
refuse "a missing file beside a good one" "$hot" "$work/missing.txt"
: > "$work/empty.txt"
refuse "an empty file beside a good one" "$hot" "$work/empty.txt"
grep -v phase_margin "$cold" > "$work/no_margin.txt"
refuse "a file without its phase margin" "$hot" "$work/no_margin.txt"
sed 's/= 8.2403/= 8.24x03/' "$cold" > "$work/garbled.txt"
refuse "a garbled bandwidth" "$hot" "$work/garbled.txt"
sed 's/= 4.1357/= nan/' "$cold" > "$work/nan.txt"
refuse "a bandwidth of nan" "$hot" "$work/nan.txt"
cat "$cold" "$cold" > "$work/twice.txt"
refuse "a file holding its figures twice" "$hot" "$work/twice.txt"

echo "model crossings figures: $passed passed, $failed failed"
[ "$failed" = 0 ]
