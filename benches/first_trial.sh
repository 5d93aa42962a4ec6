#!/usr/bin/env bash
BENCH=first_trial
CELLS="period_comparator"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/comparator_common.sh"

# The logic holds the divider in restart, its output low, and the comparator in reset through the 38
# cycles of bias start and hold, and the search's first trial (code bit 4) then runs 11 cycles a run.
hold_cycles=38
run_cycles=11

# The supply steps on. The fastest power-up leaves an undriven node furthest from its rail, and a
# reset of microseconds cannot be simulated here.
supply_ramp=1p

# a deck per comparison, since a deck holds one first trial: nominal at both leads, the seeds at the
# smaller
nominal_decks="lead_small_099:0.99 $lead_small 0 $run_cycles $hold_cycles
lead_small_101:1.01 $lead_small 0 $run_cycles $hold_cycles
lead_large_099:0.99 $lead_large 0 $run_cycles $hold_cycles
lead_large_101:1.01 $lead_large 0 $run_cycles $hold_cycles"

# the comparator bench's figures without a bias, and every wrong decision, nominal or seeded
first_figures() {
    NO_BIAS=1 figures "" "$1" > figures.txt
    cat figures.txt
    awk -F' = ' '$1 == "wrong_signs" || $1 == "nominal_wrong" { wrong += $2; seen++ }
        END { if (seen != 2) exit 1; printf "wrong = %d\n", wrong }' figures.txt
}

# figures from a given table only, for the tests
if [ -n "${FIRST_TRIAL_TABLE:-}" ]; then
    first_figures "$FIRST_TRIAL_TABLE"
    exit
fi

# Sign-off runs the trial at the slow corner's cold crossing, 0.665 V and -40 C, where an undriven node
# leaks least and keeps its power-up level longest. A crossing run by hand runs at its own supply and
# temperature.
header=$SIGNOFF_HEADER
if [ -z "${CROSSING:-}" ]; then
    if [ "$SIGNOFF_CORNER" != ss ]; then
        echo "first trial: run at the slow corner's cold crossing alone, nothing at $SIGNOFF_CORNER" >&2
        echo "cpu_s = 0"
        exit 0
    fi
    cold_header
    header=$SIGNOFF_DIR/cold_header.spice
fi

: > first.txt
{
    while IFS=: read -r name plan; do
        echo "first nominal $name 1 0 $header $plan"
    done <<< "$nominal_decks"
    for seed in $seeds; do
        for ratio in 0.99 1.01; do
            echo "first mismatch seed_${seed}_${ratio/./} $seed $sigma $header $ratio $lead_small 0 $run_cycles $hold_cycles"
        done
    done
} > decks.txt
run_decks decks.txt

awk '$1 == "decision" { printf "first trial, %s: ratio %s, lead %s: latch input %s mV, faster %s\n", ($2 == "nominal") ? "nominal" : "seed " $4, $5, $6, $8, $9 }' first.txt >&2
first_figures first.txt
times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
