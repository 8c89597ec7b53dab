import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_sample_gain import FIRST_EDGE, PERIOD, SCRIPT, run, write_waveform

import sample_gain  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import biquad  # noqa: E402

DESIGN_CORNER_KHZ = biquad.corner_frequency() * 1e-3


def write_biquad(path, tones, stop, units=biquad.UNITS, sign=1.0, delay=0):
    """Ideal biquad on a sum of (frequency, amplitude) tones about 0.9 V, out held from early in each phase 2.

    C1a samples vin at each falling clk edge. Both integrators move early in phase 2, B on the v1 that C1b took
    in the phase 1 before, so out at the next rising edge follows H(z) from design/biquad.py. With delay, out
    moves that many periods late.
    """
    a, b, c, p, _ = biquad.coefficients(units)
    ratio = units["C3"] / units["C1b"]
    out, v1 = 0.9, 0.9 * ratio
    levels = [0.9] * (delay + 1)
    times, values = [0.0], [0.9]
    for k in range(1, int(stop / PERIOD) + 3):
        falling = FIRST_EDGE + (k - 0.5) * PERIOD
        vin = 0.9 + sum(amplitude * math.sin(2.0 * math.pi * frequency * falling) for frequency, amplitude in tones)
        out = p * out + b * v1
        v1 = v1 + a * vin - c * out
        levels.append(0.9 + sign * (out - 0.9))
        times += [falling, falling + 20e-9]
        values += [levels[-2 - delay], levels[-1 - delay]]

    times, values = np.array(times), np.array(values)
    keep = times < stop
    times = np.append(times[keep], stop)
    values = np.append(values[keep], values[keep][-1])
    return write_waveform(path, times, values)


def biquad_run(capsys, mode, path, *argv):
    return run(capsys, mode, "--product", "biquad", "--data", path, *argv)


# Tone

