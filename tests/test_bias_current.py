import pytest

from test_bench_measures import control_block, pwl, run_deck


def run_currents(tmp_path, ibias, ibias2, stop=60e-6):
    """The deck's own .control block run on current sources that stand in for the bias into its two diodes."""
    lines = ["* measure of bias_current.sp on known currents",
             "vsense diode ibias 0", "vsense2 diode2 ibias2 0",
             f"iout ibias diode {pwl(ibias)}", f"iout2 ibias2 diode2 {pwl(ibias2)}",
             "rout ibias 0 1k", "rout2 ibias2 0 1k",
             f".tran 50n {stop:.12g}", control_block("bias_current.sp"), ".end"]
    return run_deck(tmp_path / "measure.sp", lines)


def started(current_ua, settled=15e-6):
    return [(0.0, 0.0), (settled, current_ua * 1e-6), (60e-6, current_ua * 1e-6)]


@pytest.mark.parametrize("ibias_ua, ibias2_ua", [(5.0, 5.2), (5.2, 5.0), (2.5, 10.0)])
def test_currents_and_ratio_after_the_ramp(tmp_path, ibias_ua, ibias2_ua):
    figures, log = run_currents(tmp_path, started(ibias_ua), started(ibias2_ua))
    assert figures["ibias_ua"] == pytest.approx(ibias_ua, abs=1e-4), log
    assert figures["ibias2_ua"] == pytest.approx(ibias2_ua, abs=1e-4), log
    assert figures["output_ratio"] == pytest.approx(ibias2_ua / ibias_ua, rel=1e-5), log


def test_current_out_of_the_diode_gives_no_figure(tmp_path):
    figures, log = run_currents(tmp_path, started(-5.0), started(5.0))
    assert "ibias_ua" not in figures
    assert "did not start" in log


def test_dead_core_gives_no_figure(tmp_path):
    figures, log = run_currents(tmp_path, started(0.0), started(0.0))
    assert "ibias_ua" not in figures
    assert "did not start" in log


def test_current_on_before_the_ramp_gives_no_figure(tmp_path):
    figures, log = run_currents(tmp_path, [(0.0, 5e-6), (60e-6, 5e-6)], started(5.0))
    assert "ibias_ua" not in figures
    assert "off state" in log


@pytest.mark.parametrize("moving", ["ibias", "ibias2"])
def test_output_still_moving_gives_no_figure(tmp_path, moving):
    creeping = [(0.0, 0.0), (15e-6, 5e-6), (50e-6, 5e-6), (60e-6, 5.001e-6)]
    currents = {"ibias": started(5.0), "ibias2": started(5.0), moving: creeping}
    figures, log = run_currents(tmp_path, currents["ibias"], currents["ibias2"])
    assert "ibias_ua" not in figures
    assert "moved" in log


def test_short_run_gives_no_figure(tmp_path):
    figures, log = run_currents(tmp_path, started(5.0), started(5.0), stop=55e-6)
    assert "ibias_ua" not in figures
    assert "ibias2_ua" not in figures
    assert "run ends at 55 us" in log
