BENCH=duty
CELLS="dcc"

period=166.6667e-12
ref_period=4e-9
step=3.5p
sigma_mv=15
seeds="11 23 37 41 53 67 79 83 97 101"
duties="40 50 60"
# A 4-code window needs two reads where 8 needs three, and a flip outside it costs one read a code. Over
# the three corners at both wire loads it took 559 reads against 567.
window=4
read_limit=12
hold=8n

# pair_windows LOG: the final code pair and, for each of its codes, the span of its last hold
# less the first 2 ns, in which the ramp's dc level still follows the code step, and the last 10 ps,
# since the log rounds each time up or down to six digits
pair_windows() {
    awk '
        $1 == "code" { n++; code_at[n] = $2; code_of[n] = $3 }
        $1 == "done" { done_at = $2; low = $3 }
        $1 == "error:" { bad = 1 }
        END {
            if (bad || done_at == "" || low == "" || n == 0) { print "error: the search did not finish" > "/dev/stderr"; exit 1 }
            for (pick = 0; pick <= 1; pick++) {
                want = low + pick; found = 0
                for (i = n; i >= 1; i--) {
                    if (code_of[i] != want) continue
                    to = (i < n ? code_at[i + 1] : done_at) - 1e-11; from = code_at[i] + 2e-9
                    if (to - from < 3e-9) { print "error: code " want " was held too briefly" > "/dev/stderr"; exit 1 }
                    printf "%d %.6e %.6e\n", want, from, to; found = 1; break
                }
                if (!found) { print "error: code " want " was never held" > "/dev/stderr"; exit 1 }
            }
        }' "$1"
}

# unclear_reads LOG VDD: a decision read between 10% and 90% of the supply fails
unclear_reads() {
    awk -v v="$2" '$1 == "read" { n++; if ($4 > 0.1 * v && $4 < 0.9 * v) { print "error: unclear decision " $0 > "/dev/stderr"; bad = 1 } }
        END { if (bad || n == 0) exit 1 }' "$1"
}

# case_error DUTY_LOW DUTY_HIGH: the larger distance from 50%
case_error() {
    awk -v a="$1" -v b="$2" 'BEGIN {
        if (a == "" || b == "" || a !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || b !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "error: bad duty" > "/dev/stderr"; exit 1 }
        x = a - 50; y = b - 50; if (x < 0) x = -x; if (y < 0) y = -y
        printf "%.3f\n", (x > y ? x : y) }'
}

# largest_error FILE: the largest of one-number lines; an empty or garbled file fails
largest_error() {
    awk 'NF != 1 || $1 !~ /^[0-9.]+$/ { bad = 1 } { if (n == 0 || $1 > top) top = $1; n++ }
        END { if (bad || n == 0) { print "error: bad error table" > "/dev/stderr"; exit 1 }; printf "%.3f\n", top }' "$1"
}

# window_plan DUTY_A DUTY_B AVERAGE_A AVERAGE_B CODE_A CODE_B: the spine average at 50% and its slope per code
window_plan() {
    awk -v da="$1" -v db="$2" -v va="$3" -v vb="$4" -v ca="$5" -v cb="$6" 'BEGIN {
        if (db <= da || vb <= va || cb <= ca) { print "error: the open-loop spine duty does not rise with the code" > "/dev/stderr"; exit 1 }
        slope = (vb - va) / (cb - ca)
        at = ca + (50 - da) * (cb - ca) / (db - da)
        printf "%.6e %.6e\n", va + (at - ca) * slope, slope }'
}

