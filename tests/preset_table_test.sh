set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/preset
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}
table() { awk -f "$root/tools/preset_table.awk" "$@"; }
row() { awk -v n="$1" '!/^#/ && $1 == n { print $2, $3, $4 }' "$2"; }

# 7 edges and 30 ps: at N = 24 preset 4 gives m = 0.13 ns x 6 GHz + 15 - 0.5 = 15.28 cycles, 65.4 +- 3.75 degrees
table "$cases/first_edge.txt" > "$work/table.txt"; status=$?
check "a typical run gives a table" '[ $status -eq 0 ] && [ "$(grep -vc "^#" "$work/table.txt")" -eq 13 ]'
check "ratio 24 takes preset 4 at 61.6 to 69.1 degrees" '[ "$(row 24 "$work/table.txt")" = "4 61.6 69.1" ]'
check "ratio 12 takes preset 0 at 69.2 to 84.2 degrees" '[ "$(row 12 "$work/table.txt")" = "0 69.2 84.2" ]'
check "ratio 13 takes preset 1" '[ "$(row 13 "$work/table.txt" | cut -d" " -f1)" = 1 ]'
check "no ratio below 16 takes a preset above 3" '[ -z "$(awk "!/^#/ && \$1 < 16 && \$2 > 3" "$work/table.txt")" ]'

# 100 ps more output delay is 0.3 cycles at 3 GHz, which lowers ratio 12's lead by 4.5 degrees
sed 's/30e-12/130e-12/' "$cases/first_edge.txt" > "$work/slow.txt"
table "$work/slow.txt" > "$work/slow_table.txt"
check "a longer delay lowers the lead" '[ "$(row 12 "$work/slow_table.txt")" = "0 64.7 79.7" ]'

check "a missing run fails" '! table "$work/none.txt" > /dev/null 2>&1'
grep -v " 0 " "$cases/first_edge.txt" > "$work/no_zero.txt"
check "no run from preset 0 fails" '! table "$work/no_zero.txt" > /dev/null 2>&1'
printf "12 0 7 30e-12\n24 0 8 30e-12\n" > "$work/split.txt"
check "preset 0 runs that disagree fail, 7 then 8" '! table "$work/split.txt" > /dev/null 2>&1'
printf "12 0 8 30e-12\n24 0 7 30e-12\n" > "$work/split2.txt"
check "preset 0 runs that disagree fail, 8 then 7" '! table "$work/split2.txt" > /dev/null 2>&1'
printf "12 0 7 30ps\n" > "$work/garbled.txt"
check "a garbled delay fails" '! table "$work/garbled.txt" > /dev/null 2>&1'

# the logic's function from the table
awk -f "$root/tools/preset_table_sv.awk" "$work/table.txt" > "$work/table.svh"; status=$?
check "the table becomes a function" '[ $status -eq 0 ] && grep -q "5'"'"'d24: restart_preset_of = 3'"'"'d4;" "$work/table.svh"'
grep -v "^20 " "$work/table.txt" > "$work/gap.txt"
check "a table without ratio 20 fails" '! awk -f "$root/tools/preset_table_sv.awk" "$work/gap.txt" > /dev/null 2>&1'
sed 's/^13 1 /13 4 /' "$work/table.txt" > "$work/high.txt"
check "preset 4 below ratio 16 fails" '! awk -f "$root/tools/preset_table_sv.awk" "$work/high.txt" > /dev/null 2>&1'
sed 's/^13 1 .*/13 1/' "$work/table.txt" > "$work/short.txt"
check "a row without its leads fails" '! awk -f "$root/tools/preset_table_sv.awk" "$work/short.txt" > /dev/null 2>&1'

echo "preset table: $failures failed"
[ "$failures" -eq 0 ]
