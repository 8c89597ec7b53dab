import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sc_biquad as model  # noqa: E402
import sc_filter  # noqa: E402

A, B, C, P, K = model.biquad.coefficients()
A_A, A_B = 44 / 24, 41 / 26
G = 12 / 26


def mean_square(transfer):
    """Sum of squares of an impulse response, as the mean of |H|^2 over the unit circle."""
    inverse = np.exp(-2j * np.pi * np.arange(1 << 16) / (1 << 16))
    denominator = 1 - (1 + P - K) * inverse + P * inverse**2
    return float(np.mean(np.abs(transfer(inverse) / denominator) ** 2))


def filter_opamp(**changes):
    values = dict(dc_gain=1e5, gbw=1.2e6, beta=0.58, omega0=2 * math.pi * 4e6, xi0=0.6,
                  slew_rise=3e6, slew_fall=3e6, offset=0.0)
    values.update(changes)
    return sc_filter.OpAmp(**values)


def first_order(bandwidth, slew_rate=1e12):
    """A loop whose pole pair is far above its bandwidth, so that it settles as e^(-K t)."""
    return model.Loop(bandwidth, 1e6 * bandwidth, 0.7, slew_rate, slew_rate)


# Difference equations

def test_ideal_step_is_the_design_step():
    out, v1 = model.sampled_output(40, x=[1.15] * 40, out_start=0.65, v1_start=0.65)
    design_out, design_v1 = model.ideal_step()

    assert out == pytest.approx(design_out, abs=1e-15)
    assert v1 == pytest.approx(design_v1, abs=1e-15)


def test_held_offsets_at_dc():
    periods = 300
    out_a, _ = model.sampled_output(periods, e_a=[1e-3] * periods)
    out_b, _ = model.sampled_output(periods, e_b=[1e-3] * periods)

    assert out_a[-1] == pytest.approx(2e-3, rel=1e-9)
    assert out_b[-1] == pytest.approx(0.0, abs=1e-12)


def test_inverse_betas():
    assert model.inverse_betas() == pytest.approx((A_A, A_B), rel=1e-12)


# Noise gains, against the transfer functions

def test_held_gain_of_a():
    expected = mean_square(lambda inverse: B * (A_A - 1) * inverse) / A_A**2

    assert model.held_noise_gain_a() == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.270806, rel=1e-5)


def test_held_gain_of_b():
    expected = mean_square(lambda inverse: (A_B - P * inverse) * (1 - inverse)) / A_B**2

    assert model.held_noise_gain_b() == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.209925, rel=1e-5)


def test_phase1_gains():
    assert model.sampled_noise_gain() == pytest.approx(math.sqrt(mean_square(lambda inverse: B * (1 - inverse))),
                                                       rel=1e-9)
    assert model.phase1_noise_gain() == pytest.approx(
        math.sqrt(mean_square(lambda inverse: G * (1 - inverse) ** 2)), rel=1e-9)
    assert model.sampled_noise_gain() == pytest.approx(0.665436, rel=1e-5)
    assert model.phase1_noise_gain() == pytest.approx(0.628584, rel=1e-5)


