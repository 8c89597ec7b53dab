import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "flow_report.py"

sys.path.insert(0, str(SCRIPT.parent))

import flow_report  # noqa: E402


def make_work(base, route="flow_route.json", finish="flow_finish.json", drc="flow_drc_count.rpt",
              slack="flow_corner_slack.rpt"):
    """A WORK_HOME tree with the four files that the report reads, any of them left out when None."""
    logs = base / "logs" / flow_report.STAGES
    reports = base / "reports" / flow_report.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.json"), (finish, logs / "6_report.json"),
                         (drc, reports / "6_drc_count.rpt"), (slack, reports / "6_corner_slack.rpt")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return base


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def test_known_answer(tmp_path):
    result = run(make_work(tmp_path))

    assert result.returncode == 0, result.stderr
    # 3 routing DRC, 1 antenna net, 2 slew, 1 fanout, 4 KLayout DRC
    assert result.stdout.splitlines() == [
        "violations = 11",
        "setup_slack_ns = 2.5000",
        "hold_slack_ns = -0.0500",
    ]


def test_worst_over_corners_in_both_orders(tmp_path):
    lines = (CASES / "flow_corner_slack.rpt").read_text().splitlines()
    reversed_rows = tmp_path / "reversed.rpt"
    reversed_rows.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text("corner setup_ns hold_ns\nslow 4.1000 -0.0500\nfast 2.5000 0.3000\n")

    for path in (CASES / "flow_corner_slack.rpt", reversed_rows, swapped):
        assert flow_report.worst_slack(flow_report.read_corner_slack(path)) == (2.5, -0.05)


@pytest.mark.parametrize("missing", ["route", "finish", "drc", "slack"])
def test_missing_report_fails(tmp_path, missing):
    result = run(make_work(tmp_path, **{missing: None}))

    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("files", [
    {"route": "flow_route_cut.json"},
    {"finish": "flow_route.json"},
    {"drc": "flow_corner_slack.rpt"},
    {"slack": "flow_corner_slack_garbled.rpt"},
    {"slack": "flow_corner_slack_one_corner.rpt"},
    {"slack": "flow_drc_count.rpt"},
    {"finish": "flow_finish_other_slack.json"},
])
def test_garbled_report_fails(tmp_path, files):
    result = run(make_work(tmp_path, **files))

    assert result.returncode != 0
    assert "flow report:" in result.stderr
    assert result.stdout == ""


def test_count_must_be_whole(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0}')

    with pytest.raises(flow_report.ReportError):
        flow_report.read_counts(path, flow_report.ROUTE_COUNTS)
