set -uo pipefail
source "$(dirname "$0")/../benches/duty.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

# a search that walked from 57 down to the pair 54 and 55
cat > "$work/walk.log" <<'LOG'
window 0.363009 54 50
code 1.50001E-09 54
read 9.50001E-09 54 2.8863E-06
code 9.50001E-09 56
read 1.75E-08 56 0.7
code 1.75E-08 55
read 2.55003E-08 55 0.7
code 2.55003E-08 54
read 3.35003E-08 54 3.86725E-06
done 3.35003E-08 54
LOG
pair_windows "$work/walk.log" > "$work/walk.txt"; status=$?
check "a finished search gives its pair" '[ $status -eq 0 ] && [ "$(cut -d" " -f1 "$work/walk.txt" | tr "\n" " ")" = "54 55 " ]'
check "each code's last hold, less 2 ns and 10 ps" 'grep -q "^54 2.750030e-08 3.349030e-08$" "$work/walk.txt" && grep -q "^55 1.950000e-08 2.549030e-08$" "$work/walk.txt"'

grep -v '^done' "$work/walk.log" > "$work/unfinished.log"
check "a search with no end fails" '! pair_windows "$work/unfinished.log" > /dev/null 2>&1'
sed 's/^done .*/done 3.35003E-08 56/' "$work/walk.log" > "$work/unheld.log"
check "a pair code never held fails" '! pair_windows "$work/unheld.log" > /dev/null 2>&1'
sed 's/^done .*/done 2.85003E-08 54/' "$work/walk.log" > "$work/brief.log"
check "a hold shorter than 5 ns fails" '! pair_windows "$work/brief.log" > /dev/null 2>&1'
{ cat "$work/walk.log"; echo "error: the flip leaves the code range"; } > "$work/range.log"
check "a search that reported an error fails" '! pair_windows "$work/range.log" > /dev/null 2>&1'
check "a missing log fails" '! pair_windows "$work/none.log" > /dev/null 2>&1'

check "clear decisions pass" 'unclear_reads "$work/walk.log" 0.7'
sed 's/^read 2.55003E-08 55 0.7$/read 2.55003E-08 55 0.36/' "$work/walk.log" > "$work/unclear.log"
check "a decision read near mid-supply fails" '! unclear_reads "$work/unclear.log" 0.7 2> /dev/null'
check "a log with no decision fails" '! unclear_reads "$work/unfinished.log.none" 0.7 2> /dev/null && ! unclear_reads <(echo "window 0.35 54 50") 0.7'

check "error is the far duty, high side" '[ "$(case_error 49.2 50.9)" = 0.900 ]'
check "error is the far duty, low side, either order" '[ "$(case_error 50.3 48.4)" = 1.600 ] && [ "$(case_error 48.4 50.3)" = 1.600 ]'
check "both duties below 50%" '[ "$(case_error 47.5 48.0)" = 2.500 ]'
check "a garbled duty fails" '! case_error 49.2 "duty =" > /dev/null 2>&1 && ! case_error "" 50.1 > /dev/null 2>&1'

printf '0.5\n1.2\n0.7\n' > "$work/errors.txt"
printf '1.2\n0.7\n0.5\n' > "$work/reversed.txt"
check "largest error, in both orders" '[ "$(largest_error "$work/errors.txt")" = 1.200 ] && [ "$(largest_error "$work/reversed.txt")" = 1.200 ]'
: > "$work/empty.txt"
check "an empty error table fails" '! largest_error "$work/empty.txt" > /dev/null 2>&1'
printf '0.5\nnan\n' > "$work/garbled.txt"
check "a garbled error table fails" '! largest_error "$work/garbled.txt" > /dev/null 2>&1'

check "window centre and slope from two codes" '[ "$(window_plan 48 52 0.336 0.364 60 68)" = "3.500000e-01 3.500000e-03" ]'
check "a spine duty falling with the code fails" '! window_plan 52 48 0.364 0.336 60 68 > /dev/null 2>&1'

check "seeds start at the nominal 50% code, with the ramp and averages there" '[ "$(start_plan 44 52 60 68 0.30 0.38 0.336 0.364 0.364 0.336)" = "66 3.600000e-01 3.570000e-01 3.430000e-01" ]'
check "a 50% point past the second code is reached by extrapolation" '[ "$(start_plan 40 44 56 64 0.30 0.34 0.28 0.31 0.38 0.35 | cut -d" " -f1)" = 76 ]'
check "the start code stays inside the 7-bit range" '[ "$(start_plan 10 12 60 68 0.30 0.34 0.28 0.31 0.38 0.35 | cut -d" " -f1)" = 127 ] && [ "$(start_plan 88 90 60 68 0.30 0.34 0.28 0.31 0.38 0.35 | cut -d" " -f1)" = 0 ]'
check "a start plan on a falling duty fails" '! start_plan 52 48 60 68 0.30 0.34 0.336 0.364 0.364 0.336 > /dev/null 2>&1'
check "a start plan on a garbled or missing figure fails" '! start_plan 48 52 60 68 0.30 "ramp" 0.336 0.364 0.364 0.336 > /dev/null 2>&1 && ! start_plan 48 52 60 68 0.30 0.34 0.336 0.364 0.364 > /dev/null 2>&1'

# a closed loop that turned at 147, 179 and 211 ns
source "$(dirname "$0")/../benches/duty_loop.sh"
cat > "$work/loop.log" <<'LOG'
code 3.00033E-09 64
code 8.30003E-08 65
code 1.15E-07 66
code 1.47E-07 65
turn 1.47E-07 65
code 1.79E-07 66
turn 1.79E-07 66
code 2.11E-07 65
turn 2.11E-07 65
done 2.11E-07 65
LOG
dither "$work/loop.log" > "$work/dither.txt"; status=$?
check "the dither is the codes after the first turn" '[ $status -eq 0 ] && [ "$(cut -d" " -f1 "$work/dither.txt" | tr "\n" " ")" = "65 66 " ]'
check "each dither hold less 2 ns and 10 ps" 'grep -q "^65 1.490000e-07 1.789900e-07$" "$work/dither.txt" && grep -q "^66 1.810000e-07 2.109900e-07$" "$work/dither.txt"'
grep -v '2.11E-07' "$work/loop.log" > "$work/two_turns.log"
check "fewer than three turns fails" '! dither "$work/two_turns.log" > /dev/null 2>&1'
check "a missing loop log fails" '! dither "$work/none.log" > /dev/null 2>&1'

echo "$failures failed"
[ "$failures" -eq 0 ]
