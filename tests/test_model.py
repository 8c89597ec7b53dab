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


def test_harmonic_levels_in_both_orders():
    index = np.arange(4096)
    phase = 2 * math.pi * 41 * index / 4096
    record = np.sin(phase) + 1e-4 * np.cos(2 * phase) + 2e-4 * np.sin(3 * phase)

    levels = model.harmonic_levels(record, 41)

    assert levels[2] == pytest.approx(-80.0, abs=1e-6)
    assert levels[3] == pytest.approx(20 * math.log10(2e-4), abs=1e-6)
    with pytest.raises(model.ModelError):
        model.harmonic_levels(np.sin(2 * math.pi * 4 * np.arange(16) / 16), 4, orders=(3,))
    with pytest.raises(model.ModelError):
        model.harmonic_levels(np.where(index == 7, np.nan, record), 41)


# Summing node

UNITS = 0.2e-12
LEVELS = (0.6, 0.75, 0.9, 1.05, 1.2)


def ideal_period(out_before, sample, charge=0.0, cv_before=0.0, cv_after=0.0):
    """out at the end of phase 2 after one period with vg at zero, and charge in coulombs reaching vg."""
    return (12 * UNITS * out_before + 10 * UNITS * sample + 12 * UNITS * (cv_after - cv_before) - charge) / (22 * UNITS)


def test_period_without_charge_balances():
    after = ideal_period(0.8, 0.95)

    assert model.period_charge(0.8, 0.0, 0.0, after, 0.0, 0.0, 0.95) == pytest.approx(0.0, abs=1e-15)


def test_period_charge_of_one_femtocoulomb():
    after = ideal_period(0.8, 0.95, charge=1e-15)
    doubled = ideal_period(0.8, 0.95, charge=2e-15)

    assert model.period_charge(0.8, 0.0, 0.0, after, 0.0, 0.0, 0.95) == pytest.approx(1e-15 / 4.4e-12, rel=1e-9)
    assert model.period_charge(0.8, 0.0, 0.0, doubled, 0.0, 0.0, 0.95) == pytest.approx(2e-15 / 4.4e-12, rel=1e-9)


def test_cv_exchange_is_no_charge():
    # Cv brings -1 mV from the last phase 1 and leaves at +0.5 mV, which moves out and is not lost charge
    after = ideal_period(0.8, 0.95, cv_before=-1e-3, cv_after=0.5e-3)

    assert model.period_charge(0.8, 0.0, -1e-3, after, 0.0, 0.5e-3, 0.95) == pytest.approx(0.0, abs=1e-15)
    assert model.period_charge(0.8, 0.0, 0.5e-3, after, 0.0, -1e-3, 0.95) == pytest.approx(
        -2 * 12 * 1.5e-3 / 22, rel=1e-9)


def test_summing_node_offset_of_the_op_amp_is_no_charge():
    # vg sits at the offset through the whole period, which the balance carries as C1 + C3 times it
    offset = 0.2e-3
    after = 0.95 + (10 + 10) / 10 * offset
    before = 0.95 + (10 + 10) / 10 * offset

    assert model.period_charge(before, offset, offset, after, offset, offset, 0.95) == pytest.approx(0.0, abs=1e-15)


def test_summing_node_passes_through_its_levels():
    charges = (1e-6, 2e-6, 0.0, -3e-6, 5e-6)
    phase1 = (-5e-4, -4e-4, -3e-4, -2e-4, 1e-4)
    slope_charges = (20e-9, 24e-9, 27e-9, 24e-9, 21e-9)
    node = model.SummingNode(LEVELS, charges, phase1, slope_charges)

    assert [node.charge(level) for level in LEVELS] == pytest.approx(charges, abs=1e-15)
    assert [node.phase1_level(level) for level in LEVELS] == pytest.approx(phase1, abs=1e-15)
    assert [node.slope_charge(level) for level in LEVELS] == pytest.approx(slope_charges, abs=1e-20)


def test_charge_slope_of_a_straight_charge():
    node = model.SummingNode(LEVELS, [3e-6 * level for level in LEVELS], [0.0] * 5, [0.0] * 5)

    assert node.charge_slope(0.7) == pytest.approx(3e-6, rel=1e-6)


