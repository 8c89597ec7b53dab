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


def test_biquad_points_in_decibels_at_each_corner():
    points = plot_datasheet.biquad_points(CASES / "datasheet_biquad_run")

    assert sorted(points) == sorted(plot_datasheet.CORNERS)
    # +10% and -10% at 1 kHz are +0.828 and -0.915 dB, not the same size
    assert dict(points["ss_hot"])[1e3] == pytest.approx(0.8279, abs=1e-4)
    assert dict(points["ss_cold"])[1e3] == pytest.approx(-0.9151, abs=1e-4)
    # the 5 kHz rows are listed in the other order and keep their corners
    assert dict(points["ss_hot"])[5e3] == pytest.approx(-0.2)
    assert dict(points["ss_cold"])[5e3] == pytest.approx(0.2)
    assert dict(points["tt"])[20e3] == pytest.approx(-0.3)


def test_biquad_points_need_every_corner():
    with pytest.raises(SystemExit, match="gain_error_20k"):
        plot_datasheet.biquad_points(CASES / "datasheet_biquad_run_short")


def test_biquad_table_names_rows_of_its_configuration():
    limits = plot_datasheet.biquad_limits()
    for name, _, _ in plot_datasheet.BIQUAD_TABLE:
        assert name in limits
