#!/usr/bin/env bash
# the comparator bench's figures from hand-written decision tables
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

figures() {
    COMPARATOR_TABLE=$1 RUNS=$work/runs bash "$root/benches/comparator.sh" 2> "$work/stderr"
}

expect() {
    local name=$1 table=$2 want=$3 got
    got=$(figures "$table" | tr '\n' ' ')
    if [ "$got" = "$want" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: got '$got', want '$want'"
    fi
}

refuse() {
    local name=$1 table=$2
    if figures "$table" > /dev/null; then
        failed=$((failed + 1))
        echo "FAIL $name: accepted"
    else
        passed=$((passed + 1))
    fi
}

want="wrong_signs = 2 sigma_vth_mv = 15 seeds = 2 nominal_wrong = 0 bias_ps = 10.00 latch_input_mv = -7.000 latch_mean_099_mv = 2.250 latch_sigma_099_mv = 6.010 latch_mean_101_mv = -1.000 latch_sigma_101_mv = 11.314 margin_sigma = 0.09 "
expect "figures of the hand-written table" "$cases/comparator_table.txt" "$want"
tac "$cases/comparator_table.txt" > "$work/reversed.txt"
expect "the same table in reverse order" "$work/reversed.txt" "$want"

# the larger bias at the other lead, and a nominal wrong sign
sed 's/^decision nominal even 1 1.00 90 0 3.0000 1$/decision nominal even 1 1.00 90 0 -12.0000 0/; s/^decision nominal ratios 1 2.5 45 0 -150.0000 0$/decision nominal ratios 1 2.5 45 0 -150.0000 1/' \
    "$cases/comparator_table.txt" > "$work/bias90.txt"
expect "bias at 90 degrees and a nominal miss" "$work/bias90.txt" \
    "wrong_signs = 2 sigma_vth_mv = 15 seeds = 2 nominal_wrong = 1 bias_ps = 16.00 latch_input_mv = -7.000 latch_mean_099_mv = 2.250 latch_sigma_099_mv = 6.010 latch_mean_101_mv = -1.000 latch_sigma_101_mv = 11.314 margin_sigma = 0.09 "

# mean and seed-to-seed sigma at each ratio, the margin from the worse of the two
spread=$cases/comparator_spread.txt
want="wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 0 bias_ps = 10.00 latch_input_mv = 8.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 10.000 latch_mean_101_mv = -30.000 latch_sigma_101_mv = 20.000 margin_sigma = 1.50 "
expect "spread of the hand-written seeds" "$spread" "$want"
tac "$spread" > "$work/spread_reversed.txt"
expect "the same seeds in reverse order" "$work/spread_reversed.txt" "$want"
sed 's/^\(decision mismatch seed_21 21 0.99 75 0.083333\) 20.0000/\1 0.0000/; s/^\(decision mismatch seed_23 23 0.99 75 0.083333\) 40.0000/\1 60.0000/' "$spread" > "$work/spread_below.txt"
expect "the wider spread at 0.99" "$work/spread_below.txt" \
    "wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 0 bias_ps = 10.00 latch_input_mv = 0.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 30.000 latch_mean_101_mv = -30.000 latch_sigma_101_mv = 20.000 margin_sigma = 1.00 "
sed -E 's/^(decision mismatch seed_2[123] 2[123] 1.01 75 -0.083333) -/\1 /' "$spread" > "$work/spread_sign.txt"
expect "a mean of the wrong sign at 1.01" "$work/spread_sign.txt" \
    "wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 0 bias_ps = 10.00 latch_input_mv = -50.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 10.000 latch_mean_101_mv = 30.000 latch_sigma_101_mv = 20.000 margin_sigma = -1.50 "
sed -E 's/^(decision mismatch seed_2[123] 2[123] 0.99 75 0.083333) [0-9.]+/\1 30.0000/' "$spread" > "$work/spread_none.txt"
refuse "seeds without spread" "$work/spread_none.txt"
sed 's/^decision mismatch seed_22 22 0.99 75/decision mismatch seed_22 22 1.00 75/' "$spread" > "$work/spread_even.txt"
refuse "a mismatch decision at a ratio of 1.00" "$work/spread_even.txt"

# the cold set's figures carry their own names
got=$(COMPARATOR_TABLE=$spread COMPARATOR_COLD_TABLE=$work/spread_sign.txt RUNS=$work/runs bash "$root/benches/comparator.sh" 2> /dev/null | tr '\n' ' ')
cold_want="wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 0 bias_ps = 10.00 latch_input_mv = 8.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 10.000 latch_mean_101_mv = -30.000 latch_sigma_101_mv = 20.000 margin_sigma = 1.50 cold_wrong_signs = 1 cold_sigma_vth_mv = 15 cold_seeds = 3 cold_nominal_wrong = 0 cold_bias_ps = 10.00 cold_latch_input_mv = -50.000 cold_latch_mean_099_mv = 30.000 cold_latch_sigma_099_mv = 10.000 cold_latch_mean_101_mv = 30.000 cold_latch_sigma_101_mv = 20.000 cold_margin_sigma = -1.50 "
if [ "$got" = "$cold_want" ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL the cold set: got '$got'"; fi
sed "s/^decision mismatch seed_22 22 1.01 75 -0.083333 -30.0000 0$/decision mismatch seed_22 22 1.01 75 -0.083333 -3O.0000 0/" "$spread" > "$work/cold_letters.txt"
if COMPARATOR_TABLE=$spread COMPARATOR_COLD_TABLE=$work/cold_letters.txt RUNS=$work/runs bash "$root/benches/comparator.sh" > /dev/null 2>&1; then
    failed=$((failed + 1)); echo "FAIL a garbled cold table: accepted"
else
    passed=$((passed + 1))
fi

refuse "a missing table" "$work/none.txt"
: > "$work/empty.txt"
refuse "an empty table" "$work/empty.txt"
sed 's/^decision mismatch seed_11 11 0.99 90 0.083333 6.5000 1$/decision mismatch seed_11 11 0.99 90 6.5000 1/' "$cases/comparator_table.txt" > "$work/short.txt"
refuse "a decision line with a field missing" "$work/short.txt"
sed 's/^decision mismatch seed_12 12 1.01 90 -0.083333 7.0000 1$/decision mismatch seed_12 12 1.01 90 -0.083333 7.0OO0 1/' "$cases/comparator_table.txt" > "$work/letters.txt"
refuse "a latch input with letters in it" "$work/letters.txt"
grep -v '^decision mismatch seed_12 12 1.01' "$cases/comparator_table.txt" > "$work/one.txt"
refuse "a seed with one decision" "$work/one.txt"
awk '$1 == "draw" && $3 == 12 { $4 = ($4 > 0) ? "-1.299000e-02" : "1.299000e-02" } { print }' "$cases/comparator_table.txt" > "$work/same.txt"
refuse "two seeds with the same draws" "$work/same.txt"
sed 's/1.299000e-02/2.598000e-02/' "$cases/comparator_table.txt" > "$work/wide.txt"
refuse "draws of twice the sigma" "$work/wide.txt"
sed 's/^draw nominal 1 0.000000e+00$/draw nominal 1 1.000000e-03/' "$cases/comparator_table.txt" > "$work/nominal.txt"
refuse "a nominal deck with a drawn offset" "$work/nominal.txt"
sed 's/^decision nominal lead45 1 0.99 45 0 20.0000 1$/decision nominal lead45 1 0.99 45 0 -25.0000 0/' "$cases/comparator_table.txt" > "$work/slope.txt"
refuse "a latch input that rises with the period" "$work/slope.txt"
grep -v '^decision nominal even' "$cases/comparator_table.txt" > "$work/uneven.txt"
refuse "no decision at a ratio of 1.00" "$work/uneven.txt"

# the first trial after the bias start: every wrong decision, nominal and seeded, and no bias
first() {
    FIRST_TRIAL_TABLE=$1 RUNS=$work/runs bash "$root/benches/first_trial.sh" 2> "$work/stderr"
}
first_table=$cases/first_trial_table.txt
first_want="wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 1 latch_input_mv = -6.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 10.000 latch_mean_101_mv = -8.000 latch_sigma_101_mv = 13.115 margin_sigma = 0.61 wrong = 2 "
check_first() {
    local name=$1 table=$2 want=$3 got
    got=$(first "$table" | tr '\n' ' ')
    if [ "$got" = "$want" ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL $name: got '$got', want '$want'"; fi
}
refuse_first() {
    if first "$2" > /dev/null; then failed=$((failed + 1)); echo "FAIL $1: accepted"; else passed=$((passed + 1)); fi
}
check_first "first trial figures of the hand-written table" "$first_table" "$first_want"
tac "$first_table" > "$work/first_reversed.txt"
check_first "the first trial table in reverse order" "$work/first_reversed.txt" "$first_want"
sed 's/^decision nominal lead_small_101 1 1.01 50 0 4.0000 1$/decision nominal lead_small_101 1 1.01 50 0 -4.0000 0/' "$first_table" > "$work/first_nominal_right.txt"
check_first "the first trial with the nominal case right" "$work/first_nominal_right.txt" \
    "wrong_signs = 1 sigma_vth_mv = 15 seeds = 3 nominal_wrong = 0 latch_input_mv = -6.000 latch_mean_099_mv = 30.000 latch_sigma_099_mv = 10.000 latch_mean_101_mv = -8.000 latch_sigma_101_mv = 13.115 margin_sigma = 0.61 wrong = 1 "
grep -v '^decision mismatch seed_32_101' "$first_table" > "$work/first_one.txt"
refuse_first "a first trial seed with one decision" "$work/first_one.txt"
sed 's/^decision mismatch seed_33_099 33 0.99 50 0 40.0000 1$/decision mismatch seed_33_099 33 0.99 50 0 4O.0000 1/' "$first_table" > "$work/first_letters.txt"
refuse_first "a first trial latch input with letters in it" "$work/first_letters.txt"
refuse_first "a missing first trial table" "$work/none.txt"

echo "comparator figures: $passed passed, $failed failed"
[ "$failed" = 0 ]
