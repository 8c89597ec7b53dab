import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def edge(k):
    """Rising clk edge k of the whole-filter benches, in seconds."""
    return 5e-6 + 10e-6 * (k - 1)


def control_block(deck):
    text = (BENCHES / deck).read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert match, f"{deck} has no .control block"
    return match.group(0)


def pwl(points):
    pairs = [f"{time:.12g} {value:.12g}" for time, value in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def run_measure(tmp_path, deck, sources, stop):
    """The deck's own .control block run on PWL sources that stand in for its circuit's nodes."""
    lines = [f"* measure of {deck} on known signals"]
    lines += [f"v{node} {node} 0 {pwl(points)}" for node, points in sources.items()]
    lines += [f".tran 50n {stop:.12g}", control_block(deck), ".end"]
    return run_deck(tmp_path / "measure.sp", lines)


def run_deck(path, lines):
    """Figures that ngspice prints as 'name = number' for a deck written from its lines, and its whole output."""
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, result.stdout + result.stderr


# buffer: test pin against out at the end of phase 2

def buffer_pin(phase2_error, phase1_error, drift=0.0, out=1.1):
    """Pin levels that differ from out by one error in phase 2 and another in phase 1, moving by drift a period."""
    points = [(0.0, out)]
    for k in range(1, 21):
        rise, fall = edge(k), edge(k) + 5e-6
        shift = drift * k
        points += [(rise + 1e-9, out + phase1_error + shift), (fall, out + phase1_error + shift),
                   (fall + 1e-9, out + phase2_error + shift), (rise + 10e-6, out + phase2_error + shift)]
    return points


@pytest.mark.parametrize("phase2_mv", [-0.3, 0.45])
def test_buffer_error_is_read_at_the_end_of_phase_2(tmp_path, phase2_mv):
    sources = {"out": [(0.0, 1.1), (200e-6, 1.1)], "test_pin": buffer_pin(phase2_mv * 1e-3, 0.6e-3)}
    figures, log = run_measure(tmp_path, "buffer_mode.inc", sources, 200e-6)
    assert figures["error_mv"] == pytest.approx(phase2_mv, abs=1e-3), log


def test_buffer_pin_still_moving_gives_no_figure(tmp_path):
    sources = {"out": [(0.0, 1.1), (200e-6, 1.1)], "test_pin": buffer_pin(-0.3e-3, -0.3e-3, drift=0.05e-3)}
    figures, log = run_measure(tmp_path, "buffer_mode.inc", sources, 200e-6)
    assert "error_mv" not in figures
    assert "no error_mv" in log


def test_buffer_short_run_gives_no_figure(tmp_path):
    sources = {"out": [(0.0, 1.1), (200e-6, 1.1)], "test_pin": buffer_pin(-0.3e-3, 0.6e-3)}
    figures, _ = run_measure(tmp_path, "buffer_mode.inc", sources, 190e-6)
    assert "error_mv" not in figures


# hold_walk: the largest of four walks

READINGS = [edge(k) - 5e-9 for k in (7, 47, 87, 95, 135, 175)]


def held_out(walks_mv, start=1.15, released=1.149, away=1.0):
    """out at its held levels only within 1 us of each reading, and away from them in between."""
    hold_far, hold_near, buffer_far, buffer_near = (walk * 1e-3 for walk in walks_mv)
    levels = [start, start + hold_far, start + hold_far + hold_near, released, released + buffer_far,
              released + buffer_far + buffer_near]
    points = [(0.0, away)]
    for reading, level in zip(READINGS, levels):
        points += [(reading - 1e-6, away), (reading - 1e-6 + 1e-9, level), (reading + 1e-6, level),
                   (reading + 1e-6 + 1e-9, away)]
    return points


@pytest.mark.parametrize("walks, largest", [
    ((0.5, -0.1, 0.2, 0.3), 0.5),
    ((0.1, -0.4, 0.2, 0.3), 0.4),
    ((0.1, 0.2, -0.7, 0.3), 0.7),
    ((0.1, 0.2, 0.3, -0.6), 0.6),
])
def test_hold_walk_takes_the_largest_walk(tmp_path, walks, largest):
    figures, log = run_measure(tmp_path, "hold_walk.sp", {"out": held_out(walks)}, 1745e-6)
    assert figures["walk_mv"] == pytest.approx(largest, abs=1e-3), log
    names = ["hold_far_walk_mv", "hold_near_walk_mv", "buffer_far_walk_mv", "buffer_near_walk_mv"]
    for name, walk in zip(names, walks):
        assert figures[name] == pytest.approx(walk, abs=1e-3), name


def test_hold_walk_short_run_gives_no_figure(tmp_path):
    figures, _ = run_measure(tmp_path, "hold_walk.sp", {"out": held_out((0.1, 0.2, 0.3, 0.4))}, 1700e-6)
    assert "walk_mv" not in figures


# dc_level: mean of the settled samples against 0.9 V

def dc_out(error_mv, jitter=4e-6, early_mv=10.0, decay=None):
    """out at 0.9 V plus early_mv up to edge 16 and error_mv from then on, with a sample-to-sample jitter.

    With decay, out still approaches that level from 5 mV above, by the given factor a period.
    """
    points = [(0.0, 0.9 + early_mv * 1e-3)]
    for k in range(17, 21):
        level = 0.9 + error_mv * 1e-3 + jitter * (-1) ** k
        if decay is not None:
            level += 5e-3 * decay ** (k - 16)
        points += [(edge(k) - 8e-6, points[-1][1]), (edge(k) - 8e-6 + 1e-9, level)]
    return points + [(195e-6, points[-1][1])]


@pytest.mark.parametrize("error_mv", [2.5, -3.0])
def test_dc_error_is_the_mean_of_the_last_four_samples(tmp_path, error_mv):
    figures, log = run_measure(tmp_path, "dc_level.sp", {"out": dc_out(error_mv)}, 195e-6)
    assert figures["error_mv"] == pytest.approx(error_mv, abs=1e-3), log


def test_dc_output_still_settling_gives_no_figure(tmp_path):
    figures, log = run_measure(tmp_path, "dc_level.sp", {"out": dc_out(2.5, decay=0.9)}, 195e-6)
    assert "error_mv" not in figures
    assert "no error_mv" in log


def test_dc_short_run_gives_no_figure(tmp_path):
    figures, _ = run_measure(tmp_path, "dc_level.sp", {"out": dc_out(2.5)}, 190e-6)
    assert "error_mv" not in figures


@pytest.mark.parametrize("deck, stop, figure", [
    ("buffer_mode.inc", 200e-6, "error_mv"),
    ("hold_walk.sp", 1745e-6, "walk_mv"),
    ("dc_level.sp", 195e-6, "error_mv"),
])
def test_missing_output_node_gives_no_figure(tmp_path, deck, stop, figure):
    sources = {"output": [(0.0, 0.9), (stop, 0.9)], "test_pin": [(0.0, 0.9), (stop, 0.9)]}
    figures, _ = run_measure(tmp_path, deck, sources, stop)
    assert figure not in figures
