"""Violations and worst slack of the mode controller's ORFS run."""

import json
import math
import sys
from pathlib import Path

STAGES = "sky130hd/mode_control/base"
CORNERS = ("slow", "fast")

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")
FINISH_SLACK = ("finish__timing__setup__ws", "finish__timing__hold__ws")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def read_counts(path, keys):
    """Named counts from an ORFS metrics file, each a whole number of at least zero."""
    metrics = read_metrics(path)
    counts = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} = {value!r} is not a count")
        counts[key] = value
    return counts


def read_drc_count(path):
    text = read_text(path).strip()
    if not text.isdigit():
        raise ReportError(f"{path}: {text!r} is not a count")
    return int(text)


def read_corner_slack(path):
    """Worst setup and hold slack in ns for each corner, from corner_slack.tcl's table."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise ReportError(f"{path}: no header")
    slack = {}
    for row in lines[1:]:
        if len(row) != 3:
            raise ReportError(f"{path}: row {' '.join(row)!r} has {len(row)} fields")
        corner, setup, hold = row
        if corner in slack:
            raise ReportError(f"{path}: corner {corner} twice")
        slack[corner] = (number(setup, f"{path} {corner}"), number(hold, f"{path} {corner}"))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"{path}: no corner {', '.join(missing)}")
    return slack


def worst_slack(slack):
    setup = min(values[0] for values in slack.values())
    hold = min(values[1] for values in slack.values())
    return setup, hold


def check_against_flow(worst, path):
    """The flow's own worst slack over all corners must be the corner table's least."""
    metrics = read_metrics(path)
    for key, value in zip(FINISH_SLACK, worst):
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        flow_value = number(str(metrics[key]), f"{path} {key}")
        # The metrics keep six significant digits.
        if not math.isclose(flow_value, value, rel_tol=1e-5, abs_tol=1e-3):
            raise ReportError(f"{path}: {key} = {flow_value}, but the corners' worst is {value}")


def figures(work):
    logs = Path(work) / "logs" / STAGES
    reports = Path(work) / "reports" / STAGES

    violations = sum(read_counts(logs / "5_2_route.json", ROUTE_COUNTS).values())
    violations += sum(read_counts(logs / "6_report.json", FINISH_COUNTS).values())
    violations += read_drc_count(reports / "6_drc_count.rpt")
    setup, hold = worst_slack(read_corner_slack(reports / "6_corner_slack.rpt"))
    check_against_flow((setup, hold), logs / "6_report.json")
    return violations, setup, hold


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