@pytest.mark.parametrize("levels, charges, phase1, slope_charges", [
    ((0.6, 0.9, 0.9), (0, 0, 0), (0, 0, 0), (0, 0, 0)),
    ((1.2, 0.9, 0.6), (0, 0, 0), (0, 0, 0), (0, 0, 0)),
    ((0.6, 0.9, 1.2), (0, 0), (0, 0, 0), (0, 0, 0)),
    ((0.6, 0.9, 1.2), (0, 0, 0), (0, 0, 0), (0, 0)),
    ((0.6, 0.9, 1.2), (0, float("nan"), 0), (0, 0, 0), (0, 0, 0)),
    ((0.6, 0.9, 1.2), (0, 0, 0), (0, 0, 0), (0, float("inf"), 0)),
    ((0.9,), (0,), (0,), (0,)),
])
def test_garbled_summing_node_fails(levels, charges, phase1, slope_charges):
    with pytest.raises(model.ModelError):
        model.SummingNode(levels, charges, phase1, slope_charges)


def test_level_outside_the_measured_ones_fails():
    node = model.SummingNode((0.6, 0.9, 1.2), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0))

    assert node.charge(1.205) == 0.0
    with pytest.raises(model.ModelError):
        node.charge(1.25)
    with pytest.raises(model.ModelError):
        node.phase1_level(0.5)
    with pytest.raises(model.ModelError):
        node.slope_charge(1.3)


def second_harmonic(samples):
    return model.harmonic_levels(samples, 41)[2]


def fundamental_at_out():
    omega = 2 * math.pi * 41 / 4096
    return 0.3 * (10 / 22) / abs(1 - 12 / 22 * np.exp(-1j * omega))


def test_square_law_charge_gives_its_second_harmonic():
    # q = a (y - 0.9)^2 each period reaches out through -1/(1 - p z^-1)
    amplitude = fundamental_at_out()
    response = 1 / abs(1 - 12 / 22 * np.exp(-2j * 2 * math.pi * 41 / 4096))
    curve = [(level - 0.9) ** 2 for level in LEVELS]
    nodes = [model.SummingNode(LEVELS, [scale * value for value in curve], [0.0] * 5, [0.0] * 5)
             for scale in (1e-4, 2e-4)]
    tones = [model.tone_samples(opamp(), 0.3, 41, 4096, node=node) for node in nodes]

    expected = 20 * math.log10(1e-4 * amplitude / 2 * response)
    assert second_harmonic(tones[0]) == pytest.approx(expected, abs=0.05)
    assert second_harmonic(tones[1]) - second_harmonic(tones[0]) == pytest.approx(6.02, abs=0.05)


def test_cv_carries_the_change_of_its_phase1_level():
    # v1 = c (y - 0.9)^2 reaches out as Cv/(C2 + C3) (1 - z^-1)/(1 - p z^-1), a high-pass
    amplitude = fundamental_at_out()
    second = np.exp(-2j * 2 * math.pi * 41 / 4096)
    response = 12 / 22 * abs(1 - second) / abs(1 - 12 / 22 * second)
    node = model.SummingNode(LEVELS, [0.0] * 5, [1e-3 * (level - 0.9) ** 2 for level in LEVELS], [0.0] * 5)

    samples = model.tone_samples(opamp(), 0.3, 41, 4096, node=node)

    assert second_harmonic(samples) == pytest.approx(20 * math.log10(1e-3 * amplitude / 2 * response), abs=0.05)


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


