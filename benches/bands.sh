#!/usr/bin/env bash
BENCH=bands
CELLS="vco"
source "$(dirname "$0")/lib.sh"

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
levels="0.2 $half 0.5 $vdd"

# The step is 1/50 of the fastest period expected at each code (code 0 at VDD, fast corner). The
# ring's first cycle runs about 2% slow and the later ones are steady, so each run reads from two
# periods of the slowest expected at its code (0.2 V, slow corner) to its end at five. The end codes,
# which give the band edges and the end-code rows, keep runs of eight such periods and at least
# 2.5 ns, read over their last 55%, and so does the power run.
fast_ghz=12
fast_share=0.085
slow_ghz=5.2
slow_share=0.07
step_of() { awk -v c="$1" -v f="$fast_ghz" -v u="$fast_share" 'BEGIN { printf "%.4g", (1 + u * c) / (50 * f * 1e9) }'; }
slow_periods() { awk -v c="$1" -v n="$2" -v f="$slow_ghz" -v u="$slow_share" 'BEGIN { printf "%.4g", n * (1 + u * c) / (f * 1e9) }'; }
long_stop_of() { awk -v t="$(slow_periods "$1" 8)" 'BEGIN { if (t < 2.5e-9) t = 2.5e-9; printf "%.4g", t }'; }
long_settle_of() { awk -v s="$(long_stop_of "$1")" 'BEGIN { printf "%.4g", 0.45 * s }'; }
stop_of() { if [ "$1" -eq 0 ] || [ "$1" -eq 31 ]; then long_stop_of "$1"; else slow_periods "$1" 5; fi; }
settle_of() { if [ "$1" -eq 0 ] || [ "$1" -eq 31 ]; then long_settle_of "$1"; else slow_periods "$1" 2; fi; }

# netlist and control head of a deck, with its title
deck_top() {
    cat <<DECK
$1
$(deck_head)
.option method=trap
* spice_op picks the operating point's solver set-up
.option noopiter gminsteps=20

* the loads have their own supply, so i(vdd) is the oscillator alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vctrl vctrl 0 {vdd/2}
iring vdd ibias 10u

* band bits from static sources through 1 kOhm
$(for bit in 4 3 2 1 0; do echo "vband$bit band${bit}_source 0 0"; done)
$(for bit in 4 3 2 1 0; do echo "Rband$bit band${bit}_source band$bit 1k"; done)

* hold high, as in the band search: the starving filters are bypassed
Rhold hold 1level 1k
xdut vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd 0 vco

* divider first cell (5 gate fins) and dcc input (4) on ck as 6 and 4 gate fins, one inverter on ckb
* Each load output carries 2 fF for the gates behind it. A bare output is far faster than the
* step, and trap then stops with a timestep too small at the fast corner.
xdivider ck divider_in vload bench_inv fins=3
xdcc ck dcc_in vload bench_inv fins=2
xckb ckb ckb_load vload bench_inv fins=2
Cdivider_in divider_in 0 2f
Cdcc_in dcc_in 0 2f
Cckb_load ckb_load 0 2f

* kick the ring out of its metastable point
.ic v(xdut.ring0)=0 v(xdut.ring1)={vdd} v(xdut.ring2)=0

.control
set wr_singlescale
set wr_vecnames
DECK
}

# control lines of one point: band bits, control voltage, run and its wave
point() {
    local code=$1 level=$2 wave=$3 stop=$4 bit bit_level
    for bit in 4 3 2 1 0; do
        bit_level=0
        [ $(( (code >> bit) & 1 )) -eq 1 ] && bit_level=$vdd
        echo "alter vband$bit dc=$bit_level"
    done
    echo "alter vctrl dc=$level"
    echo "tran $(step_of "$code") $stop 0 $(step_of "$code")"
    echo "wrdata $wave v(ck) i(vdd)"
    echo "destroy all"
}

# one deck, every code and control voltage
{
    deck_top "vco bands at every code and control voltage"
    for code in $(seq 0 31); do
        echo "* code $code"
        index=0
        for level in $levels; do
            point "$code" "$level" "wave_${code}_$index.txt" "$(stop_of "$code")"
            index=$((index + 1))
        done
    done
    echo ".endc"
    echo ".end"
} > bands.sp

started=$(date +%s)
start=$(date +%s.%N)
spice_op bands.sp
echo "bands: ngspice took $(awk -v s="$start" -v e="$(date +%s.%N)" 'BEGIN { printf "%.0f", e - s }') s" >&2

# frequency of every point
: > bands.txt
for code in $(seq 0 31); do
    stop=$(stop_of "$code")
    settle=$(settle_of "$code")
    index=0
    for level in $levels; do
        wave=wave_${code}_$index.txt
        "$VMEAS" until "$wave" "$stop"
        freq=$("$VMEAS" freq "$wave" 'v(ck)' --from "$settle" | awk '$1 == "freq" { print $3 }')
        [ -n "$freq" ] || { echo "error: no frequency from $wave" >&2; exit 1; }
        echo "$code $level $freq" >> bands.txt
        index=$((index + 1))
    done
done

"$VMEAS" bands bands.txt --vdd "$vdd"

# supply power in the band nearest 6 GHz at VDD/2, from a run of its own at the full length
near=$(awk -v h="$half" '$2 == h { d = $3 - 6e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; code = $1 } } END { print code }' bands.txt)
stop=$(long_stop_of "$near")
{
    deck_top "vco supply power at code $near and VDD/2"
    point "$near" "$half" power_wave.txt "$stop"
    echo ".endc"
    echo ".end"
} > power.sp
spice_op power.sp
"$VMEAS" until power_wave.txt "$stop"
"$VMEAS" power power_wave.txt 'i(vdd)' --vdd "$vdd" --from "$(long_settle_of "$near")" --to "$stop" |
    awk '{ printf "power_6ghz_mw = %.4g\n", $3 * 1e3 }'
echo "cpu_s = $(( $(date +%s) - started ))"
