import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_table_rows_keyed_by_about():
    table = crossings.read_table(CASES / "crossings_table.md")
    lead = table["least lead of an early phase over its late phase, over every edge"]
    nonoverlap = table["least non-overlap between the two phase families, over every edge"]
    assert lead["Worst"] == "14.258"
    assert nonoverlap["Greatest"] == "19.124"
    assert lead["Status"].startswith("met")
    assert len(table) == 2


def test_missing_table_fails():
    with pytest.raises(crossings.ReportError):
        crossings.read_table(CASES / "no_such_table.md")


def test_table_without_header_fails():
    with pytest.raises(crossings.ReportError):
        crossings.read_table(CASES / "crossings_no_table.md")


def test_short_row_fails():
    with pytest.raises(crossings.ReportError):
        crossings.read_table(CASES / "crossings_short_row.md")


def test_figures_of_one_bench_and_corner():
    log = ("settle ss_hot: settle_us=1.98, sar_kick_mv=0.006\n"
           "settle tt: settle_us=1.45, sar_kick_mv=0.001\n"
           "row settling, met\n")
    assert crossings.read_figures(log, "settle", "tt") == {"settle_us": "1.45", "sar_kick_mv": "0.001"}
    assert crossings.read_figures(log, "settle", "ss_hot")["settle_us"] == "1.98"
    assert crossings.read_figures(log, "loop", "tt") == {}


@pytest.mark.parametrize("name, bench", [("filter", "hold_walk"), ("biquad", "biquad_tone")])
def test_benches_are_in_the_configuration_with_rows(name, bench):
    product = crossings.PRODUCTS[name]
    assert bench in product["benches"]
    assert len(set(product["benches"])) == len(product["benches"])
    crossings.check_benches(product["benches"], product["config"])


def test_biquad_crossings_are_hot_with_fast_pmos():
    corners = crossings.own_corners(crossings.PRODUCTS["biquad"]["config"])
    assert corners
    for corner in corners:
        assert corner["process"] in ("sf", "ff") and corner["temp"] == 85 and corner["vdd"] == 1.62


def test_unknown_bench_fails():
    with pytest.raises(crossings.ReportError, match="no bench"):
        crossings.check_benches(["tone", "no_such_bench"], crossings.PRODUCTS["filter"]["config"])


def test_bench_without_row_fails():
    # droop is a bench of the crossings configuration that no row judges
    with pytest.raises(crossings.ReportError, match="no row"):
        crossings.check_benches(["droop"], crossings.PRODUCTS["filter"]["config"])
