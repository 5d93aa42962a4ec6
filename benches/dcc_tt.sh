BENCH=dcc_tt
CELLS="dcc"
source "$(dirname "$0")/lib.sh"

vdd=${SIGNOFF_VDD:-$(awk -F= '/^\.param vdd=/ { print $2 }' "$SIGNOFF_HEADER")}
period=166.6667e-12
ref_period=4e-9

# write_deck NAME INPUT_DUTY_PCT CODE STOP_TIME ENABLE_SOURCE [IC_LINE]
write_deck() {
    local name=$1 duty=$2 code=$3 stop=$4 enable_source=$5 ic_line=${6:-}
    local width bits="" bit
    width=$(awk -v d="$duty" -v p="$period" 'BEGIN { printf "%.5e", d / 100 * p - 15e-12 }')
    for bit in 6 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then bits+="Vd$bit d${bit}_source 0 {vdd}"$'\n'; else bits+="Vd$bit d${bit}_source 0 0"$'\n'; fi
        bits+="Rd$bit d${bit}_source d$bit 1k"$'\n'
    done
    cat > "$name.sp" <<DECK
dcc $name, input duty $duty %, code $code
$(deck_head)

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* clock and reference through the bench driver
Vck ck_source 0 pulse(0 {vdd} 20p 15p 15p $width $period)
xck ck_source ck vdrv bench_driver
Vref ref_source 0 pulse(0 {vdd} 1n 15p 15p 1.985n $ref_period)
xref ref_source ref vdrv bench_driver

* control bits
Venable enable_source 0 $enable_source
Renable enable_source enable 1k
$bits

Xdcc ck enable d6 d5 d4 d3 d2 d1 d0 ref spine duty_high ibias vdd 0 dcc

* loads: spine and a logic input on the decision
Cspine spine 0 50f
xduty_load duty_high duty_load vdrv bench_inv fins=2

$ic_line

* The operating point of the full block does not converge reliably with the OSDI models, so every run starts
* from zero with uic and is measured only after the ramp coupling and the detector have settled.
.control
tran 2p $stop 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ck) v(ref) v(enable) v(spine) v(duty_high) i(vdd)
.endc
.end
DECK
}

figure() { awk '{ print $NF }'; }
say() { echo "$*" >&2; }

# open-loop duty at one code
declare -A spine_duty
open_loop() {
    local duty=$1 code=$2 name="open_${1}_$2"
    if [ ! -e "$name.txt" ]; then
        write_deck "$name" "$duty" "$code" 9e-9 "dc {vdd}"
        spice "$name.sp"
    fi
    $VMEAS until "$name.txt" 9e-9 > /dev/null
    spine_duty[$duty,$code]=$($VMEAS duty "$name.txt" 'v(spine)' --from 5e-9 | figure)
    local input
    input=$($VMEAS duty "$name.txt" 'v(ck)' --from 5e-9 | figure)
    say "input $duty % (ck $input %), code $code: spine ${spine_duty[$duty,$code]} %"
}

# null_code DUTY CODE_LOW CODE_HIGH: widen the bracket at most three times, then interpolate
null_code() {
    local duty=$1 low=$2 high=$3 tries=0
    open_loop "$duty" "$low"
    open_loop "$duty" "$high"
    while awk -v a="${spine_duty[$duty,$low]}" 'BEGIN { exit !(a > 50) }' && [ $tries -lt 3 ] && [ $low -ge 16 ]; do
        high=$low; low=$((low - 16)); tries=$((tries + 1)); open_loop "$duty" "$low"
    done
    while awk -v b="${spine_duty[$duty,$high]}" 'BEGIN { exit !(b < 50) }' && [ $tries -lt 3 ] && [ $high -le 111 ]; do
        low=$high; high=$((high + 16)); tries=$((tries + 1)); open_loop "$duty" "$high"
    done
    awk -v a="${spine_duty[$duty,$low]}" -v b="${spine_duty[$duty,$high]}" -v l="$low" -v h="$high" 'BEGIN {
        if (!(a <= 50 && b >= 50 && b > a)) { print "error: spine duty does not cross 50% between codes " l " and " h > "/dev/stderr"; exit 1 }
        printf "%.1f\n", l + (50 - a) * (h - l) / (b - a) }'
}

# nominal duty and code step at 50% input
# null_code runs in a subshell, so the open-loop waveforms of this run are its only memory.
rm -f open_*.txt
open_loop 50 56
open_loop 50 64
open_loop 50 72
code_lsb=$(awk -v a="${spine_duty[50,56]}" -v b="${spine_duty[50,72]}" 'BEGIN { printf "%.4f", (b - a) / 16 }')
null_50=$(null_code 50 56 72)
null_40=$(null_code 40 64 80)
null_60=$(null_code 60 48 64)