def test_ktc_noise():
    unit, boltzmann = 0.2e-12, 1.380649e-23
    on_vga = 2 * 20 * unit / (24 * unit) ** 2 * mean_square(lambda inverse: B * inverse)
    on_vgb = 45 * unit / (26 * unit) ** 2 * mean_square(lambda inverse: 1 - inverse)

    assert model.ktc_output_noise(27) == pytest.approx(math.sqrt(boltzmann * 300.15 * (on_vga + on_vgb)), rel=1e-9)
    assert model.ktc_output_noise(27) == pytest.approx(61.000e-6, rel=1e-4)
    assert model.ktc_output_noise(85) == pytest.approx(66.633e-6, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.ktc_output_noise(-300)


def test_total_in_both_orders():
    forward = model.total_output_noise(120e-6, 60e-6, 110e-6, 55e-6, 27)
    backward = model.total_output_noise(110e-6, 55e-6, 120e-6, 60e-6, 27)

    assert forward == pytest.approx(158.272e-6, rel=1e-5)
    assert backward == pytest.approx(164.871e-6, rel=1e-5)
    assert model.total_output_noise(0, 0, 0, 0, 27) == pytest.approx(model.ktc_output_noise(27), rel=1e-12)


@pytest.mark.parametrize("figures", [(-1e-6, 0, 0, 0), (0, math.nan, 0, 0), (0, 0, math.inf, 0)])
def test_bad_noise_figure_fails(figures):
    with pytest.raises(model.ModelError):
        model.total_output_noise(*figures, 27)


# Loops

def test_first_order_step_error():
    loop = first_order(2e6)
    time = np.array([0.0, 1e-6, 2e-6])

    assert loop.step_error(time) == pytest.approx(np.exp(-2e6 * time), rel=1e-4)


def test_step_error_of_a_pole_pair_is_the_filter_model():
    opamp = filter_opamp()
    loop = model.Loop(opamp.loop_bandwidth, opamp.omega0, opamp.xi0, 1e6, 1e6)
    alpha, xi, omega_n = opamp.closed_loop()
    time = np.linspace(0.0, 2e-6, 41)

    expected = sc_filter.settling_remainder(opamp, 0.0, 1e-3, 0.0, (alpha, xi, omega_n))
    assert loop.step_error(0.0) == pytest.approx(1.0, abs=1e-12)
    assert expected == pytest.approx(1e-3, rel=1e-12)
    for moment in time[1:]:
        assert 1e-3 * loop.step_error(moment) == pytest.approx(
            sc_filter.settling_remainder(opamp, 0.0, 1e-3, moment, (alpha, xi, omega_n)), abs=1e-12)


def test_unstable_loop_fails():
    loop = model.Loop(2 * math.pi * 10e6, 2 * math.pi * 5e6, 0.1, 1e6, 1e6)
    with pytest.raises(model.ModelError):
        loop.step_error(1e-6)


def test_loops_without_input_capacitance():
    opamp = filter_opamp(beta=22 / 32)
    a_loop, b_loop = model.phase2_loops(opamp)

    assert a_loop.loop_bandwidth == pytest.approx(2 * math.pi * 1.2e6 * 24 / 44, rel=1e-12)
    assert b_loop.loop_bandwidth == pytest.approx(2 * math.pi * 1.2e6 * 26 / 41, rel=1e-12)

    # loads in pF: the filter's 10.2 + 4.4 s 2, A's 0.135 + 4.8 s 4, B's 10.2 + 2 s 6.8 + 5.2 s 3
    filter_load = 10.2 + 4.4 * 2 / 6.4
    a_load = 0.135 + 4.8 * 4 / 8.8
    b_load = 10.2 + 2 * 6.8 / 8.8 + 5.2 * 3 / 8.2
    assert a_loop.omega0 == pytest.approx(opamp.omega0 * math.sqrt(filter_load / a_load), rel=1e-9)
    assert b_loop.xi0 == pytest.approx(0.6 * math.sqrt(filter_load / b_load), rel=1e-9)


def test_input_capacitance_from_the_filter_beta():
    assert model.input_capacitance(0.55) == pytest.approx(4.4e-12 / 0.55 - 6.4e-12, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.input_capacitance(0.7)


# Settling of one phase 2

def test_b_alone_settles_as_its_loop():
    bandwidth = 3e6
    loops = (first_order(1e3 * bandwidth), first_order(bandwidth))
    start = 1.0 / (1.0 - model.kick_share())

    time = model.period_settling_time(loops, start, 1.2, 0.9, 0.9 - C * 0.2, 250e-6)

    assert time == pytest.approx(math.log(0.2 / 250e-6) / bandwidth, abs=2e-9)


def test_a_settles_behind_b():
    bandwidth = 2e6
    loops = (first_order(bandwidth), first_order(1e3 * bandwidth))
    start = 1.0 / (1.0 - model.kick_share())

    time = model.period_settling_time(loops, start, 1.0, 0.9, 1.0, 250e-6)

    assert time == pytest.approx(math.log(0.1 / 250e-6) / bandwidth, abs=2e-9)


@pytest.mark.parametrize("rise, fall, rising_slower", [(1e6, 4e6, True), (4e6, 1e6, False)])
def test_slewing_takes_the_rate_of_its_direction(rise, fall, rising_slower):
    bandwidth = 4e6
    b_loop = model.Loop(bandwidth, 1e6 * bandwidth, 0.7, rise, fall)
    loops = (first_order(1e3 * bandwidth), b_loop)
    start = 0.9 / (1.0 - model.kick_share())

    rising = model.period_settling_time(loops, start, 1.3, 0.9, 0.9, 250e-6)
    falling = model.period_settling_time(loops, 1.3 / (1.0 - model.kick_share()), 0.9, 0.9, 0.9, 250e-6)

    slow, fast = min(rise, fall), max(rise, fall)
    linear = slow / bandwidth
    expected_slow = (0.4 - linear) / slow + math.log(linear / 250e-6) / bandwidth
    assert (rising > falling) == rising_slower
    assert max(rising, falling) == pytest.approx(expected_slow, abs=3e-9)
    assert fast / bandwidth > 0.4
    assert min(rising, falling) == pytest.approx(math.log(0.4 / 250e-6) / bandwidth, abs=3e-9)


def test_a_beyond_its_slew_rate_fails():
    loops = (first_order(4e6, slew_rate=0.1e6), first_order(4e6))
    with pytest.raises(model.ModelError, match="slew"):
        model.period_settling_time(loops, 1.0, 1.0, 0.5, 1.0, 250e-6)


def test_unsettled_phase_fails():
    loops = (first_order(0.1e6), first_order(4e6))
    with pytest.raises(model.ModelError, match="not within"):
        model.period_settling_time(loops, 1.0 / (1.0 - model.kick_share()), 1.0, 0.9, 1.0, 250e-6)


def test_step_settling_of_a_fitted_opamp():
    time = model.step_settling_time(filter_opamp())

    assert 0.5e-6 < time < model.PHASE2_TIME
    assert model.step_settling_time(filter_opamp(gbw=0.6e6)) > 1.5 * time
