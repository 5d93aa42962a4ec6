import json
import re
import sys


def fail(message):
    sys.exit(f"error: {message}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as problem:
        fail(f"cannot read {path}: {problem}")


def number(text, path):
    try:
        return float(text)
    except ValueError:
        fail(f"{path}: {text!r} is not a number")


def timing(path, check):
    figures = {}
    for line in read(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1).startswith(check + "_"):
            figures[match.group(1)] = number(match.group(2), path)
    for name in (f"{check}_slack_ns", f"{check}_derate_pct"):
        if name not in figures:
            fail(f"{path} gives no {name}")
    return figures


# The router logs a count after each of its iterations and writes the last iteration's markers to the
# report, so the last count and the report must agree.
def route_violations(log_path, report_path):
    counts = re.findall(r"Number of violations = (\S+?)\.?$", read(log_path), re.MULTILINE)
    if not counts:
        fail(f"{log_path} has no count of violations, so the detailed route did not finish")
    logged = number(counts[-1], log_path)
    markers = len(re.findall(r"^violation type:", read(report_path), re.MULTILINE))
    if logged != markers:
        fail(f"{log_path} ends on {logged:g} violations but {report_path} lists {markers}")
    return markers


def areas(metrics_path):
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as problem:
        fail(f"{metrics_path} is not JSON: {problem}")
    found = {}
    for figure, key in (("area_um2", "finish__design__die__area"),
                        ("cell_area_um2", "finish__design__instance__area__stdcell")):
        if not isinstance(metrics.get(key), (int, float)):
            fail(f"{metrics_path} gives no {key}")
        found[figure] = float(metrics[key])
    return found


def main(arguments):
    if len(arguments) != 5:
        fail("usage: flow_figures.py ROUTE_LOG DRC_REPORT METRICS SETUP HOLD")
    route_log, drc_report, metrics, setup_path, hold_path = arguments
    setup = timing(setup_path, "setup")
    hold = timing(hold_path, "hold")

    violations = route_violations(route_log, drc_report)
    area = areas(metrics)

    # The setup check stretches late delays and the hold check shrinks early ones, so the derate that was
    # applied is the smaller of the two.
    derate = min(setup["setup_derate_pct"], hold["hold_derate_pct"])

    print(f"setup_slack_ns = {setup['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {hold['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.3f}")
    print(f"derate_late_pct = {setup['setup_derate_pct']:.3f}")
    print(f"derate_early_pct = {hold['hold_derate_pct']:.3f}")
    for figure, value in area.items():
        print(f"{figure} = {value:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