power=$($VMEAS power open_50_64.txt 'i(vdd)' --vdd "$vdd" --from 5e-9 --to 9e-9 | figure)
low_level=$(awk -v v="$vdd" 'BEGIN { print 0.2 * v }')
high_level=$(awk -v v="$vdd" 'BEGIN { print 0.8 * v }')
$VMEAS edges open_50_64.txt 'v(spine)' --from 6e-9 --level "$low_level" > rise.low
$VMEAS edges open_50_64.txt 'v(spine)' --from 6e-9 --level "$high_level" > rise.high
$VMEAS edges open_50_64.txt 'v(spine)' --from 6e-9 --falling --level "$high_level" > fall.high
$VMEAS edges open_50_64.txt 'v(spine)' --from 6e-9 --falling --level "$low_level" > fall.low
# pair each edge's start with the first crossing of the far level after it
edge=$(awk 'FILENAME == "rise.low" { if (!rs) rs = $1; next }
    FILENAME == "rise.high" { if (rs && !re && $1 > rs) re = $1; next }
    FILENAME == "fall.high" { if (!fs) fs = $1; next }
    FILENAME == "fall.low" { if (fs && !fe && $1 > fs) fe = $1 }
    END {
        r = (re - rs) * 1e12; f = (fe - fs) * 1e12
        if (!re || !fe || r > 80 || f > 80) { print "error: bad spine edge" > "/dev/stderr"; exit 1 }
        printf "%.1f\n", (r > f ? r : f) }' rise.low rise.high fall.high fall.low)

# latch polarity, 8 codes either side of each null
# The detector starts from the averages the open-loop duty predicts, so three decisions after 8 ns are valid.
polarity_errors=0
decisions=0
for duty in 40 50 60; do
    case $duty in 40) null=$null_40 ;; 50) null=$null_50 ;; 60) null=$null_60 ;; esac
    for side in -1 1; do
        code=$(awk -v n="$null" -v s="$side" 'BEGIN { printf "%d", (s > 0 ? int(n + 0.5) + 8 : int(n + 0.5) - 8) }')
        expect=$(( side > 0 ? 1 : 0 ))
        high=$(awk -v v="$vdd" -v l="$code_lsb" -v c="$code" -v n="$null" 'BEGIN { printf "%.4f", v * (50 + l * (c - n)) / 100 }')
        low=$(awk -v v="$vdd" -v h="$high" 'BEGIN { printf "%.4f", v - h }')
        name="polarity_${duty}_$code"
        write_deck "$name" "$duty" "$code" 19e-9 "dc {vdd}" \
            ".ic v(xdcc.average_high1)=$high v(xdcc.average_high)=$high v(xdcc.average_low1)=$low v(xdcc.average_low)=$low"
        spice "$name.sp"
        $VMEAS until "$name.txt" 19e-9 > /dev/null
        $VMEAS edges "$name.txt" 'v(ref)' --from 8.5e-9 > "$name.edges"
        [ "$(wc -l < "$name.edges")" -ge 3 ] || { echo "error: too few ref edges in $name" >&2; exit 1; }
        for at in $(head -n 3 "$name.edges"); do
            level=$($VMEAS average "$name.txt" 'v(duty_high)' \
                --from "$(awk -v t="$at" 'BEGIN { print t + 0.3e-9 }')" --to "$(awk -v t="$at" 'BEGIN { print t + 1.8e-9 }')" | figure)
            wrong=$(awk -v x="$level" -v v="$vdd" -v e="$expect" 'BEGIN {
                bit = (x > v / 2); settled = (x < 0.1 * v || x > 0.9 * v); print (bit != e || !settled) }')
            polarity_errors=$((polarity_errors + wrong))
            decisions=$((decisions + 1))
        done
        say "input $duty %, code $code: duty_high expected $expect, wrong decisions so far $polarity_errors of $decisions"
    done
done

# enable toggled at sixteen phases of the clock, 0.4 ns apart
enable_points=$(awk -v p="$period" 'BEGIN {
    level = 1; printf "0 {vdd}"
    for (k = 0; k < 16; k++) {
        at = 3e-9 + k * (0.4e-9 + p / 16)
        printf " %.5e %s %.5e %s", at, (level ? "{vdd}" : "0"), at + 15e-12, (level ? "0" : "{vdd}")
        level = !level
    }
}')
write_deck runt 50 64 10.5e-9 "pwl($enable_points)"
spice runt.sp
$VMEAS until runt.txt 10.5e-9 > /dev/null
runts=$($VMEAS pulse runt.txt 'v(spine)' --from 2.5e-9 --level "$low_level" | awk -v p="$period" '$1 < 0.4 * p { n++ } END { print n + 0 }')
pulses=$($VMEAS pulse runt.txt 'v(spine)' --from 2.5e-9 | wc -l)
$VMEAS edges runt.txt 'v(enable)' --falling > runt.off
$VMEAS edges runt.txt 'v(enable)' > runt.on
$VMEAS edges runt.txt 'v(spine)' --from 2.5e-9 > runt.rise
disabled_pulses=$(awk -v p="$period" 'FILENAME == "runt.off" { off[n++] = $1; next }
    FILENAME == "runt.on" { on[m++] = $1; next }
    { for (i = 0; i < n; i++) if ($1 > off[i] + 2 * p && (i >= m || $1 < on[i])) count++ }
    END { print count + 0 }' runt.off runt.on runt.rise)
say "enable toggles: $pulses spine pulses, $runts narrower than 40% of a period, $disabled_pulses while disabled"

echo "spine_duty_pct = $(awk -v d="${spine_duty[50,64]}" 'BEGIN { printf "%.2f", d }')"
echo "code_lsb_pct = $code_lsb"
echo "null_code_40 = $null_40"
echo "null_code_60 = $null_60"
echo "duty_high_polarity_errors = $polarity_errors"
echo "duty_high_decisions = $decisions"
echo "runt_pulses = $runts"
echo "disabled_pulses = $disabled_pulses"
echo "spine_edge_ps = $edge"
echo "power_uw = $(awk -v p="$power" 'BEGIN { printf "%.1f", p * 1e6 }')"
