#!/usr/bin/env bash
# the control logic through the kit's stock OpenROAD flow, then timed at the slow and the fast corner
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/runs/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }
command -v openroad > /dev/null || { echo "error: openroad is not installed" >&2; exit 1; }
rm -rf "$RUN/flow"
mkdir -p "$RUN/flow"
started=$(date +%s)

flow() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" VESBAND_ROOT="$ROOT" \
        WORK_HOME="$RUN/flow" NUM_CORES=1 "$@"
}
results=$RUN/flow/results/asap7/vesband_ctrl/base
logs=$RUN/flow/logs/asap7/vesband_ctrl/base
reports=$RUN/flow/reports/asap7/vesband_ctrl/base

# synthesis to the routed and filled layout
if ! TMPDIR=/tmp flow > "$RUN/flow.log" 2>&1; then
    echo "error: the OpenROAD flow failed, see $RUN/flow.log" >&2
    tail -n 20 "$RUN/flow.log" >&2
    exit 1
fi

# setup on the slow libraries alone, hold on the fast
for check in setup hold; do
    case $check in setup) corner=SLOW ;; hold) corner=FAST ;; esac
    liberty=$(flow print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
    if ! TIMING_CHECK=$check TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
        TIMING_SPEF=$results/6_final.spef TIMING_SDC=$ROOT/flow/vesband_ctrl.sdc \
        openroad -no_init -no_splash -exit "$ROOT/flow/timing.tcl" > "$RUN/$check.log" 2>&1; then
        echo "error: the $check timing failed, see $RUN/$check.log" >&2
        tail -n 20 "$RUN/$check.log" >&2
        exit 1
    fi
done

python3 "$ROOT/tools/flow_figures.py" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
    "$logs/6_report.json" "$RUN/setup.log" "$RUN/hold.log"
echo "cpu_s = $(( $(date +%s) - started ))"