# start_plan DUTY_A DUTY_B CODE_A CODE_B RAMP_A RAMP_B HIGH_A HIGH_B LOW_A LOW_B: the code nearest the
# nominal 50% point, and the ramp and detector averages there, each linear in the code between the two
start_plan() {
    awk -v da="${1:-}" -v db="${2:-}" -v ca="${3:-}" -v cb="${4:-}" -v ra="${5:-}" -v rb="${6:-}" -v ha="${7:-}" -v hb="${8:-}" -v la="${9:-}" -v lb="${10:-}" 'BEGIN {
        number = "^-?[0-9.]+([eE][-+]?[0-9]+)?$"
        if (da !~ number || db !~ number || ra !~ number || rb !~ number || ha !~ number || hb !~ number || la !~ number || lb !~ number) {
            print "error: bad open-loop figure" > "/dev/stderr"; exit 1 }
        if (db <= da || cb <= ca) { print "error: the open-loop spine duty does not rise with the code" > "/dev/stderr"; exit 1 }
        at = int(ca + (50 - da) * (cb - ca) / (db - da) + 0.5)
        if (at < 0) at = 0
        if (at > 127) at = 127
        f = (at - ca) / (cb - ca)
        printf "%d %.6e %.6e %.6e\n", at, ra + f * (rb - ra), ha + f * (hb - ha), la + f * (lb - la) }'
}

# stimulus DUTY CODE
stimulus() {
    local duty=$1 code=$2 width bit level
    width=$(awk -v d="$duty" -v p="$period" 'BEGIN { printf "%.5e", d / 100 * p - 15e-12 }')
    cat <<DECK
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* clock and reference through the bench driver
Vck ck_source 0 pulse(0 {vdd} 20p 15p 15p $width $period)
xck ck_source ck vdrv bench_driver
Vref ref_source 0 pulse(0 {vdd} 1n 15p 15p 1.985n $ref_period)
xref ref_source ref vdrv bench_driver

* control bits, stepped by the control section
Venable enable_source 0 {vdd}
Renable enable_source enable 1k
DECK
    for bit in 6 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then level=$vdd; else level=0; fi
        echo "Vd$bit d${bit}_source 0 dc $level"
        echo "Rd$bit d${bit}_source d$bit 1k"
    done
    cat <<DECK

Xdcc ck enable d6 d5 d4 d3 d2 d1 d0 ref spine duty_high ibias vdd 0 dcc

* loads: spine and a logic input on the decision
Cspine spine 0 50f
xduty_load duty_high duty_load vdrv bench_inv fins=2
DECK
}

# control lines that put the vector code on the bits
apply_code() {
    cat <<CONTROL
let rest = code
let bit = 6
let weight = 64
dowhile bit ge 0
  let level = 0
  if rest ge weight
    let level = $vdd
    let rest = rest - weight
  end
  alter vd\$&bit dc = \$&level
  let bit = bit - 1
  let weight = weight / 2
end
let last = length(time) - 1
let now = time[last]
echo "code \$&now \$&code"
CONTROL
}

