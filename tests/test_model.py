import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import sc_filter as model  # noqa: E402
import model as bench  # noqa: E402

CASES = ROOT / "tests/cases"


def opamp(**changes):
    values = dict(dc_gain=1e5, gbw=1e6, beta=0.5, omega0=2 * math.pi * 200e6, xi0=0.7,
                  slew_rise=1e9, slew_fall=1e9, offset=0.0)
    values.update(changes)
    return model.OpAmp(**values)


# Loop and gain fits

def test_single_pole_gain():
    frequency = np.geomspace(0.1, 1e6, 141)
    gain = 2e5 / (1 + 1j * frequency / 5.0)

    dc_gain, pole, gbw = model.fit_open_loop(frequency, gain)

    assert dc_gain == pytest.approx(2e5, rel=1e-3)
    assert pole == pytest.approx(2 * math.pi * 5.0, rel=0.01)
    assert gbw == pytest.approx(1e6, rel=0.01)


def test_loop_fit_recovers_its_pole_pair():
    frequency = np.geomspace(1e3, 1e8, 201)
    omega = 2 * math.pi * frequency
    bandwidth, omega0, xi0 = 2 * math.pi * 0.7e6, 2 * math.pi * 3e6, 0.45
    loop_gain = bandwidth / (1j * omega * (1 - omega**2 / omega0**2 + 2j * xi0 * omega / omega0))

    fitted = model.fit_loop(frequency, loop_gain, (0.07e6, 1.4e6))

    assert fitted == pytest.approx((bandwidth, omega0, xi0), rel=1e-6)


def test_middlebrook_gives_the_loop_gain_whatever_the_loading():
    # a forward gain G into an op-amp input Zl from a network of impedance Zs
    gain, source, load = -40.0 + 3j, 1e3 - 2e3j, 5e3 - 9e4j
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source

    loop_gain = model.middlebrook_loop_gain(voltage_ratio, current_ratio)

    assert loop_gain == pytest.approx(gain * load / (source + load), rel=1e-12)
    assert abs(voltage_ratio - loop_gain) > 0.01 * abs(loop_gain)


def test_garbled_response_fails():
    with pytest.raises(model.ModelError):
        model.fit_open_loop([1.0, 2.0, 3.0], [1.0, np.nan, 1.0])
    with pytest.raises(model.ModelError):
        model.fit_open_loop([3.0, 2.0, 1.0], [3.0, 2.0, 1.0])
    with pytest.raises(model.ModelError):
        model.fit_loop([1.0, 2.0], [1.0, 1.0], (1.0, 2.0))


# Settling

def test_first_order_step():
    amplifier = opamp()
    rate = amplifier.loop_bandwidth

    time = model.settling_time(amplifier, 0.5, 250e-6)

    assert time == pytest.approx(math.log(0.5 / 250e-6) / rate, rel=0.01)


def test_slewing_comes_first():
    amplifier = opamp(slew_rise=1e6, slew_fall=4e6)
    rate = amplifier.loop_bandwidth
    linear = 1e6 / rate

    rising = model.settling_time(amplifier, 0.5, 250e-6, rising=True)
    falling = model.settling_time(amplifier, 0.5, 250e-6, rising=False)

    assert rising == pytest.approx((0.5 - linear) / 1e6 + math.log(linear / 250e-6) / rate, rel=0.01)
    assert rising > falling


def test_closed_loop_of_a_slow_pair():
    alpha, xi, omega_n = opamp(omega0=2 * math.pi * 2e6, xi0=0.5).closed_loop()
    roots = np.roots([1.0, (alpha + 2) * xi * omega_n, (1 + 2 * alpha * xi**2) * omega_n**2, alpha * xi * omega_n**3])
    cubic = np.roots([1 / (2 * math.pi * 2e6) ** 2, 2 * 0.5 / (2 * math.pi * 2e6), 1.0, 2 * math.pi * 0.5e6])

    assert sorted(roots, key=lambda r: (r.real, r.imag)) == pytest.approx(
        sorted(cubic, key=lambda r: (r.real, r.imag)), rel=1e-9)


def test_missing_parameter_fails():
    with pytest.raises(model.ModelError):
        opamp(slew_rise=float("nan"))
    with pytest.raises(model.ModelError):
        opamp(beta=-0.6)


# Distortion and noise

def test_distortion_of_a_known_second_harmonic():
    index = np.arange(4096)
    record = np.sin(2 * math.pi * 41 * index / 4096) + 1e-3 * np.sin(2 * math.pi * 82 * index / 4096 + 0.3)

    assert model.harmonic_distortion(record, 41) == pytest.approx(-60.0, abs=0.01)


def test_one_sided_loss_makes_even_harmonics():
    amplifier = opamp(gbw=1.1e6, beta=0.63, omega0=2 * math.pi * 3.8e6, xi0=0.5, slew_rise=2e6, slew_fall=2e6)
    clean = model.tone_samples(amplifier, 0.3, 41, 4096)
    lossy = model.tone_samples(amplifier, 0.3, 41, 4096, loss=model.ChargeLoss(-3e-4))
    spectrum = np.abs(np.fft.rfft(lossy - lossy.mean()))

    assert model.harmonic_distortion(clean, 41) < -200.0
    assert -110.0 < model.harmonic_distortion(lossy, 41) < -80.0
    assert spectrum[82] > 10 * spectrum[123]


def test_ktc_noise_of_c1_and_c3():
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * kt * 4e-12 / (4.4e-12) ** 2 / (1 - (12 / 22) ** 2))

    assert model.ktc_output_noise(27.0) == pytest.approx(expected, rel=1e-9)
    assert model.ktc_output_noise(27.0) == pytest.approx(49.4e-6, rel=0.01)
    with pytest.raises(model.ModelError):
        model.ktc_output_noise(-300.0)


# Bench input handling

def test_figures_are_read_and_checked():
    text = "step\nsettle_us = 1.5\nsettle_rise_us = 1.25\n"

    assert bench.read_figures(text, ["settle_us", "settle_rise_us"]) == {"settle_us": 1.5, "settle_rise_us": 1.25}
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, ["settle_fall_us"])
    with pytest.raises(bench.BenchError):
        bench.read_figures("settle_us = 1.5e\n", ["settle_us"])


def test_injection_columns(tmp_path):
    columns = bench.read_columns(CASES / "model_current_injection.txt", ["current_re", "current_im"])
    frequency, data = columns

    assert frequency.tolist() == [1.0, 10.0, 100.0]
    assert data["current_im"].tolist() == [-0.5, -0.25, 0.125]
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_current_injection.txt", ["current_im", "current_re"])
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_current_injection_garbled.txt", ["current_re", "current_im"])
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "absent.txt", ["current_re", "current_im"])


def test_deck_takes_the_corner_cells(tmp_path):
    deck = bench.deck_for(ROOT / "benches/model/slew.sp", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()

    assert lines[0].startswith("* ")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("../ip" in line for line in lines)
    (tmp_path / "bare.sp").write_text("* title\nv1 a 0 1\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.deck_for(tmp_path / "bare.sp", "h", "n")
