import math
import re

import pytest

from test_bench_measures import control_block, run_deck

POLE_HZ = 1e6
PEAK_HZ = 100e6


def stand_in(gain, slope=0.0, two_poles_above=None, peak_gain=0.0):
    """Nodes out and inn of unity_loop.inc with a known loop gain and a quiet out_step.

    The loop gain is gain + slope * (level - 0.9) over three equal poles at POLE_HZ, where level is vshift's
    value. Levels above two_poles_above lose the third pole. With peak_gain, a third-order band-pass at PEAK_HZ
    with that gain runs in parallel.
    """
    farad = 1 / (2 * math.pi * 1e3 * POLE_HZ)
    lines = ["vshift level 0 dc 0.9", "vinn inn 0 dc 0 ac 1", "vstep out_step 0 dc 0.9",
             f"bgain p0 0 v=-v(inn)*({gain}+{slope}*(v(level)-0.9))"]
    for k in (1, 2, 3):
        lines += [f"rpole{k} p{k - 1} q{k} 1k", f"cpole{k} q{k} 0 {farad:.6e}", f"epole{k} p{k} 0 q{k} 0 1"]
    main = "v(p3)" if two_poles_above is None else f"(v(level) > {two_poles_above} ? v(p2) : v(p3))"

    # series RLC band-pass, Q of 1, read across R
    henry, farad = 1e3 / (2 * math.pi * PEAK_HZ), 1 / (2 * math.pi * PEAK_HZ * 1e3)
    lines.append(f"epeak h0 0 inn 0 {-peak_gain}")
    for k in (1, 2, 3):
        lines += [f"lpeak{k} h{k - 1} m{k} {henry:.6e}", f"cpeak{k} m{k} n{k} {farad:.6e}", f"rpeak{k} n{k} 0 1k",
                  f"epass{k} h{k} 0 n{k} 0 1"]
    lines.append(f"bout out 0 v={main}+v(h3)")
    return lines


def run_loop(tmp_path, circuit):
    """The loop deck's own .control block run on a stand-in circuit."""
    lines = ["* loop margin of unity_loop.inc on a known loop gain", *circuit, control_block("unity_loop.inc"), ".end"]
    return run_deck(tmp_path / "loop.sp", lines)


def margin_db(loop_gain):
    """Three equal poles turn the phase by 60 deg each at sqrt(3) times their frequency, where the gain is 1/8."""
    return -20 * math.log10(loop_gain / 8)


@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_gain_margin_of_three_equal_poles(tmp_path, gain):
    figures, log = run_loop(tmp_path, stand_in(gain))
    assert figures["gain_margin_db"] == pytest.approx(margin_db(gain), abs=0.05), log
    assert figures["phase_crossing_mhz"] == pytest.approx(math.sqrt(3) * POLE_HZ / 1e6, rel=0.01)
    assert "pm_deg" in figures


@pytest.mark.parametrize("slope, worst_level", [(-4.0, 0.65), (4.0, 1.15)])
def test_gain_margin_is_the_least_over_the_levels(tmp_path, slope, worst_level):
    # gain 3 at 0.9 V, so 4 at the worst level and 2 at the other end
    figures, log = run_loop(tmp_path, stand_in(3.0, slope))
    assert figures["gain_margin_db"] == pytest.approx(margin_db(4.0), abs=0.05), log
    levels = dict(re.findall(r"(?m)^out (\S+) V: phase -180 deg at \S+ Hz, gain margin (\S+) dB$", log))
    best_level = 1.8 - worst_level
    for level, gain in ((worst_level, 4.0), (0.9, 3.0), (best_level, 2.0)):
        assert float(levels[f"{level:g}"]) == pytest.approx(margin_db(gain), abs=0.05), level


@pytest.mark.parametrize("two_poles_above", [0.0, 1.0])
def test_phase_short_of_minus_180_at_any_level_gives_no_figure(tmp_path, two_poles_above):
    figures, log = run_loop(tmp_path, stand_in(2.0, two_poles_above=two_poles_above))
    assert "gain_margin_db" not in figures
    assert "phase_crossing_mhz" not in figures
    assert "no gain_margin_db" in log
    assert "out 1.15 V: no gain margin" in log
    assert "out 0.9 V: no gain margin" in log if two_poles_above == 0.0 else "out 0.9 V: phase -180 deg" in log
    assert "pm_deg" in figures


def test_second_unity_crossing_gives_no_positive_figure(tmp_path):
    # The phase crossing alone reads 12 dB, but the band-pass lifts the loop gain to 3 at PEAK_HZ.
    figures, log = run_loop(tmp_path, stand_in(2.0, peak_gain=3.0))
    assert figures["gain_margin_db"] <= 0, log
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(3.0), abs=0.05)
    assert "comes back to" in log


def test_missing_output_node_gives_no_figure(tmp_path):
    circuit = [line.replace("bout out ", "bout output ") for line in stand_in(2.0)]
    figures, _ = run_loop(tmp_path, circuit)
    assert "gain_margin_db" not in figures