def test_tone_of_ideal_biquad(capsys, tmp_path):
    path = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    code, figures, error = biquad_run(capsys, "tone", path)

    assert code == 0, error
    assert figures["gain"] == pytest.approx(1.000259, abs=2e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["thd_dbc"] < -100.0
    assert figures["dc_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_tone_against_the_biquad_not_the_filter(capsys, tmp_path):
    path = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    code, figures, _ = biquad_run(capsys, "tone", path, "--frequency", 1e3)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert 100.0 * (figures["gain"] / sample_gain.ideal_gain(1e3, PERIOD) - 1.0) == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("scale, error_pct", [(0.5, -50.0), (2.0, 100.0)])
def test_tone_gain_error_scales(capsys, tmp_path, scale, error_pct):
    path = write_biquad(tmp_path / "tone.data", [(1e3, 0.25 * scale)], 1.3e-3)
    code, figures, _ = biquad_run(capsys, "tone", path)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(error_pct, abs=1e-3)


# Corner from the 10 kHz tone's gain and phase

def test_corner_of_ideal_biquad(capsys, tmp_path):
    path = write_biquad(tmp_path / "corner.data", [(10e3, 0.25)], 0.5e-3)
    code, figures, error = biquad_run(capsys, "corner", path)

    p, k = biquad.coefficients()[3:]
    assert code == 0, error
    assert figures["p"] == pytest.approx(p, abs=1e-5)
    assert figures["k"] == pytest.approx(k, abs=1e-5)
    assert figures["fc_khz"] == pytest.approx(DESIGN_CORNER_KHZ, abs=1e-3)
    assert figures["fc_khz"] == pytest.approx(9.982, abs=1e-3)


@pytest.mark.parametrize("changed", [{"C2": 15}, {"CA": 30}, {"C1b": 12, "C3": 12}])
def test_corner_follows_the_units(capsys, tmp_path, changed):
    units = {**biquad.UNITS, **changed}
    path = write_biquad(tmp_path / "corner.data", [(10e3, 0.25)], 0.5e-3, units=units)
    code, figures, _ = biquad_run(capsys, "corner", path)

    p, k = biquad.coefficients(units)[3:]
    assert code == 0
    assert figures["p"] == pytest.approx(p, abs=1e-4)
    assert figures["k"] == pytest.approx(k, abs=1e-4)
    assert figures["fc_khz"] == pytest.approx(biquad.corner_frequency(units) * 1e-3, abs=1e-3)
    assert abs(figures["fc_khz"] - DESIGN_CORNER_KHZ) > 0.05


def test_inverted_output_has_no_corner(capsys, tmp_path):
    path = write_biquad(tmp_path / "corner.data", [(10e3, 0.25)], 0.5e-3, sign=-1.0)
    code, figures, error = biquad_run(capsys, "corner", path)

    assert code != 0
    assert not figures
    assert "not a stable low-pass" in error


# Near the corner the gain alone fixes the -3 dB point, so a wrong phase shows in p and k rather than in it.
@pytest.mark.parametrize("case, argv", [({"delay": 1}, []), ({}, ["--first-edge", FIRST_EDGE + 0.5 * PERIOD])])
def test_corner_phase_moves_p_and_k(capsys, tmp_path, case, argv):
    path = write_biquad(tmp_path / "corner.data", [(10e3, 0.25)], 0.5e-3, **case)
    code, figures, _ = biquad_run(capsys, "corner", path, *argv)

    p, k = biquad.coefficients()[3:]
    assert code == 0
    assert abs(figures["p"] - p) > 0.1
    assert abs(figures["k"] - k) > 0.04


def test_corner_formula_against_the_design(capsys):
    p, k = biquad.coefficients()[3:]
    response = complex(biquad.response([10e3])[0])

    assert sample_gain.biquad_poles(response, 10e3, PERIOD) == pytest.approx((p, k), abs=1e-12)
    assert sample_gain.biquad_corner(p, k) == pytest.approx(biquad.corner_frequency(), rel=1e-9)


# 5 kHz and 20 kHz together

def test_pair_of_ideal_biquad(capsys, tmp_path):
    path = write_biquad(tmp_path / "pair.data", [(5e3, 0.125), (20e3, 0.125)], 0.7e-3)
    code, figures, error = biquad_run(capsys, "pair", path)

    assert code == 0, error
    assert figures["gain_db_5k"] == pytest.approx(-0.230, abs=1e-3)
    assert figures["gain_db_20k"] == pytest.approx(-11.691, abs=1e-3)
    assert figures["gain_error_db_5k"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_error_db_20k"] == pytest.approx(0.0, abs=1e-4)
    assert figures["residual_uv"] < 10.0


@pytest.mark.parametrize("low, high, error_5k, error_20k", [
    (0.0625, 0.125, -6.0206, 0.0),
    (0.125, 0.0625, 0.0, -6.0206),
])
def test_pair_tells_the_tones_apart(capsys, tmp_path, low, high, error_5k, error_20k):
    path = write_biquad(tmp_path / "pair.data", [(5e3, low), (20e3, high)], 0.7e-3)
    code, figures, _ = biquad_run(capsys, "pair", path)

    assert code == 0
    assert figures["gain_error_db_5k"] == pytest.approx(error_5k, abs=1e-3)
    assert figures["gain_error_db_20k"] == pytest.approx(error_20k, abs=1e-3)


def test_pair_without_its_second_tone_fails(capsys, tmp_path):
    path = write_biquad(tmp_path / "pair.data", [(5e3, 0.125)], 0.7e-3)
    code, figures, error = biquad_run(capsys, "pair", path)

    assert code != 0
    assert not figures
    assert "20000 Hz" in error


def test_pair_off_its_frequency_fails_the_residual(capsys, tmp_path):
    path = write_biquad(tmp_path / "pair.data", [(5e3, 0.125), (25e3, 0.125)], 0.7e-3)
    code, figures, error = biquad_run(capsys, "pair", path)

    assert code != 0
    assert not figures
    assert "residual" in error


def test_pair_needs_whole_periods_of_both(capsys, tmp_path):
    path = write_biquad(tmp_path / "pair.data", [(5e3, 0.125), (20e3, 0.125)], 0.7e-3)
    code, _, error = biquad_run(capsys, "pair", path, "--second-frequency", 12.5e3, "--stop", 0.62e-3)

    assert code != 0
    assert "whole periods" in error


# Product checks

def test_biquad_needs_its_clock(capsys, tmp_path):
    path = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    code, _, error = biquad_run(capsys, "tone", path, "--period", 12.5e-6)

    assert code != 0
    assert "period" in error


def test_filter_has_no_pair_mode(capsys):
    with pytest.raises(SystemExit):
        sample_gain.parse_arguments(["pair"])
    assert "no pair mode" in capsys.readouterr().err


# Summing nodes in phase 1

def write_summing(path, lows, names=("v(xdut.vga)", "v(xdut.vgb)"), stop=1.3e-3, phase2_low=-0.4, early_low=-0.5):
    """Summing nodes at 0 V that dip to their lows in one phase 1, to phase2_low in every phase 2 and to
    early_low in a phase 1 before the window."""
    time = np.arange(0.0, stop + 1e-12, 50e-9)
    position = (time - FIRST_EDGE) / PERIOD
    phase2 = np.abs(position - np.floor(position) - 0.75) < 0.2
    columns = []
    for column, low in enumerate(lows):
        value = np.where(phase2, phase2_low, 0.0)
        dip = np.abs(time - (FIRST_EDGE + (60 + 7 * column) * PERIOD + 2e-6)) < 0.2e-6
        value[dip] = low
        value[np.abs(time - (FIRST_EDGE + 10 * PERIOD + 1e-6)) < 0.2e-6] = early_low
        columns.append(value)
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{v:.9e}" for v in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lows", [(-0.12, -0.08), (-0.05, -0.14)])
def test_summing_lows_in_phase_1(capsys, tmp_path, lows):
    tone = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    summing = write_summing(tmp_path / "summing.data", lows)
    code, figures, error = biquad_run(capsys, "tone", tone, "--summing", summing)

    assert code == 0, error
    assert figures["vga_low_v"] == pytest.approx(lows[0], abs=1e-9)
    assert figures["vgb_low_v"] == pytest.approx(lows[1], abs=1e-9)


def test_summing_columns_keep_their_names(capsys, tmp_path):
    tone = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    summing = write_summing(tmp_path / "summing.data", (-0.12, -0.08), names=("v(xdut.vgb)", "v(xdut.vga)"))
    code, figures, _ = biquad_run(capsys, "tone", tone, "--summing", summing)

    assert code == 0
    assert figures["vgb_low_v"] == pytest.approx(-0.12, abs=1e-9)
    assert figures["vga_low_v"] == pytest.approx(-0.08, abs=1e-9)


def test_summing_phase_lows():
    time = np.array([0.0, 5e-6, 7e-6, 10e-6, 12e-6, 15e-6, 17e-6, 20e-6, 22e-6, 25e-6])
    values = np.array([-1.0, 0.0, -0.1, -0.2, -0.9, 0.0, -0.3, 0.0, -0.8, 0.0])[:, None]

    assert sample_gain.phase1_lows(time, values, 5e-6, 10e-6, 5e-6, 25e-6)[0] == pytest.approx(-0.3)
    assert sample_gain.phase1_lows(time, values, 5e-6, 10e-6, 5e-6, 15e-6)[0] == pytest.approx(-0.2)
    with pytest.raises(sample_gain.MeasurementError, match="does not reach"):
        sample_gain.phase1_lows(time, values, 5e-6, 10e-6, 5e-6, 35e-6)


def test_summing_missing_file_fails(capsys, tmp_path):
    tone = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    code, figures, error = biquad_run(capsys, "tone", tone, "--summing", tmp_path / "absent.data")

    assert code != 0
    assert not figures
    assert "no such file" in error


@pytest.mark.parametrize("names, stop, message", [
    (("v(xdut.vga)", "i(vdd)"), 1.3e-3, "not a node voltage"),
    (("v(xdut.vga)", "v(xdut.vgb)"), 1.1e-3, "does not reach"),
])
def test_summing_garbled_file_fails(capsys, tmp_path, names, stop, message):
    tone = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    summing = write_summing(tmp_path / "summing.data", (-0.1, -0.1), names=names, stop=stop)
    code, figures, error = biquad_run(capsys, "tone", tone, "--summing", summing)

    assert code != 0
    assert not figures
    assert message in error


def test_summing_short_line_fails(capsys, tmp_path):
    tone = write_biquad(tmp_path / "tone.data", [(1e3, 0.25)], 1.3e-3)
    summing = write_summing(tmp_path / "summing.data", (-0.1, -0.1))
    lines = summing.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2])
    summing.write_text("\n".join(lines) + "\n")
    code, _, error = biquad_run(capsys, "tone", tone, "--summing", summing)

    assert code != 0
    assert "columns" in error


# As the sign-off command runs it

def test_command_line_in_run_folder(tmp_path):
    write_biquad(tmp_path / "out.txt", [(1e3, 0.25)], 1.3e-3)
    write_summing(tmp_path / "summing.txt", (-0.11, -0.07))
    result = subprocess.run([sys.executable, str(SCRIPT), "tone", "--product", "biquad", "--summing", "summing.txt"],
                            cwd=SCRIPT.parents[1], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)

    assert result.returncode == 0, result.stderr
    assert re.search(r"^gain_error_pct = -?\d", result.stdout, re.MULTILINE)
    assert re.search(r"^vga_low_v = -0\.11$", result.stdout, re.MULTILINE)
    assert re.search(r"^vgb_low_v = -0\.07$", result.stdout, re.MULTILINE)
