#!/usr/bin/env bash
BENCH=comparator
CELLS="period_comparator"
source "$(dirname "$0")/lib.sh"
source "$ROOT/benches/comparator_common.sh"

# one oscillator period at N = 12, the largest step between the restart leads of two runs, in divider periods
restart_step=0.083333

# a transient per line, its comparisons separated by commas: period ratio, lead in degrees of the halved
# divider output, run 2's extra lead in divider periods, cycles a run
nominal_decks="lead_small:0.99 $lead_small 0 5,1.01 $lead_small 0 5
lead_large:0.99 $lead_large 0 5,1.01 $lead_large 0 5
even:1.00 $lead_small 0 5,1.00 $lead_large 0 5
restart:0.99 $lead_large $restart_step 5,1.01 $lead_large -$restart_step 5
ratios:0.4 $lead_large 0 5,2.5 $lead_large 0 11"
seed_plan="0.99 $lead_large $restart_step 5,1.01 $lead_large -$restart_step 5"

# figures from given tables only, for the tests
if [ -n "${COMPARATOR_TABLE:-}" ]; then
    figures "" "$COMPARATOR_TABLE"
    [ -z "${COMPARATOR_COLD_TABLE:-}" ] || figures cold_ "$COMPARATOR_COLD_TABLE"
    exit
fi

# The slow corner also runs every deck cold, at 0.665 V and -40 C on the same models and passives,
# where the sink's switches pass the summing nodes' level most weakly. A crossing run by hand is
# already at its own supply and temperature and runs one set.
sets="warm"
if [ "$SIGNOFF_CORNER" = ss ] && [ -z "${CROSSING:-}" ] && [ "${COLD:-1}" = 1 ]; then
    cold_header
    sets="warm cold"
fi

: > warm.txt
: > cold.txt

# every deck as kind, name, seed, sigma, header and plan
for set in $sets; do
    header=$SIGNOFF_HEADER prefix=
    [ "$set" = cold ] && header=$SIGNOFF_DIR/cold_header.spice prefix=cold_
    if [ "${NOMINAL:-1}" = 1 ]; then
        while IFS=: read -r name plan; do
            echo "$set nominal ${prefix}$name 1 0 $header $plan"
        done <<< "$nominal_decks"
    fi
    for seed in $seeds; do
        echo "$set mismatch ${prefix}seed_$seed $seed $sigma $header $seed_plan"
    done
done > decks.txt

run_decks decks.txt

for set in $sets; do
    awk -v set="$set" '$1 == "decision" { printf "%s %s: ratio %s, lead %s, run 2 %+g divider periods: latch input %s mV, faster %s\n", set, ($2 == "nominal") ? "nominal " $3 : "seed " $4, $5, $6, $7, $8, $9 }' "$set.txt" >&2
done
if [ "${TABLE_ONLY:-0}" = 1 ]; then exit 0; fi
figures "" warm.txt
[ "$sets" = warm ] || figures cold_ cold.txt

times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
