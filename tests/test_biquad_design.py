import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import biquad  # noqa: E402


def test_chosen_units_meet_the_response():
    assert biquad.dc_gain() == pytest.approx(1.0, abs=1e-12)
    assert biquad.corner_frequency() == pytest.approx(10e3, rel=0.005)
    q, _ = biquad.pole_q(*biquad.coefficients()[3:])
    assert q == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_ideal_pair_is_three_db_down_at_the_corner():
    p, k = biquad.ideal_coefficients()
    units = {"C1a": 1, "C4": 1, "CA": 1 / k, "C1b": 1, "C2": p, "C3": 1 - p}
    assert biquad.corner_frequency(units) == pytest.approx(10e3, rel=1e-6)
    assert biquad.pole_q(p, k)[0] == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_difference_equations_follow_the_transfer_function():
    # a tone through the difference equations against |H| at the same frequency
    a, b, c, p, _ = biquad.coefficients()
    frequency, count = 2e3, 2000
    n = np.arange(count)
    vin = np.sin(2 * np.pi * frequency * (n - 0.5) / biquad.SAMPLE_RATE)
    out, v1 = np.zeros(count), np.zeros(count)
    for k in range(1, count):
        out[k] = p * out[k - 1] + b * v1[k - 1]
        v1[k] = v1[k - 1] + a * vin[k] - c * out[k]
    tail = out[count // 2:]
    assert np.ptp(tail) / 2 == pytest.approx(abs(biquad.response([frequency])[0]), rel=2e-3)


def test_dc_gain_follows_c1a_over_c4():
    units = dict(biquad.UNITS, C1a=20)
    assert biquad.dc_gain(units) == pytest.approx(2.0, rel=1e-12)
    units = dict(biquad.UNITS, C4=20)
    assert biquad.dc_gain(units) == pytest.approx(0.5, rel=1e-12)


def test_step_settles_to_the_input_with_v1_at_out():
    out, v1 = biquad.step()
    assert out[-1] == pytest.approx(1.15, abs=1e-6)
    assert v1[-1] == pytest.approx(1.15, abs=1e-6)
    assert out.max() > 1.15


def test_real_poles_are_refused():
    with pytest.raises(ValueError):
        biquad.pole_q(0.1, 0.0)
