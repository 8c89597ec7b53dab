import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import long_tone  # noqa: E402
import sample_gain  # noqa: E402
from test_sample_gain import write_waveform  # noqa: E402

PERIOD = 10e-6
FIRST_EDGE = 5e-6


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def write_distorted(path, second, third, stop=20.6e-3):
    """Samples of 0.9 + 0.3 sin at 1 kHz with given second and third harmonics, held through each period."""
    edges = FIRST_EDGE + PERIOD * np.arange(int(stop / PERIOD) + 1)
    phase = 2 * math.pi * 1e3 * edges
    levels = 0.9 + 0.3 * np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase)
    times = np.column_stack([edges, edges + PERIOD - 2e-9]).ravel()
    values = np.repeat(levels, 2)
    keep = times <= stop
    return write_waveform(path, times[keep], values[keep])


def test_known_harmonics():
    index = np.arange(2000)
    phase = 2 * math.pi * 20 * index / 2000
    samples = np.sin(phase) + 1e-3 * np.sin(2 * phase + 1.0) + 2e-4 * np.cos(5 * phase)

    levels = long_tone.harmonic_levels(samples, 20)

    assert levels[2] == pytest.approx(-60.0, abs=1e-6)
    assert levels[5] == pytest.approx(20 * math.log10(2e-4), abs=1e-6)
    assert levels[3] < -250.0 and levels[4] < -250.0


def test_harmonic_above_nyquist_folds():
    # 7 samples a period: the fourth harmonic falls on bin 4 * 3 = 12, which folds to 21 - 12 = 9
    index = np.arange(21)
    samples = np.sin(2 * math.pi * 3 * index / 21) + 1e-2 * np.sin(2 * math.pi * 12 * index / 21)

    levels = long_tone.harmonic_levels(samples, 3)

    assert levels[4] == pytest.approx(-40.0, abs=1e-6)
    assert levels[3] == pytest.approx(-40.0, abs=1e-6)


def test_samples_of_the_whole_record(tmp_path, capsys):
    write_distorted(tmp_path / "out.txt", 0.3 * 10 ** (-80 / 20), 0.3 * 10 ** (-86 / 20))

    assert long_tone.main(["--data", str(tmp_path / "out.txt")]) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["samples"] == 2000
    assert printed["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert printed["hd3_dbc"] == pytest.approx(-86.0, abs=0.01)
    assert printed["thd_dbc"] == pytest.approx(10 * math.log10(1e-8 + 10 ** -8.6), abs=0.01)
    assert printed["gain"] == pytest.approx(1.0, abs=1e-6)


def test_harmonics_in_both_orders(tmp_path, capsys):
    write_distorted(tmp_path / "out.txt", 0.3 * 10 ** (-86 / 20), 0.3 * 10 ** (-80 / 20))

    assert long_tone.main(["--data", str(tmp_path / "out.txt")]) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["hd2_dbc"] == pytest.approx(-86.0, abs=0.01)
    assert printed["hd3_dbc"] == pytest.approx(-80.0, abs=0.01)


def test_short_record_fails(tmp_path, capsys):
    write_distorted(tmp_path / "out.txt", 1e-4, 1e-4, stop=2.5e-3)

    assert long_tone.main(["--data", str(tmp_path / "out.txt")]) == 1
    assert "long_tone:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["non_numeric.data", "header_only.data", "three_columns.data", "absent.data"])
def test_garbled_or_missing_waveform_fails(name, capsys):
    assert long_tone.main(["--data", str(CASES / name)]) == 1
    assert "long_tone:" in capsys.readouterr().err


def test_partial_periods_fail():
    with pytest.raises(sample_gain.MeasurementError):
        long_tone.harmonic_levels(np.ones(2001), 20)
    with pytest.raises(sample_gain.MeasurementError):
        long_tone.harmonic_levels(np.zeros(2000), 20)
