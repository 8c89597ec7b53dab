import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet  # noqa: E402

CASES = ROOT / "tests/cases"


def table_row(table, parameter):
    lines = [line for line in table.splitlines() if line.startswith(f"| {parameter} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_least_typical_and_greatest_in_either_order():
    table = plot_datasheet.electrical_table(CASES / "datasheet_run")

    # settling is listed worst first and gain best first
    assert table_row(table, "Settling to 0.05%, 0.5 V step")[2:7] == ["1", "1.5", "2", "us", "at most 2.5"]
    assert table_row(table, "Open-loop DC gain")[2:7] == ["107.5", "109", "110", "dB", "at least 80"]
    assert table_row(table, "Model against transistors, settling")[6] == "-15 to 15"


def test_missing_row_fails():
    with pytest.raises(SystemExit, match="noise"):
        plot_datasheet.electrical_table(CASES / "datasheet_run_missing")
