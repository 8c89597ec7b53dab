import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "sample_gain.py"

sys.path.insert(0, str(SCRIPT.parent))

import sample_gain  # noqa: E402

PERIOD = 10e-6
FIRST_EDGE = 5e-6
POLE = 12.0 / 22.0


def write_response(path, frequency, stop, amplitude=0.25, pole=POLE, scale=1.0, sign=1.0,
                   first_edge=FIRST_EDGE, phase1_scale=None):
    """Ideal filter, (C2 + C3) y(n) = C2 y(n-1) + C1 x(n-1/2), with C1 = C3 and the output held.

    C1 samples vin at each falling clk edge, and out moves to the new value early in phase 2.
    With phase1_scale set, out leaves that value during phase 1, so only a read-out at the
    end of phase 2 sees the filter.
    """
    times, values = [0.0], [0.9]
    level = output = 0.9
    for k in range(1, int(stop / PERIOD) + 3):
        falling = first_edge + (k - 0.5) * PERIOD
        rising = falling + 0.5 * PERIOD
        vin = 0.9 + sign * amplitude * math.sin(2.0 * math.pi * frequency * falling)
        output = pole * output + (1.0 - pole) * vin
        times += [falling, falling + 20e-9]
        values += [level, output]
        level = output
        if phase1_scale is not None:
            level = 0.9 + phase1_scale * (output - 0.9)
            times += [rising, rising + 10e-9]
            values += [output, level]

    times, values = np.array(times), 0.9 + scale * (np.array(values) - 0.9)
    keep = times < stop
    times = np.append(times[keep], stop)
    values = np.append(values[keep], np.interp(stop, times[:-1], values[keep]))

    return write_waveform(path, times, values)


def write_waveform(path, times, values):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [" time                     v(out)                  "]
    lines += [f" {t:.15e}  {v:.15e} " for t, v in zip(times, values)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = sample_gain.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, captured.err


@pytest.fixture
def tone(tmp_path):
    return write_response(tmp_path / "tone.data", 1e3, 2.5e-3)


@pytest.fixture
def corner(tmp_path):
    return write_response(tmp_path / "corner.data", 10e3, 1.3e-3)


# Known answers

def test_ideal_values():
    assert sample_gain.ideal_gain(1e3, PERIOD) == pytest.approx(0.9948, abs=1e-4)
    assert sample_gain.corner_frequency(POLE, PERIOD) == pytest.approx(9.96e3, abs=10.0)


@pytest.mark.parametrize("pole", [0.3, POLE, 0.8])
def test_pole_from_gain_matches_brentq(pole):
    gain = sample_gain.ideal_gain(10e3, PERIOD, pole)
    expected = brentq(lambda p: sample_gain.ideal_gain(10e3, PERIOD, p) - gain, 1e-9, 1.0 - 1e-9, xtol=1e-14)

    assert sample_gain.pole_from_gain(gain, 10e3, PERIOD) == pytest.approx(expected, abs=1e-10)
    assert sample_gain.pole_from_gain(gain, 10e3, PERIOD) == pytest.approx(pole, abs=1e-10)


def test_gain_above_one_has_no_pole():
    with pytest.raises(sample_gain.MeasurementError, match="outside"):
        sample_gain.pole_from_gain(1.02, 10e3, PERIOD)


def test_tone_of_ideal_filter(capsys, tone):
    code, figures, _ = run(capsys, "tone", "--data", tone)

    assert code == 0
    assert figures["gain"] == pytest.approx(0.99483, abs=2e-5)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=2e-3)


def test_corner_of_ideal_filter(capsys, corner):
    code, figures, _ = run(capsys, "corner", "--data", corner)

    assert code == 0
    assert figures["p"] == pytest.approx(POLE, abs=1e-4)
    assert figures["fc_khz"] == pytest.approx(9.957, abs=0.01)


def test_tone_frequency_from_the_run(capsys, tmp_path, monkeypatch):
    path = write_response(tmp_path / "tone5k.data", 5e3, 2.5e-3)
    monkeypatch.setenv("SIGNOFF_TONE_HZ", "5000.0")
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["gain"] == pytest.approx(sample_gain.ideal_gain(5e3, PERIOD), abs=2e-5)
    assert figures["gain"] == pytest.approx(0.8914, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=2e-3)

    monkeypatch.setenv("SIGNOFF_TONE_HZ", "1000.0")
    code, _, _ = run(capsys, "tone", "--data", path)
    assert code == 1


def test_half_amplitude(capsys, tmp_path):
    path = write_response(tmp_path / "half.data", 1e3, 2.5e-3, scale=0.5)
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_larger_pole_gives_lower_corner(capsys, tmp_path):
    path = write_response(tmp_path / "slow.data", 10e3, 1.3e-3, pole=0.6)
    code, figures, _ = run(capsys, "corner", "--data", path)

    assert code == 0
    assert figures["p"] == pytest.approx(0.6, abs=1e-4)
    assert figures["fc_khz"] == pytest.approx(sample_gain.corner_frequency(0.6, PERIOD) * 1e-3, abs=0.01)
    assert figures["fc_khz"] == pytest.approx(8.31, abs=0.01)


