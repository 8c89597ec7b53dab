import pytest

from test_bench_measures import edge, run_measure

POLE = 12 / 22


def stepped_out(gain, pole, before=0.8, drift=0.0):
    """out at the end of each phase 2 for a 0.2 V input step after edge 31, first seen at edge 32.

    The level changes 2 us after each rising edge, clear of the readings, and drift is added at every edge.
    """
    points = [(0.0, before)]
    for k in range(2, 52):
        level = before + drift * k
        if k >= 32:
            level += 0.2 * gain * (1 - pole ** (k - 31))
        points += [(edge(k - 1) + 2e-6, points[-1][1]), (edge(k - 1) + 2.001e-6, level)]
    return points + [(edge(51) + 1e-6, points[-1][1])]


@pytest.mark.parametrize("gain, pole", [(1.0, POLE), (0.5, 0.55), (-1.0, 0.3), (1.0015, 0.5427)])
def test_gain_and_pole_of_a_known_step(tmp_path, gain, pole):
    figures, log = run_measure(tmp_path, "network_gain.sp", {"out": stepped_out(gain, pole)}, edge(51) + 1e-6)
    assert figures["gain"] == pytest.approx(gain, abs=1e-5), log
    assert figures["pole"] == pytest.approx(pole, abs=1e-5), log
    assert figures["gain_error_pct"] == pytest.approx(100 * (gain - 1), abs=1e-3)
    assert figures["pole_error_pct"] == pytest.approx(100 * (pole / POLE - 1), abs=1e-3)


def test_output_still_moving_gives_no_figure(tmp_path):
    figures, log = run_measure(tmp_path, "network_gain.sp", {"out": stepped_out(1.0, POLE, drift=30e-6)},
                               edge(51) + 1e-6)
    assert not {"gain", "pole", "gain_error_pct", "pole_error_pct"} & set(figures)
    assert "no gain or pole" in log


def test_short_run_gives_no_figure(tmp_path):
    figures, log = run_measure(tmp_path, "network_gain.sp", {"out": stepped_out(1.0, POLE)}, edge(50))
    assert not {"gain", "pole", "gain_error_pct", "pole_error_pct"} & set(figures)
    assert "no gain or pole" in log