# control lines that run on to read_at and read the latched decision
read_decision() {
    cat <<CONTROL
delete all
stop when time > \$&read_at
resume
let last = length(time) - 1
let now = time[last]
let level = v(duty_high)[last]
let high = 0
if level gt $(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  let high = 1
end
echo "read \$&now \$&code \$&level"
CONTROL
}

# open-loop deck at mm_sigma=0: code CODE to 7 ns, then CODE + 8
open_deck() {
    local name=$1 duty=$2 code=$3
    cat > "$name.sp" <<DECK
duty $name, input duty $duty %, codes $code and $((code + 8))
$(deck_head)

$(stimulus "$duty" "$code")

* The whole block has no reliable operating point, so the run starts from zero. The ramp at 6 and 11 ns,
* 36 and 66 clock periods in, and the settled averages of spine and spine_b at both codes start the mismatch
* decks at the code nearest the 50% point.
.control
set wr_singlescale
set wr_vecnames
stop when time > 7n
tran $step 12n 0 $step uic
let code = $((code + 8))
$(apply_code)
delete all
resume
meas tran ramp_start find v(xdcc.ramp) at=6n
meas tran drive_start find v(xdcc.ramp_drive) at=6n
meas tran ramp_end find v(xdcc.ramp) at=11n
echo "start \$&ramp_start \$&drive_start \$&ramp_end"
wrdata $name.txt v(ck) v(spine) v(xdcc.spine_b)
.endc
.end
DECK
}

# search deck: the seed's own spine average at CODE gives the window, then a binary search in the window
# and settled reads either side of the flip
search_deck() {
    local name=$1 duty=$2 seed=$3 code=$4 target=$5 slope=$6 start=$7
    local ramp drive high low
    read -r ramp drive high low <<< "$start"
    cat > "$name.sp" <<DECK
duty $name, input duty $duty %, seed $seed
* The header's own seed option follows and is ignored, because ngspice takes the first.
.option seed=$seed
$(deck_head)
.param mm_sigma=${sigma_mv}m

$(stimulus "$duty" "$code")

.ic v(xdcc.ramp)=$ramp v(xdcc.ramp_drive)=$drive
.ic v(xdcc.average_high1)=$high v(xdcc.average_high)=$high v(xdcc.average_low1)=$low v(xdcc.average_low)=$low

* A decision is read 0.3 ns after a rising ref edge, two reference cycles after its code was set, and the
* code moves at once.
.control
set wr_singlescale
set wr_vecnames
stop when time > 1.5n
tran $step 150n 0 $step uic
meas tran spine_average avg v(spine) from=0.5n to=1.5n
let center = floor($code + ($target - spine_average) / $slope + 0.5)
let base = center - $((window / 2))
if base lt 0
  let base = 0
end
if base gt $((127 - window + 1))
  let base = $((127 - window + 1))
end
echo "window \$&spine_average \$&center \$&base"
let step = $((window / 2))
let code = base + step
$(apply_code)
let read_at = 9.3n
let reads = 0
let kept = 0
let lowest_high = 128
dowhile step ge 1
$(read_decision)
  let reads = reads + 1
  if high eq 0
    let base = code
    let kept = 1
  else
    if code lt lowest_high
      let lowest_high = code
    end
  end
  let step = floor(step / 2)
  if step ge 1
    let code = base + step
$(apply_code)
    let read_at = read_at + $hold
  end
end

let low = base
let low_known = kept
let low_high = 0
let up_known = 0
if lowest_high eq base + 1
  let up_known = 1
end
let up_high = 1
let finished = 0
dowhile finished eq 0
  let next = -1
  if low_known eq 1
    if low_high eq 1
      let up_known = 1
      let up_high = 1
      let low_known = 0
      let low = low - 1
      let next = low
    end
  end
  if next lt 0
    if up_known eq 1
      if up_high eq 0
        let low_known = 1
        let low_high = 0
        let up_known = 0
        let low = low + 1
        let next = low + 1
      end
    end
  end
  if next lt 0
    if low_known eq 0
      let next = low
    else
      if up_known eq 0
        let next = low + 1
      else
        let finished = 1
        echo "done \$&now \$&low"
      end
    end
  end
  if finished eq 0
    if next lt 0
      echo "error: the flip leaves the code range"
      let finished = 1
    end
    if next gt 127
      echo "error: the flip leaves the code range"
      let finished = 1
    end
    if reads ge $read_limit
      echo "error: no flip after $read_limit reads"
      let finished = 1
    end
  end
  if finished eq 0
    let code = next
$(apply_code)
    let read_at = read_at + $hold
$(read_decision)
    let reads = reads + 1
    if code eq low
      let low_known = 1
      let low_high = high
    end
    if code eq low + 1
      let up_known = 1
      let up_high = high
    end
  end
end
wrdata $name.txt v(ck) v(ref) v(spine) v(duty_high)
.endc
.end
DECK
}

[ "${BASH_SOURCE[0]}" = "$0" ] || return 0

source "$(dirname "$0")/lib.sh"
vdd=${SIGNOFF_VDD:-$(awk -F= '/^\.param vdd=/ { print $2 }' "$SIGNOFF_HEADER")}

figure() { awk '{ print $NF }'; }
say() { echo "$*" >&2; }

: > errors.txt
for duty in $duties; do
    # start codes near the typical null
    case $duty in 40) code=72 ;; 50) code=62 ;; 60) code=51 ;; esac

    # nominal open loop: the window's centre and the start of every seed
    name="open_$duty"
    open_deck "$name" "$duty" "$code"
    spice "$name.sp"
    $VMEAS until "$name.txt" 12e-9 > /dev/null
    values=$(awk '$1 == "start" && NF == 4 && $2 $3 $4 ~ /^[-0-9.eE+]+$/ { print $2, $3, $4 }' "$name.log")
    read -r ramp_a drive ramp_b <<< "$values"
    [ -n "${ramp_b:-}" ] || { echo "error: $name gave no start values" >&2; exit 1; }
    duty_a=$($VMEAS duty "$name.txt" 'v(spine)' --from 4.5e-9 --to 7e-9 | figure)
    duty_b=$($VMEAS duty "$name.txt" 'v(spine)' --from 10e-9 --to 12e-9 | figure)
    average_a=$($VMEAS average "$name.txt" 'v(spine)' --from 4.5e-9 --to 7e-9 | figure)
    average_b=$($VMEAS average "$name.txt" 'v(spine)' --from 10e-9 --to 12e-9 | figure)
    complement_a=$($VMEAS average "$name.txt" 'v(xdcc.spine_b)' --from 4.5e-9 --to 7e-9 | figure)
    complement_b=$($VMEAS average "$name.txt" 'v(xdcc.spine_b)' --from 10e-9 --to 12e-9 | figure)
    read -r target slope <<< "$(window_plan "$duty_a" "$duty_b" "$average_a" "$average_b" "$code" "$((code + 8))")"
    say "input $duty %, nominal: code $code $duty_a %, code $((code + 8)) $duty_b %"

    # Every seed starts at the nominal 50% point with its detector averages there. From the open-loop
    # start code, up to 13 codes away at ss, the first read came before the averages had settled.
    plan=$(start_plan "$duty_a" "$duty_b" "$code" "$((code + 8))" "$ramp_a" "$ramp_b" \
        "$average_a" "$average_b" "$complement_a" "$complement_b")
    read -r code ramp high low <<< "$plan"
    start="$ramp $drive $high $low"
    say "input $duty %, seeds start at code $code"

    for seed in $seeds; do
        name="search_${duty}_$seed"
        search_deck "$name" "$duty" "$seed" "$code" "$target" "$slope" "$start"
        spice "$name.sp"
        unclear_reads "$name.log" "$vdd"
        pair_windows "$name.log" > "$name.pair"
        read -r low low_from low_to < <(sed -n 1p "$name.pair")
        read -r up up_from up_to < <(sed -n 2p "$name.pair")
        $VMEAS until "$name.txt" "$up_to" > /dev/null
        $VMEAS until "$name.txt" "$low_to" > /dev/null
        duty_low=$($VMEAS duty "$name.txt" 'v(spine)' --from "$low_from" --to "$low_to" | figure)
        duty_up=$($VMEAS duty "$name.txt" 'v(spine)' --from "$up_from" --to "$up_to" | figure)
        error=$(case_error "$duty_low" "$duty_up")
        echo "$error" >> errors.txt
        reads=$(grep -c '^read ' "$name.log")
        end=$(awk '$1 == "done" { printf "%.1f", $2 * 1e9 }' "$name.log")
        say "seed $seed, input $duty %: codes $low and $up, spine $(printf '%.3f' "$duty_low") and $(printf '%.3f' "$duty_up") %, error $error %, $reads reads, $end ns"
    done
done

times > times.txt
echo "error_max_pct = $(largest_error errors.txt)"
echo "sigma_vth_mv = $sigma_mv"
echo "seeds = $(echo $seeds | wc -w)"
echo "cpu_s = $(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"