def test_amplitude_argument_scales_gain(capsys, tmp_path):
    path = write_response(tmp_path / "large.data", 1e3, 2.5e-3, amplitude=0.3)
    code, figures, _ = run(capsys, "tone", "--data", path, "--amplitude", 0.3)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=2e-3)


# Phase, frequency and clock edge

def test_sign_flip_keeps_the_gain(capsys, tmp_path, tone):
    flipped = write_response(tmp_path / "flipped.data", 1e3, 2.5e-3, sign=-1.0)
    _, straight, _ = run(capsys, "tone", "--data", tone)
    code, inverted, _ = run(capsys, "tone", "--data", flipped)

    assert code == 0
    assert inverted["gain"] == pytest.approx(straight["gain"], rel=1e-6)


@pytest.mark.parametrize("mode, frequency, stop", [("tone", 1.25e3, 2.5e-3), ("corner", 12.5e3, 1.3e-3)])
def test_wrong_frequency_fails_the_residual(capsys, tmp_path, mode, frequency, stop):
    path = write_response(tmp_path / "wrong.data", frequency, stop)
    code, figures, error = run(capsys, mode, "--data", path)

    assert code != 0
    assert not figures
    assert "residual" in error


def test_reads_the_end_of_phase_two(capsys, tmp_path):
    path = write_response(tmp_path / "phase1.data", 1e3, 2.5e-3, phase1_scale=0.5)
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=2e-3)

    # Read-outs ahead of the falling edges see the phase-1 level instead.
    code, figures, _ = run(capsys, "tone", "--data", path, "--first-edge", FIRST_EDGE + 0.5 * PERIOD)
    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(-50.0, abs=0.5)


def test_read_out_lead_is_before_the_edge(capsys, tmp_path):
    path = write_response(tmp_path / "phase1.data", 1e3, 2.5e-3, phase1_scale=0.5)
    code, figures, _ = run(capsys, "tone", "--data", path, "--first-edge", FIRST_EDGE + 10e-9)

    assert code == 0
    assert figures["gain_error_pct"] < -5.0

    code, _, error = run(capsys, "tone", "--data", path, "--lead=-5e-9")
    assert code != 0
    assert "lead" in error


def test_clock_edges_follow_first_edge(capsys, tmp_path):
    path = write_response(tmp_path / "late.data", 1e3, 2.5e-3, first_edge=3e-6, phase1_scale=0.5)
    code, figures, _ = run(capsys, "tone", "--data", path, "--first-edge", 3e-6)

    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=2e-3)


# Window

def test_tone_window_is_the_last_two_periods():
    readouts = sample_gain.readout_times(1e3, PERIOD, FIRST_EDGE, 5e-9, 0.0, 2.5e-3, 2)

    assert len(readouts) == 200
    assert readouts[-1] == pytest.approx(2.495e-3 - 5e-9)
    assert readouts[0] == pytest.approx(0.505e-3 - 5e-9)
    assert np.diff(readouts) == pytest.approx(PERIOD)


def test_corner_window_takes_whole_periods_after_the_start():
    readouts = sample_gain.readout_times(10e3, PERIOD, FIRST_EDGE, 5e-9, 0.3e-3, 1.3e-3, 0)

    assert len(readouts) == 100
    assert readouts[0] == pytest.approx(0.305e-3 - 5e-9)
    assert readouts[-1] == pytest.approx(1.295e-3 - 5e-9)


def test_frequency_off_the_clock_grid_fails():
    with pytest.raises(sample_gain.MeasurementError, match="whole number"):
        sample_gain.readout_times(1.3e3, PERIOD, FIRST_EDGE, 5e-9, 0.0, 2.5e-3, 2)


def test_window_longer_than_the_run_fails(capsys, tone):
    code, _, error = run(capsys, "tone", "--data", tone, "--periods", 30)

    assert code != 0
    assert "fewer than" in error


# Garbled inputs

def test_missing_file_fails(capsys, tmp_path):
    code, figures, error = run(capsys, "tone", "--data", tmp_path / "absent.data")

    assert code != 0
    assert not figures
    assert "no such file" in error


@pytest.mark.parametrize("case, message", [
    ("header_only.data", "header only"),
    ("non_numeric.data", "not numeric"),
    ("three_columns.data", "columns"),
])
def test_garbled_file_fails(capsys, case, message):
    code, figures, error = run(capsys, "tone", "--data", CASES / case)

    assert code != 0
    assert not figures
    assert message in error


def test_empty_file_fails(capsys, tmp_path):
    path = tmp_path / "empty.data"
    path.write_text("")
    code, _, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert "empty" in error


