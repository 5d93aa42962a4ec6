#!/usr/bin/env bash
# the model's agreement with a recorded settling run: the fit as recorded, the pump at twice and half its
# current, the larger of two comparisons in both orders, and the measured start's checks
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/step
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}
figure() { awk '$1 == "model_error_pct" { print $3 }' "$1"; }
above() { awk -v v="$1" -v l="$2" 'BEGIN { exit !(v != "" && v > l) }'; }

# as the loop bench runs it: band 5, code 4, the behavioural ring, the filter offsets of that run
compare() {
    bash "$root/model/step_compare.sh" "$cases/settle_error_tt.txt" "$1" 6.0e9 --output "$work/step.txt" \
        --ring-leakage 0 --band 5 --pump-code 4 --vctrl-offset -7.6475e-05 --c1-offset -7.6216e-05 "${@:2}"
}

# the pump's currents and pfd-driven slopes scaled
scaled() {
    awk -v k="$1" '
        $1 ~ /^pump_(up|down)(_gear)?$/ { for (i = 2; i <= NF; i++) $i *= k }
        $1 == "pump_slope" { for (i = 3; i <= NF; i += 3) { $i *= k; $(i + 1) *= k } }
        { print }' "$cases/fit_tt.txt"
}

compare "$cases/fit_tt.txt" > "$work/recorded.txt"; status=$?
check "the recorded fit agrees within 20%" '[ $status -eq 0 ] && ! above "$(figure "$work/recorded.txt")" 20'
scaled 2 > "$work/double.txt"
scaled 0.5 > "$work/half.txt"
slope4() { awk '$1 == "pump_slope" { for (i = 2; i <= NF; i += 3) if ($i == 4) print $(i + 1) }' "$1"; }
check "the scaled fits carry twice and half code 4's slope" \
    'awk -v a="$(slope4 "$cases/fit_tt.txt")" -v d="$(slope4 "$work/double.txt")" -v h="$(slope4 "$work/half.txt")" "BEGIN { exit !(a > 0 && d / a > 1.999 && d / a < 2.001 && h / a > 0.4999 && h / a < 0.5001) }"'
compare "$work/double.txt" > "$work/double_compare.txt"
compare "$work/half.txt" > "$work/half_compare.txt"
check "the pump at twice its current fails" 'above "$(figure "$work/double_compare.txt")" 20'
check "the pump at half its current fails" 'above "$(figure "$work/half_compare.txt")" 20'

# the larger of the settling and locked comparisons
agreement() { bash "$root/model/agreement.sh" "$1" "$2" | awk '$1 == "model_error_pct" { print $3 }'; }
for scale in double half; do
    check "$scale pump as the first comparison fails" 'above "$(agreement "$work/${scale}_compare.txt" "$work/recorded.txt")" 20'
    check "$scale pump as the second comparison fails" 'above "$(agreement "$work/recorded.txt" "$work/${scale}_compare.txt")" 20'
done
check "two agreeing comparisons pass" '! above "$(agreement "$work/recorded.txt" "$work/recorded.txt")" 20'
check "both lines are printed" '[ "$(bash "$root/model/agreement.sh" "$work/recorded.txt" "$work/double_compare.txt" | grep -c "^model_error_\(settle\|lock\)_pct = ")" -eq 2 ]'
check "a missing comparison fails" '! bash "$root/model/agreement.sh" "$work/recorded.txt" "$work/none.txt" > /dev/null 2>&1'
sed 's/^model_error_pct = .*/model_error_pct = 8,05/' "$work/recorded.txt" > "$work/garbled.txt"
check "a garbled comparison fails" '! bash "$root/model/agreement.sh" "$work/garbled.txt" "$work/recorded.txt" > /dev/null 2>&1'

# a measured start: the preset on the fitted curve runs; above 40 ppm, or without C1, it is refused
start() {
    cat <<START
start_frequency_hz = 5.99705721e+09
start_ring_vctrl_v = 0.3
start_vctrl_v = 0.3
start_c1_v = 0.3
start_uncertainty_ppm = $1
band_code = 5
pump_code = 4
START
}
run_start() {
    bash "$root/model/step_compare.sh" "$cases/settle_error_tt.txt" "$cases/fit_tt.txt" 6.0e9 --output "$work/step.txt" \
        --ring-leakage 0 --start "$1" > "$work/start_compare.txt" 2> /dev/null
}
start 12 > "$work/start_12.txt"
start 50 > "$work/start_50.txt"
start 12 | grep -v start_c1_v > "$work/start_no_c1.txt"
check "a start within 40 ppm runs" 'run_start "$work/start_12.txt" && [ -n "$(figure "$work/start_compare.txt")" ]'
check "a start at 50 ppm is refused" '! run_start "$work/start_50.txt"'
check "a start without C1 fails" '! run_start "$work/start_no_c1.txt"'

echo "step comparison: $failures failed"
[ "$failures" -eq 0 ]