def test_lag_that_grows_with_the_level_gives_a_third_harmonic():
    # T(x) x' = c (x - 0.9)^2 A w cos: the part c A^3 w cos(3 theta)/4 reaches out through -1/(1 - p z^-1)
    omega = 2 * math.pi * 41 / 4096
    third = abs(1 - 12 / 22 * np.exp(-3j * omega))
    slope = 0.3 * omega / 10e-6
    tones = [model.tone_samples(opamp(), 0.3, 41, 4096, node=model.SummingNode(
        LEVELS, [0.0] * 5, [0.0] * 5, [scale * (level - 0.9) ** 2 for level in LEVELS])) for scale in (1e-6, 2e-6)]
    levels = [model.harmonic_levels(tone, 41) for tone in tones]

    expected = 20 * math.log10(1e-6 * 0.3**2 * slope / 4 / third / fundamental_at_out())
    assert levels[0][3] == pytest.approx(expected, abs=0.05)
    assert levels[0][2] < expected - 40
    assert levels[1][3] - levels[0][3] == pytest.approx(6.02, abs=0.05)


# Period deck

PERIOD_LEVELS = [0.6, 0.6, 0.75, 0.75, 0.9, 0.9, 1.05, 1.05, 1.2, 1.2]
PERIOD_SLOPES = [1885, -1885] * 5
LAG = 0.022


def period_log(charge, phase1, slope_charge, slopes=PERIOD_SLOPES, offset=1.5e-4):
    """The period deck's printout for a node whose still charge, phase-1 level and charge per slope are given.

    out is held LAG behind a rising input and ahead of a falling one, as the filter's lag holds it.
    """
    lines = []
    for case, (level, slope) in enumerate(zip(PERIOD_LEVELS, slopes)):
        held = level - LAG * math.copysign(1.0, slope)
        after = (32 * offset - 12 * offset + 12 * held + 10 * level
                 - 22 * (charge(held) + slope_charge(level) * slope)) / 22
        values = {"input": level, "slope": slope, "out_2_uv": 1e6 * (held - level), "vg_2_uv": 1e6 * offset,
                  "cv_2_uv": 1e6 * phase1(held), "out_3_uv": 1e6 * (after - level), "vg_3_uv": 1e6 * offset,
                  "cv_3_uv": 1e6 * phase1(held)}
        lines += [f"{name}_{case} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def charge_curve(level):
    return 2e-6 + 30e-6 * (level - 0.9) ** 2


def phase1_curve(level):
    return -5e-4 + 2e-4 * (level - 0.9) ** 2


def lag_curve(level):
    return 25e-9 - 40e-9 * (level - 0.9) ** 2


def test_summing_node_from_the_period_deck():
    node = bench.summing_node(period_log(charge_curve, phase1_curve, lag_curve))

    assert node.levels == pytest.approx((0.6, 0.75, 0.9, 1.05, 1.2), abs=1e-9)
    assert node.charges == pytest.approx([charge_curve(level) for level in node.levels], abs=2e-8)
    assert node.phase1 == pytest.approx([phase1_curve(level) for level in node.levels], abs=1e-7)
    assert node.slope_charges == pytest.approx([lag_curve(level) for level in node.levels], rel=1e-3)


def test_slopes_in_either_order():
    swapped = [-1885, 1885] * 5
    node = bench.summing_node(period_log(charge_curve, phase1_curve, lag_curve, slopes=swapped))

    assert node.slope_charges == pytest.approx([lag_curve(level) for level in node.levels], rel=1e-3)


def test_period_deck_without_a_falling_input_fails():
    with pytest.raises(bench.BenchError, match="rising and one falling"):
        bench.summing_node(period_log(charge_curve, phase1_curve, lag_curve, slopes=[1885] * 10))


def test_period_deck_with_a_case_missing_fails():
    text = period_log(charge_curve, phase1_curve, lag_curve)

    with pytest.raises(bench.BenchError):
        bench.summing_node("\n".join(line for line in text.splitlines() if not line.startswith("cv_3_uv_4 ")))
    with pytest.raises(bench.BenchError):
        bench.summing_node(text.replace("vg_2_uv_2 = ", "vg_2_uv_2 = x"))


def test_failed_measure_fails_the_run():
    text = (CASES / "model_period_failed.log").read_text()

    with pytest.raises(bench.BenchError, match="failed"):
        bench.check_run("period", text)
    bench.check_run("period", "end_rise_error_mv = -0.106127\nerror_rise = 1\n")
    with pytest.raises(bench.BenchError):
        bench.check_run("period", "Error: no such vector out_3\n")