def test_nan_fails(capsys, tmp_path, tone):
    path = tmp_path / "nan.data"
    path.write_text(tone.read_text().replace("9.000000000000000e-01", "nan", 1))
    code, _, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert "nan" in error


def test_short_run_fails(capsys, tmp_path):
    path = write_response(tmp_path / "short.data", 1e3, 2.0e-3)
    code, figures, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert not figures
    assert "does not reach" in error


def test_too_few_samples_fails(capsys, tmp_path):
    time = np.linspace(0.0, 2.5e-3, 60)
    value = 0.9 + 0.25 * np.sin(2.0 * math.pi * 1e3 * time)
    path = write_waveform(tmp_path / "coarse.data", time, value)
    code, figures, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert not figures
    assert "too few" in error


def test_flat_output_fails(capsys, tmp_path):
    time = np.linspace(0.0, 2.5e-3, 5001)
    path = write_waveform(tmp_path / "flat.data", time, np.full_like(time, 0.9))
    code, _, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert "not a 1000 Hz tone" in error


def test_time_going_backwards_fails(capsys, tmp_path, tone):
    lines = tone.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "backwards.data"
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(capsys, "tone", "--data", path)

    assert code != 0
    assert "time axis" in error


# As the sign-off command runs it

def test_command_line_in_run_folder(tmp_path):
    write_response(tmp_path / "out.txt", 10e3, 1.3e-3)
    result = subprocess.run([sys.executable, str(SCRIPT), "corner"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)

    assert result.returncode == 0, result.stderr
    assert re.search(r"^fc_khz = 9\.9\d+$", result.stdout, re.MULTILINE)


def test_command_line_without_data_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "tone"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


# Distortion and DC error of the tone

def write_tone(path, harmonics=(), offset=0.9, amplitude=0.25, frequency=1e3, stop=2.5e-3):
    """A continuous tone with added harmonics, given as (order, level in dBc, phase in rad)."""
    time = np.linspace(0.0, stop, 50001)
    value = offset + amplitude * np.sin(2.0 * math.pi * frequency * time)
    for order, level, phase in harmonics:
        value += amplitude * 10.0 ** (level / 20.0) * np.sin(2.0 * math.pi * order * frequency * time + phase)
    return write_waveform(path, time, value)


@pytest.mark.parametrize("level", [-50.0, -60.0, -80.0])
def test_thd_of_one_harmonic(capsys, tmp_path, level):
    path = write_tone(tmp_path / "hd2.data", [(2, level, 0.3)])
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(level, abs=0.05)


def test_thd_sums_the_harmonics(capsys, tmp_path):
    path = write_tone(tmp_path / "hd23.data", [(2, -66.0, 0.0), (3, -70.0, 1.0), (7, -75.0, 2.0)])
    code, figures, _ = run(capsys, "tone", "--data", path)

    expected = 10.0 * math.log10(10.0 ** -6.6 + 10.0 ** -7.0 + 10.0 ** -7.5)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(-64.1, abs=0.1)


def test_thd_of_a_clean_filter_output(capsys, tone):
    code, figures, _ = run(capsys, "tone", "--data", tone)

    assert code == 0
    assert figures["thd_dbc"] < -120.0


def test_thd_ignores_tones_between_harmonics(capsys, tmp_path):
    path = write_tone(tmp_path / "between.data", [(2.5, -40.0, 0.0)])
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["thd_dbc"] < -100.0


def test_thd_needs_whole_periods():
    samples = 0.9 + 0.25 * np.sin(2.0 * math.pi * np.arange(151) / 100.0)
    with pytest.raises(sample_gain.MeasurementError, match="whole tone periods"):
        sample_gain.thd_dbc(samples, 2)


@pytest.mark.parametrize("shift", [3e-3, -3e-3])
def test_dc_error_keeps_its_sign(capsys, tmp_path, shift):
    path = write_tone(tmp_path / "offset.data", offset=0.9 + shift)
    code, figures, _ = run(capsys, "tone", "--data", path)

    assert code == 0
    assert figures["dc_error_mv"] == pytest.approx(1e3 * shift, abs=1e-3)


def test_dc_error_is_against_the_input_level(capsys, tmp_path):
    path = write_tone(tmp_path / "level.data", offset=0.8)
    code, figures, _ = run(capsys, "tone", "--data", path, "--offset", 0.8)

    assert code == 0
    assert figures["dc_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_dc_error_of_the_ideal_filter(capsys, tone):
    code, figures, _ = run(capsys, "tone", "--data", tone)

    assert code == 0
    assert figures["dc_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_corner_prints_no_distortion(capsys, corner):
    code, figures, _ = run(capsys, "corner", "--data", corner)

    assert code == 0
    assert "thd_dbc" not in figures
    assert "dc_error_mv" not in figures
