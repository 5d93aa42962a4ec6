set -uo pipefail
cases=tests/cases/flow
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}
figure() { sed -n "s/^$1 = //p" "$2"; }
near() { awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN { exit !(a != "" && b != "" && (a - b) ^ 2 <= tolerance ^ 2) }'; }

command -v openroad > /dev/null || { echo "FAIL: openroad is not installed"; exit 1; }
[ -d "$platform/lib/NLDM" ] || { echo "FAIL: no ASAP7 platform under $platform"; exit 1; }

# timing of a netlist at the typical libraries
timing() {
    local check=$1 netlist=$2 sdc=$3 out=$4
    TIMING_CHECK=$check \
        TIMING_LEF="$platform/lef/asap7_tech_1x_201209.lef $platform/lef/asap7sc7p5t_28_R_1x_220121a.lef" \
        TIMING_LIBERTY="$platform/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib $platform/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz" \
        TIMING_NETLIST=$cases/$netlist TIMING_TOP=$(basename "$netlist" .v | sed 's/_swapped$//; s/^long_only$/two_paths/') \
        TIMING_SDC=$cases/$sdc openroad -no_init -no_splash -exit flow/timing.tcl > "$work/$out" 2>&1
}

timing setup two_paths.v derate5.sdc setup5; status=$?
check "setup runs on a netlist" '[ $status -eq 0 ] && [ -n "$(figure setup_slack_ns $work/setup5)" ]'
check "a 5% late derate reads 5%" 'near "$(figure setup_derate_pct $work/setup5)" 5 0.01'

timing setup two_paths.v derate5_slow_clock.sdc setup5_slow
check "a period 1000 ps longer gives exactly 1 ns more setup slack" \
    'near "$(figure setup_slack_ns $work/setup5_slow)" "$(awk -v s="$(figure setup_slack_ns $work/setup5)" "BEGIN { print s + 1 }")" 0.0002'

timing hold two_paths.v derate5.sdc hold5
check "a 5% early derate reads 5%" 'near "$(figure hold_derate_pct $work/hold5)" 5 0.01'
timing hold two_paths.v derate5_hold_uncertainty.sdc hold5_uncertain
check "100 ps of hold uncertainty takes exactly 0.1 ns of hold slack" \
    'near "$(figure hold_slack_ns $work/hold5_uncertain)" "$(awk -v s="$(figure hold_slack_ns $work/hold5)" "BEGIN { print s - 0.1 }")" 0.0002'
timing hold long_only.v derate5.sdc hold5_long
check "hold is judged on the short path" \
    'awk -v short="$(figure hold_slack_ns $work/hold5)" -v long="$(figure hold_slack_ns $work/hold5_long)" "BEGIN { exit !(short + 0.03 < long) }"'

timing setup two_paths_swapped.v derate5.sdc setup5_swapped
timing hold two_paths_swapped.v derate5.sdc hold5_swapped
check "instance order changes no figure" \
    '[ "$(figure setup_slack_ns $work/setup5)" = "$(figure setup_slack_ns $work/setup5_swapped)" ] && [ "$(figure hold_slack_ns $work/hold5)" = "$(figure hold_slack_ns $work/hold5_swapped)" ]'

timing setup two_paths.v early3_late8.sdc setup_late8
timing hold two_paths.v early3_late8.sdc hold_early3
check "late 8% and early 3% are told apart" \
    'near "$(figure setup_derate_pct $work/setup_late8)" 8 0.01 && near "$(figure hold_derate_pct $work/hold_early3)" 3 0.01'
timing setup two_paths.v early8_late3.sdc setup_late3
timing hold two_paths.v early8_late3.sdc hold_early8
check "late 3% and early 8% are told apart" \
    'near "$(figure setup_derate_pct $work/setup_late3)" 3 0.01 && near "$(figure hold_derate_pct $work/hold_early8)" 8 0.01'
timing setup two_paths.v no_derate.sdc setup0
check "no derate reads 0%" 'near "$(figure setup_derate_pct $work/setup0)" 0 0.01'

# the worst of two clock groups, each the worse in turn
timing setup two_clocks.v a_fast.sdc a_fast
timing setup two_clocks.v b_fast.sdc b_fast
check "the faster clock's path is the worst, either way round" \
    'awk -v a="$(figure setup_slack_ns $work/a_fast)" -v b="$(figure setup_slack_ns $work/b_fast)" "BEGIN { exit !(a != \"\" && b != \"\" && a < 1 && b < 1) }"'

timing setup two_paths.v garbled.sdc garbled; status=$?
check "a garbled constraint fails" '[ $status -ne 0 ] && [ -z "$(figure setup_slack_ns $work/garbled)" ]'
timing setup absent.v derate5.sdc absent; status=$?
check "a missing netlist fails" '[ $status -ne 0 ] && [ -z "$(figure setup_slack_ns $work/absent)" ]'
TIMING_CHECK=both TIMING_LIBERTY=x TIMING_SDC=x openroad -no_init -no_splash -exit flow/timing.tcl > "$work/both" 2>&1; status=$?
check "an unknown check fails" '[ $status -ne 0 ]'

# figures from the flow's reports
figures() { python3 tools/flow_figures.py "$cases/$1" "$cases/$2" "$cases/$3" "$cases/$4" "$cases/$5" > "$work/$6" 2> "$work/$6.err"; }

figures route_clean.log drc_clean.rpt metrics.json setup_late8.txt hold_early3.txt clean; status=$?
check "a clean route gives its figures" '[ $status -eq 0 ] && [ "$(figure route_violations $work/clean)" = 0 ]'
check "the slacks pass through in ns" '[ "$(figure setup_slack_ns $work/clean)" = 2.7316 ] && [ "$(figure hold_slack_ns $work/clean)" = 0.0088 ]'
check "the derate is the smaller, early 3% against late 8%" '[ "$(figure derate_pct $work/clean)" = 3.000 ]'
check "the area is the die's" '[ "$(figure area_um2 $work/clean)" = 391.6 ] && [ "$(figure cell_area_um2 $work/clean)" = 147.0 ]'
figures route_clean.log drc_clean.rpt metrics.json setup_late3.txt hold_early8.txt other_order
check "the derate is the smaller, late 3% against early 8%" '[ "$(figure derate_pct $work/other_order)" = 3.000 ]'

figures route_stopped.log drc_five.rpt metrics.json setup_late8.txt hold_early3.txt stopped; status=$?
check "a route stopped on five violations counts five" '[ $status -eq 0 ] && [ "$(figure route_violations $work/stopped)" = 5 ]'
figures route_stopped.log drc_clean.rpt metrics.json setup_late8.txt hold_early3.txt disagree; status=$?
check "a count the report does not list fails" '[ $status -ne 0 ] && grep -q "lists 0" "$work/disagree.err"'
figures route_unfinished.log drc_clean.rpt metrics.json setup_late8.txt hold_early3.txt unfinished; status=$?
check "a route with no count fails" '[ $status -ne 0 ] && grep -q "did not finish" "$work/unfinished.err"'
figures route_clean.log drc_clean.rpt metrics.json setup_garbled.txt hold_early3.txt garbled; status=$?
check "a garbled slack fails" '[ $status -ne 0 ] && grep -q "is not a number" "$work/garbled.err"'
figures route_clean.log drc_clean.rpt metrics.json setup_crashed.txt hold_early3.txt crashed; status=$?
check "a timing run with no figures fails" '[ $status -ne 0 ] && grep -q "gives no setup_slack_ns" "$work/crashed.err"'
figures route_clean.log drc_clean.rpt metrics_no_die.json setup_late8.txt hold_early3.txt no_die; status=$?
check "metrics with no die area fail" '[ $status -ne 0 ] && grep -q "gives no finish__design__die__area" "$work/no_die.err"'
figures route_clean.log drc_clean.rpt metrics.json setup_late8.txt absent.txt absent_hold; status=$?
check "a missing hold report fails" '[ $status -ne 0 ] && grep -q "cannot read" "$work/absent_hold.err"'
check "a failed run prints no figure" '[ ! -s "$work/absent_hold" ] && [ ! -s "$work/no_die" ] && [ ! -s "$work/disagree" ]'

[ "$failures" -eq 0 ] || { echo "flow figures: $failures failures"; exit 1; }
echo "flow figures: all passed"
