set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
VMEAS=${VMEAS:-$ROOT/build/bin/vmeas}
[ -x "$VMEAS" ] || { echo "error: $VMEAS is not built (make tools)" >&2; exit 1; }

# by hand: the corner comes from the project's limits, the cells are every circuit but the top
if [ -z "${SIGNOFF_HEADER:-}" ]; then
    CORNER=${CORNER:-tt}
    SIGNOFF_CORNER=$CORNER
    SIGNOFF_DIR=${RUNS:-$ROOT/build/runs}/$BENCH/${CROSSING:-$CORNER}
    rm -rf "$SIGNOFF_DIR"
    mkdir -p "$SIGNOFF_DIR"
    eval "$(awk -v want="$CORNER" '
        /^\[\[corner\]\]/ { block = 1; next }
        /^\[/ { block = 0 }
        block && $1 == "name" { gsub(/"/, "", $3); here = ($3 == want) }
        block && here && $1 == "process" { gsub(/"/, "", $3); print "SIGNOFF_PROCESS=" $3 }
        block && here && $1 == "vdd" { print "SIGNOFF_VDD=" $3 }
        block && here && $1 == "temp" { print "SIGNOFF_TEMP=" $3 }
        block && here && $1 == "params" {
            line = $0; sub(/.*\{/, "", line); sub(/\}.*/, "", line)
            n = split(line, parts, ",")
            for (i = 1; i <= n; i++) { split(parts[i], kv, "="); gsub(/ /, "", kv[1]); gsub(/ /, "", kv[2]); print "SIGNOFF_" toupper(kv[1]) "=" kv[2] }
        }' "$ROOT/signoff/vesband.limits.toml")"
    [ -n "${SIGNOFF_VDD:-}" ] || { echo "error: corner $CORNER is not in signoff/vesband.limits.toml" >&2; exit 1; }

    # a crossing takes the corner's process with its own supply, temperature or passives
    SIGNOFF_VDD=${CROSS_VDD:-$SIGNOFF_VDD}
    SIGNOFF_TEMP=${CROSS_TEMP:-$SIGNOFF_TEMP}
    SIGNOFF_RES_SCALE=${CROSS_RES_SCALE:-$SIGNOFF_RES_SCALE}
    SIGNOFF_CAP_SCALE=${CROSS_CAP_SCALE:-$SIGNOFF_CAP_SCALE}
    models=$PDK_ROOT/asap7/models/ngspice/7nm_$(echo "$SIGNOFF_PROCESS" | tr a-z A-Z).pm
    SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice
    cat > "$SIGNOFF_HEADER" <<HEADER
* ${CROSSING:-$CORNER}, by hand
.include $models
.option seed=1
.temp $SIGNOFF_TEMP
.param vdd=$SIGNOFF_VDD
.param res_scale=$SIGNOFF_RES_SCALE
.param cap_scale=$SIGNOFF_CAP_SCALE
HEADER
    SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice
    for cell in $CELLS; do cat "$ROOT/circuits/$cell.sp"; echo; done > "$SIGNOFF_NETLIST"
    export SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP
fi

cd "$SIGNOFF_DIR"

# wire loads are the project's own parameter: 1, or 2 for make wireload X=2
# junctions per fin and side: 17 nm of diffusion (half of the 54 nm gate pitch less the 20 nm
# gate) across the 27 nm fin pitch, and the two 17 nm edges along the fin
cat > bench_header.spice <<HEADER
.include $SIGNOFF_HEADER
.param wire_scale=${X:-1}
.param fin_area=459e-18 fin_edge=34e-9
HEADER
SIGNOFF_HEADER=$SIGNOFF_DIR/bench_header.spice
cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

# the first lines of every bench deck: corner, cells, bench cells, nominal devices
deck_head() {
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/bench_cells.sp
.param mm_sigma=0
* 1 TOhm from every node to ground: the oscillator's bank and starving nodes otherwise meet "singular
* matrix" warnings in about half the decks, moving with device order and names
.option rshunt=1e12
DECK
}

# the oscillator's load in the loop: the divider's first cell, the corrector's input and an inverter on ckb
ring_load() {
    cat <<DECK
xdivider_in ck divider_in vdrv bench_inv fins=3
xdcc_in ck dcc_in vdrv bench_inv fins=2
xckb_in ckb ckb_in vdrv bench_inv fins=2
Cdivider_in divider_in 0 2f
Cdcc_in dcc_in 0 2f
Cckb_in ckb_in 0 2f
DECK
}

# run one deck; a run that stops short of its end time is a failure
spice() {
    local deck=$1
    local log=${deck%.sp}.log
    if ! ngspice -b "$deck" > "$log" 2>&1; then
        echo "error: ngspice failed on $deck, see $SIGNOFF_DIR/$log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
    if grep -qiE "^error|timestep too small|singular matrix|aborted" "$log"; then
        echo "error: ngspice reported a failure in $deck, see $SIGNOFF_DIR/$log" >&2
        grep -iE "^error|timestep too small|singular matrix|aborted" "$log" | head -n 5 >&2
        exit 1
    fi
}

# The oscillator's bank units and varactors meet "singular matrix" warnings during gmin stepping in some
# operating points, moving with the corner and the code, most likely because the kit's zero sheet
# resistance leaves 1 mOhm between each device's terminals and its internal nodes. Source stepping alone
# solved each of 46 such decks, so it goes first; gmin stepping, the Newton pass and KLU follow. The deck carries
# ".option noopiter gminsteps=20", and a replaced attempt's messages stay in its attempt log.
spice_op() {
    local deck=$1 variant
    : > "${deck%.sp}.attempt.log"
    for variant in "noopiter gminsteps=0" "noopiter gminsteps=20" "gminsteps=20" "noopiter gminsteps=20 klu"; do
        sed -i -E "s/^\.option (noopiter )?gminsteps=[0-9]+( klu)?$/.option $variant/" "$deck"
        if (spice "$deck") 2>> "${deck%.sp}.attempt.log"; then
            return 0
        fi
        echo "$deck: no clean run with .option $variant" >&2
    done
    cat "${deck%.sp}.attempt.log" >&2
    exit 1
}

# control lines of a run to the given stop at the given maximum step inside the windows read as "from to"
# lines, and at the step that the truncation error allows between them
# ngspice takes the tran step as the maximum while nostepsizelimit is unset and a fiftieth of the run
# while it is set, and reads it again at each resume, so the run stops at every window's edges.
stepped_run() {
    sort -g | awk -v step="$1" -v stop="$2" '
        function segment(fine, until) {
            print (fine ? "unset" : "set") " nostepsizelimit"
            if (until < stop) print "stop when time > " until
            print (started ? "resume" : "tran " step " " stop " uic")
            print "delete all"
            started = 1
        }
        function flush() {
            if (from >= stop) return
            if (from > now) segment(0, from)
            segment(1, to)
            now = to
        }
        NR == 1 { from = $1; to = $2; next }
        $1 <= to { if ($2 > to) to = $2; next }
        { flush(); from = $1; to = $2 }
        END { if (NR) flush(); if (now < stop) segment(0, stop) }'
}

# maximum step and charge tolerance of the period comparator's decks, coarsest first
comparator_attempts="100p:1e-17 50p:1e-17 20p:1e-18 5p:1e-18"

# a deck ending in ".tran 1p STOP 0 MAX uic" with a chgtol option at the end of its line, run with each
# "max:chgtol" setting in turn until one reaches its end
run_attempts() {
    local deck=$1 settings=$2 setting max chg
    : > "${deck%.sp}.attempt.log"
    for setting in $settings; do
        max=${setting%:*}; chg=${setting#*:}
        sed -i -E "s/chgtol=[^ ]+$/chgtol=$chg/; s/^(\.tran 1p [^ ]+ 0) [^ ]+ uic$/\1 $max uic/" "$deck"
        if (spice "$deck") 2>> "${deck%.sp}.attempt.log"; then
            echo "$deck: ran with a maximum step of $max and chgtol $chg" >&2
            return 0
        fi
        echo "$deck: stopped with a maximum step of $max and chgtol $chg" >&2
    done
    cat "${deck%.sp}.attempt.log" >&2
    exit 1
}
