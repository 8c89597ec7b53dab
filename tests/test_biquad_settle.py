import pytest

from test_bench_measures import run_measure

STEP = 3.02e-6
STOP = 8.05e-6


def stepped(start, end, leave_us, ring_us, first_mv=1.0, ring_mv=-0.4, kick_mv=0.0):
    """out from start to end in phase 2, off end by first_mv until leave_us after the step and by ring_mv until ring_us.

    kick_mv moves out at 1 us, as the SAR's reconnection does in phase 1.
    """
    leave, ring = STEP + leave_us * 1e-6, STEP + ring_us * 1e-6
    return [(0.0, start), (1e-6, start), (1.001e-6, start + kick_mv * 1e-3), (2e-6, start),
            (3.04e-6, start), (3.1e-6, end + first_mv * 1e-3), (leave, end + first_mv * 1e-3),
            (leave + 1e-9, end + ring_mv * 1e-3), (ring, end + ring_mv * 1e-3), (ring + 1e-9, end), (STOP, end)]


def settle(tmp_path, rise, fall, stop=STOP):
    return run_measure(tmp_path, "biquad_settle.sp", {"out_r": rise, "out_f": fall}, stop)


@pytest.mark.parametrize("rise_us, fall_us", [(1.8, 1.2), (1.1, 2.2)])
def test_settling_is_the_later_step(tmp_path, rise_us, fall_us):
    figures, log = settle(tmp_path, stepped(0.65, 1.15, 0.5, rise_us), stepped(1.15, 0.65, 0.5, fall_us))

    assert figures["settle_rise_us"] == pytest.approx(rise_us, abs=2e-3), log
    assert figures["settle_fall_us"] == pytest.approx(fall_us, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(max(rise_us, fall_us), abs=2e-3)
    assert figures["step_rise_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["step_fall_v"] == pytest.approx(0.5, abs=1e-6)


def test_band_is_a_quarter_millivolt(tmp_path):
    # out rings at 0.3 mV, outside a 0.25 mV band and inside one twice as wide
    rise = stepped(0.65, 1.15, 0.7, 1.9, ring_mv=0.3)
    fall = stepped(1.15, 0.65, 0.7, 1.9, ring_mv=-0.2)
    figures, log = settle(tmp_path, rise, fall)

    assert figures["settle_rise_us"] == pytest.approx(1.9, abs=2e-3), log
    assert figures["settle_fall_us"] == pytest.approx(0.7, abs=2e-3)


def test_kick_before_the_step_is_not_counted(tmp_path):
    rise = stepped(0.65, 1.15, 0.5, 0.6, kick_mv=20.0)
    figures, log = settle(tmp_path, rise, stepped(1.15, 0.65, 0.5, 0.6, kick_mv=-20.0))

    assert figures["settle_us"] == pytest.approx(0.6, abs=2e-3), log


def test_no_step_gives_no_figure(tmp_path):
    figures, _ = settle(tmp_path, [(0.0, 0.65), (STOP, 0.65)], stepped(1.15, 0.65, 0.5, 1.0))
    assert "settle_us" not in figures


def test_short_run_gives_no_figure(tmp_path):
    figures, _ = settle(tmp_path, stepped(0.65, 1.15, 0.5, 1.0), stepped(1.15, 0.65, 0.5, 1.0), stop=8.0e-6)
    assert "settle_us" not in figures


def test_missing_output_node_gives_no_figure(tmp_path):
    figures, _ = run_measure(tmp_path, "biquad_settle.sp", {"out_r": stepped(0.65, 1.15, 0.5, 1.0),
                                                          "out": stepped(1.15, 0.65, 0.5, 1.0)}, STOP)
    assert "settle_us" not in figures
