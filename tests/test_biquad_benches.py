import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import biquad  # noqa: E402
import biquad_loop_a  # noqa: E402
import biquad_modes  # noqa: E402
import biquad_startup  # noqa: E402
from test_bench_measures import run_deck  # noqa: E402


def run_script(script, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                            text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


# modes: samples of an ideal biquad through the deck's schedule

def input_for(k, step_edge):
    """The input that the phase 1 ahead of sample k takes, as the modes deck's sources and modes set it."""
    edge = k - 1
    if edge >= step_edge:
        return biquad_modes.STEP_HIGH
    if edge >= 44:
        return biquad_modes.STEP_LOW
    if edge >= biquad_modes.HOLD_EDGES[0]:
        return biquad_modes.HOLD_INPUT
    if edge >= biquad_modes.BUFFER_EDGES[0]:
        return biquad_modes.BUFFER_INPUT
    return biquad_modes.NORMAL_LEVEL


def ideal_modes(step_sequence=None, buffer_v1_drift=0.0, pin_error=0.0, step_edge=60, stop_edge=73):
    """Waveforms of an ideal biquad through the modes deck's schedule, each sample held for its period."""
    a, b, c, p, _ = biquad.coefficients()
    buffer = range(biquad_modes.BUFFER_EDGES[0], biquad_modes.BUFFER_EDGES[1] + 1)
    hold = range(biquad_modes.HOLD_EDGES[0], biquad_modes.HOLD_EDGES[1] + 1)
    out, v1 = {}, {}
    out_now = v1_now = biquad_modes.NORMAL_LEVEL
    for k in range(1, stop_edge + 1):
        if k in buffer:
            v1_now += buffer_v1_drift
        elif k not in hold:
            out_now = p * out_now + b * v1_now
            v1_now = v1_now + a * input_for(k, step_edge) - c * out_now
        out[k], v1[k] = out_now, v1_now
    for j, value in enumerate(step_sequence or []):
        out[step_edge + j] = value

    time, columns = [], {name: [] for name in biquad_modes.COLUMNS[1:]}
    for k in range(1, stop_edge + 1):
        start = biquad_modes.edge(k - 1) + 15e-9
        end = biquad_modes.edge(k) - biquad_modes.LEAD
        pin = out[k] + pin_error if k in buffer else biquad_modes.NORMAL_LEVEL
        for moment, select in ((start, 1.8 if k == step_edge + 1 else 0.0), (end, 0.0)):
            time.append(moment)
            columns["v(out)"].append(out[k])
            columns["v(test_pin)"].append(pin)
            columns["v(xdut.v1)"].append(v1[k])
            columns["v(xdut.sel_h)"].append(select)
    return time, columns


def write_modes(path, time, columns, header=None):
    names = header or list(biquad_modes.COLUMNS)
    rows = [" ".join(names)]
    rows += [" ".join(f"{value:.12e}" for value in (moment, *(columns[name][i] for name in biquad_modes.COLUMNS[1:])))
             for i, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_ideal_biquad_passes_every_mode_check(tmp_path):
    write_modes(tmp_path / "modes.txt", *ideal_modes())
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code == 0, log
    assert figures["failures"] == 0, log
    assert figures["checks"] == 24
    assert abs(figures["step_error_mv"]) < 0.5
    assert abs(figures["after_release_error_mv"]) < 1e-6


def test_first_order_step_fails_the_reference_step(tmp_path):
    pole = 0.5455
    first_order = [1.15 - 0.5 * pole ** max(j - 1, 0) if j else 0.65 for j in range(13)]
    write_modes(tmp_path / "modes.txt", *ideal_modes(step_sequence=first_order))
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code == 0, log
    assert figures["failures"] >= 3, log
    assert "check failed: reference step sample" in log
    assert abs(figures["step_error_mv"]) > 20


@pytest.mark.parametrize("drift, failures", [(0.4e-3, 1), (-0.4e-3, 1), (0.1e-3, 0)])
def test_v1_moving_while_buffered_fails_its_hold(tmp_path, drift, failures):
    write_modes(tmp_path / "modes.txt", *ideal_modes(buffer_v1_drift=drift))
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code == 0, log
    assert ("check failed: buffer mode holds v1" in log) == bool(failures), log


@pytest.mark.parametrize("pin_mv", [3.0, -3.0])
def test_test_pin_off_out_in_buffer_mode_fails(tmp_path, pin_mv):
    write_modes(tmp_path / "modes.txt", *ideal_modes(pin_error=pin_mv * 1e-3))
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert figures["failures"] == 1, log
    assert "check failed: buffer mode drives the test pin" in log


def test_worst_release_error_is_kept_with_its_sign():
    errors = {"buffer": 2e-3, "hold": -3e-3}
    assert 1e3 * max(errors.values(), key=abs) == pytest.approx(-3.0)
    assert 1e3 * max(reversed(list(errors.values())), key=abs) == pytest.approx(-3.0)


def test_modes_without_a_step_gives_no_figure(tmp_path):
    write_modes(tmp_path / "modes.txt", *ideal_modes(step_edge=200))
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code != 0
    assert "failures" not in figures
    assert "never selected" in log


def test_modes_short_run_gives_no_figure(tmp_path):
    write_modes(tmp_path / "modes.txt", *ideal_modes(stop_edge=70))
    code, figures, log = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code != 0 and "failures" not in figures, log


@pytest.mark.parametrize("header", [None, ["time", "v(out)", "v(xdut.v1)", "v(test_pin)", "v(xdut.sel_h)"]])
def test_modes_missing_or_garbled_file_gives_no_figure(tmp_path, header):
    if header:
        write_modes(tmp_path / "modes.txt", *ideal_modes(), header=header)
    code, figures, _ = run_script("biquad_modes.py", "--data", str(tmp_path / "modes.txt"))
    assert code != 0 and "failures" not in figures


# loop of op-amp A: three equal poles, whose margins are known in closed form

POLE_HZ = 100e3


def three_poles(gain, frequency):
    return gain / (1 + 1j * frequency / POLE_HZ) ** 3


def phase_margin(gain):
    return 180.0 - 3.0 * math.degrees(math.atan(math.sqrt(gain ** (2.0 / 3.0) - 1.0)))


def gain_margin(gain):
    return 20.0 * math.log10(8.0 / gain)


def write_loop(folder, gains, frequency=None):
    """Both injections' files for each level, with loop gains[level][phase] split equally between them."""
    frequency = np.logspace(1, math.log10(200e6), 400) if frequency is None else frequency
    for level in biquad_loop_a.LEVELS:
        voltage, current = [frequency], [frequency]
        for phase in biquad_loop_a.PHASES:
            ratio = 2.0 * three_poles(gains[level][phase], frequency) + 1.0
            inn, vga, through = np.ones_like(ratio), -ratio, ratio / (1.0 + ratio)
            voltage += [inn.real, inn.imag, vga.real, vga.imag]
            current += [through.real, through.imag]
        for name, columns, data in (("voltage", biquad_loop_a.VOLTAGE_COLUMNS, voltage),
                                    ("current", biquad_loop_a.CURRENT_COLUMNS, current)):
            rows = [" ".join(["frequency", *columns])]
            rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(*data)]
            (folder / f"loop_a_{name}_{level}").write_text("\n".join(rows) + "\n")


def uniform(gain):
    return {level: {"2": gain, "1": gain} for level in biquad_loop_a.LEVELS}


@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_loop_margins_of_three_equal_poles(tmp_path, gain):
    write_loop(tmp_path, uniform(gain))
    code, figures, log = run_script("biquad_loop_a.py", "--folder", str(tmp_path))
    assert code == 0, log
    assert figures["pm_deg"] == pytest.approx(phase_margin(gain), abs=0.2), log
    assert figures["gain_margin_db"] == pytest.approx(gain_margin(gain), abs=0.05), log


@pytest.mark.parametrize("phase2, phase1", [(2.0, 4.0), (4.0, 2.0)])
def test_loop_margin_is_the_least_over_phases_and_levels(tmp_path, phase2, phase1):
    gains = uniform(1.5)
    gains["1.15"] = {"2": phase2, "1": phase1}
    write_loop(tmp_path, gains)
    code, figures, log = run_script("biquad_loop_a.py", "--folder", str(tmp_path))
    assert code == 0, log
    assert figures["pm_deg"] == pytest.approx(phase_margin(4.0), abs=0.2), log
    assert figures["gain_margin_db"] == pytest.approx(gain_margin(4.0), abs=0.05), log
    worse = "2" if phase2 > phase1 else "1"
    assert figures[f"pm_phase{worse}_deg"] == pytest.approx(phase_margin(4.0), abs=0.2)


def test_loop_phase_short_of_minus_180_gives_no_figure(tmp_path):
    write_loop(tmp_path, uniform(4.0), frequency=np.logspace(1, 5.1, 200))
    code, figures, log = run_script("biquad_loop_a.py", "--folder", str(tmp_path))
    assert code != 0 and "pm_deg" not in figures
    assert "-180" in log


def test_loop_without_feedback_gives_no_figure(tmp_path):
    write_loop(tmp_path, uniform(-0.5))
    code, figures, log = run_script("biquad_loop_a.py", "--folder", str(tmp_path))
    assert code != 0 and "pm_deg" not in figures, log


def test_loop_missing_file_gives_no_figure(tmp_path):
    write_loop(tmp_path, uniform(4.0))
    (tmp_path / "loop_a_current_0.9").unlink()
    code, figures, _ = run_script("biquad_loop_a.py", "--folder", str(tmp_path))
    assert code != 0 and "pm_deg" not in figures


# start-up: first-order rises with known 1% times

def write_startup(folder, delays, targets=None, end=60e-6, start_level=0.0):
    """Each current rises from start_level after its delay with a 1 us time constant."""
    targets = targets or {"ibias_a": 5e-6, "ibias_b": 5e-6, "amp_a": 118e-6, "amp_b": 118e-6, "bias": 2e-6}
    time = np.arange(0.0, end, 20e-9)
    names = biquad_startup.CURRENTS
    columns = []
    for name in names:
        rise = np.where(time > delays[name], 1.0 - np.exp(-(time - delays[name]) / 1e-6), 0.0)
        columns.append(targets[name] * (start_level + (1.0 - start_level) * rise))
    rows = [" ".join(["time", *names])] + [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    (folder / "targets.txt").write_text(" ".join(["scale", *names]) + "\n"
                                        + " ".join(f"{value:.12e}" for value in [targets["ibias_a"]]
                                                   + [targets[name] for name in names]) + "\n")


SETTLE = 1e-6 * math.log(100.0)


@pytest.mark.parametrize("amp_a, amp_b", [(8e-6, 11e-6), (11e-6, 8e-6)])
def test_startup_is_the_latest_op_amp(tmp_path, amp_a, amp_b):
    write_startup(tmp_path, {"ibias_a": 4e-6, "ibias_b": 5e-6, "amp_a": amp_a, "amp_b": amp_b, "bias": 0.0})
    code, figures, log = run_script("biquad_startup.py", "--folder", str(tmp_path))
    assert code == 0, log
    assert figures["startup_us"] == pytest.approx(1e6 * (11e-6 + SETTLE), abs=0.03), log
    assert figures["amp_a_startup_us"] == pytest.approx(1e6 * (amp_a + SETTLE), abs=0.03)
    assert figures["bias_startup_us"] == pytest.approx(1e6 * (5e-6 + SETTLE), abs=0.03)


def test_startup_late_bias_output_sets_the_figure(tmp_path):
    write_startup(tmp_path, {"ibias_a": 4e-6, "ibias_b": 14e-6, "amp_a": 8e-6, "amp_b": 9e-6, "bias": 0.0})
    code, figures, log = run_script("biquad_startup.py", "--folder", str(tmp_path))
    assert figures["startup_us"] == pytest.approx(1e6 * (14e-6 + SETTLE), abs=0.03), log


def test_startup_not_settled_by_the_end_gives_no_figure(tmp_path):
    write_startup(tmp_path, {"ibias_a": 4e-6, "ibias_b": 5e-6, "amp_a": 8e-6, "amp_b": 58e-6, "bias": 0.0})
    code, figures, log = run_script("biquad_startup.py", "--folder", str(tmp_path))
    assert code != 0 and "startup_us" not in figures
    assert "amp_b" in log


def test_startup_not_from_rest_gives_no_figure(tmp_path):
    write_startup(tmp_path, {name: 5e-6 for name in biquad_startup.CURRENTS}, start_level=0.5)
    code, figures, _ = run_script("biquad_startup.py", "--folder", str(tmp_path))
    assert code != 0 and "startup_us" not in figures


def test_startup_missing_targets_gives_no_figure(tmp_path):
    write_startup(tmp_path, {name: 5e-6 for name in biquad_startup.CURRENTS})
    (tmp_path / "targets.txt").unlink()
    code, figures, _ = run_script("biquad_startup.py", "--folder", str(tmp_path))
    assert code != 0 and "startup_us" not in figures


# power: the deck's own measure on known supply currents

def power_deck(biquad_ua, filter_ua, amp_ua, stop=205e-6):
    text = (ROOT / "benches" / "biquad_power.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return ["* measure of biquad_power.sp on known currents", "vdd vdd 0 1.8",
            "vbiquad vdd nb 0", f"ib nb 0 {biquad_ua}u", "vfilter vdd nf 0", f"if nf 0 {filter_ua}u",
            "vamp vdd na 0", f"ia na 0 {amp_ua}u", f".tran 50n {stop:.12g}", control, ".end"]


@pytest.mark.parametrize("biquad_ua, filter_ua, amp_ua", [(230.0, 120.0, 100.0), (210.0, 100.0, 120.0)])
def test_power_excess_is_the_biquad_over_filter_and_op_amp(tmp_path, biquad_ua, filter_ua, amp_ua):
    figures, log = run_deck(tmp_path / "power.sp", power_deck(biquad_ua, filter_ua, amp_ua))
    assert figures["power_uw"] == pytest.approx(1.8 * biquad_ua, rel=1e-4), log
    assert figures["filter_power_uw"] == pytest.approx(1.8 * filter_ua, rel=1e-4), log
    assert figures["amp_power_uw"] == pytest.approx(1.8 * amp_ua, rel=1e-4), log
    assert figures["excess_uw"] == pytest.approx(1.8 * (biquad_ua - filter_ua - amp_ua), abs=0.01), log


def test_power_short_run_gives_no_figure(tmp_path):
    figures, _ = run_deck(tmp_path / "power.sp", power_deck(230.0, 120.0, 100.0, stop=150e-6))
    assert "power_uw" not in figures and "excess_uw" not in figures
