#!/usr/bin/env bash
# command-line cases of vmeas on hand-written tables
set -u
vmeas=$1
cases=$2
passed=0
failed=0

expect() {
    local name=$1 want=$2 tolerance=$3
    shift 3
    local got
    got=$("$@" 2>/dev/null | awk -F' = ' 'NR == 1 { print $2 }')
    if [ -n "$got" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && -d <= t) }'; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: got '$got', want $want"
    fi
}

# one named figure of a command's output
expect_figure() {
    local name=$1 figure=$2 want=$3 tolerance=$4
    shift 4
    local got
    got=$("$@" 2>/dev/null | awk -v f="$figure" '$1 == f && $2 == "=" { print $3 }')
    if [ -n "$got" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && -d <= t) }'; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: got '$got', want $want"
    fi
}

refuse() {
    local name=$1
    shift
    if "$@" > /dev/null 2>&1; then
        failed=$((failed + 1))
        echo "FAIL $name: accepted"
    else
        passed=$((passed + 1))
    fi
}

expect "freq of a 1 GHz clock" 1e9 1 "$vmeas" freq "$cases/clock.txt" 'v(ck)'
expect "duty of a 31% clock" 31 1e-6 "$vmeas" duty "$cases/clock.txt" 'v(ck)'
expect "delay rising to falling" 3.1e-10 1e-15 "$vmeas" delay "$cases/clock.txt" 'v(ck)' 'v(ck)' --to-falling
expect "power at 0.7 V" 1.134e-3 1e-12 "$vmeas" power "$cases/clock.txt" 'i(vdd)' --vdd 0.7 --from 1.1e-9 --to 2.1e-9
expect "average current" -1.62e-3 1e-12 "$vmeas" average "$cases/clock.txt" 'i(vdd)' --from 1.1e-9 --to 2.1e-9
expect "distance of the current from a third of the clock" 0.23633333 1e-6 "$vmeas" distance "$cases/clock.txt" 'i(vdd)' 'v(ck)' --share 0.3333333333 --from 1.1e-9 --to 2.1e-9
expect "fundamental of the 31% clock" 0.3686 2e-3 "$vmeas" harmonic "$cases/clock.txt" 'v(ck)' --at 1e9 --from 1e-9 --to 3e-9
refuse "a harmonic over part of a period" "$vmeas" harmonic "$cases/clock.txt" 'v(ck)' --at 1e9 --from 1e-9 --to 2.5e-9
refuse "distance without its second signal" "$vmeas" distance "$cases/clock.txt" 'i(vdd)' --from 1.1e-9 --to 2.1e-9
refuse "a run short of its end" "$vmeas" until "$cases/clock.txt" 4e-9
refuse "a missing column" "$vmeas" freq "$cases/clock.txt" 'v(div)'
refuse "a missing file" "$vmeas" freq "$cases/none.txt" 'v(ck)'
refuse "a garbled table" "$vmeas" freq "$cases/garbled.txt" 'v(ck)'
refuse "too few edges" "$vmeas" freq "$cases/clock.txt" 'v(ck)' --from 1.5e-9
refuse "an unknown option" "$vmeas" freq "$cases/clock.txt" 'v(ck)' --form 1e-9
refuse "bands without every code" "$vmeas" bands "$cases/bands_short.txt" --vdd 0.7
count=("$vmeas" phase "$cases/loop_count.txt" 'v(ref)' 'v(div)' 'v(count)' --cycles 2 --ratio 24 --osc-count)
expect_figure "frequency from a count 200 ppm fast" frequency_error_ppm 200 1e-6 "${count[@]}"
expect_figure "phase from a count, divider 30 ps late" phase_mean_ps 30 1e-6 "${count[@]}"
expect_figure "oscillator cycles from a count" count_errors 0 0 "${count[@]}"
expect_figure "ratio 12 against a count of 24 a cycle" count_errors 2 0 "$vmeas" phase "$cases/loop_count.txt" 'v(ref)' 'v(div)' 'v(count)' --cycles 2 --ratio 12 --osc-count
refuse "a count that does not rise" "$vmeas" phase "$cases/loop_count.txt" 'v(ref)' 'v(div)' 'v(ref)' --cycles 2 --ratio 24 --osc-count
refuse "a missing count" "$vmeas" phase "$cases/loop_count.txt" 'v(ref)' 'v(div)' 'v(ck)' --cycles 2 --ratio 24 --osc-count
refuse "a count without the cycles" "$vmeas" phase "$cases/loop_count.txt" 'v(ref)' 'v(div)' 'v(count)' --cycles 3 --ratio 24 --osc-count
if "$vmeas" until "$cases/clock.txt" 3e-9 > /dev/null 2>&1; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL a run that reached its end"; fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
