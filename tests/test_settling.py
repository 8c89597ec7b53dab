import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import settling  # noqa: E402
import size_opamp  # noqa: E402


# Published example

def test_published_example():
    design = settling.solve_settling(70.0, 0.60, 5e-4, 4e-6, 0.4, 0.24e6, beta=1.0)

    assert design.alpha == pytest.approx(1.056, abs=1e-3)
    assert design.xi == pytest.approx(0.478, abs=1e-3)
    assert design.w_ss == pytest.approx(16.7, abs=0.05)
    assert design.n == pytest.approx(5.69, abs=0.01)
    assert design.t_ss == pytest.approx(2.333e-6, rel=1e-3)
    assert design.gbw_min == pytest.approx(386e3, rel=0.05)
    assert design.gbw_min == pytest.approx(388e3, rel=2e-3)


def test_slewing_must_come_out_of_the_budget():
    design = settling.solve_settling(70.0, 0.60, 5e-4, 4e-6, 0.4, 0.24e6)
    whole_budget = settling.minimum_gbw(design.n, 1.0, 4e-6)

    assert whole_budget == pytest.approx(226e3, rel=5e-3)
    assert whole_budget < 0.7 * 386e3


# Settling error

@pytest.mark.parametrize("alpha, xi", [(1.0558, 0.4782), (0.8060, 0.4625), (2.5, 0.3)])
def test_error_matches_step_response(alpha, xi):
    system = signal.lti([alpha * xi], np.polymul([1.0, alpha * xi], [1.0, 2.0 * xi, 1.0]))
    w = np.linspace(0.0, 40.0, 4001)
    _, response = signal.step(system, T=w)

    assert settling.settling_error(0.0, alpha, xi) == pytest.approx(1.0, abs=1e-12)
    assert np.max(np.abs((1.0 - response) - settling.settling_error(w, alpha, xi))) < 1e-6


def test_settled_w_is_the_last_crossing():
    alpha, xi = settling.closed_loop_poles(70.0, 0.60)
    allowed = 5e-4
    w_ss = settling.settled_w(alpha, xi, allowed)

    w = np.linspace(0.0, w_ss, 20001)
    first_dip = w[np.argmax(np.abs(settling.settling_error(w, alpha, xi)) < allowed)]
    assert first_dip < 0.8 * w_ss

    assert abs(settling.settling_error(w_ss, alpha, xi)) == pytest.approx(allowed, rel=1e-6)
    after = np.linspace(w_ss + 1e-6, w_ss + 60.0, 60001)
    assert np.all(np.abs(settling.settling_error(after, alpha, xi)) <= allowed)


def test_time_constant_coefficient():
    assert settling.time_constant_coefficient(16.7, 1.056, 0.478) == pytest.approx(
        16.7 * 1.056 * 0.478 / (1.0 + 2.0 * 1.056 * 0.478**2))


# Mapping into the filter loop

def unity_amplifier(gbw=1e6):
    ratio = settling.crossover_ratio(65.0, 0.6)
    omega0 = 2.0 * math.pi * gbw / ratio
    return settling.NmcAmplifier.from_design(gbw, omega0, 0.6, 3e-12, 1e-12, 10e-12)


def test_mapping_to_the_same_loop_is_identity():
    phase_margin, xi0 = settling.map_open_loop(65.0, 0.6, 1.0, 10e-12, 1.0, 10e-12)

    assert phase_margin == pytest.approx(65.0, abs=1e-12)
    assert xi0 == pytest.approx(0.6, abs=1e-15)


def test_mapping_into_the_filter_loop():
    phase_margin, xi0 = settling.map_open_loop(65.0, 0.6, 1.0, 10e-12, 0.65, 11.5e-12)

    assert phase_margin > 65.0
    assert xi0 < 0.6
    assert phase_margin == pytest.approx(74.16, abs=0.05)
    assert xi0 == pytest.approx(0.6 * math.sqrt(10.0 / 11.5), rel=1e-12)


def test_mapping_agrees_with_the_polynomial():
    unity = unity_amplifier()
    filter_loop = unity.with_load(11.5e-12)
    phase_margin, xi0 = settling.map_open_loop(65.0, 0.6, 1.0, 10e-12, 0.65, 11.5e-12)

    assert unity.xi0 == pytest.approx(0.6, rel=1e-12)
    assert unity.closed_form_phase_margin(1.0) == pytest.approx(65.0, abs=1e-9)
    assert filter_loop.omega0 == pytest.approx(unity.omega0 * math.sqrt(10.0 / 11.5), rel=1e-12)
    assert filter_loop.xi0 == pytest.approx(xi0, rel=1e-12)
    assert filter_loop.closed_form_phase_margin(0.65) == pytest.approx(phase_margin, abs=1e-9)

    # A.7 takes the crossover at beta GBW, so the true margin sits a little lower.
    numerical = filter_loop.phase_margin(0.65)
    assert numerical > 65.0
    assert numerical == pytest.approx(phase_margin, abs=1.0)


def test_numerical_crossover_and_margin():
    amplifier = unity_amplifier().with_load(11.5e-12)
    omega = np.geomspace(1e5, 1e9, 400001)
    loop = amplifier.loop_gain(omega, 0.65)
    index = np.argmin(np.abs(np.abs(loop) - 1.0))
    phase = np.degrees(np.unwrap(np.angle(loop)))[index]

    assert abs(amplifier.loop_gain(amplifier.crossover(0.65), 0.65)) == pytest.approx(1.0, rel=1e-9)
    assert amplifier.crossover(0.65) == pytest.approx(omega[index], rel=1e-4)
    assert amplifier.phase_margin(0.65) == pytest.approx(180.0 + phase, abs=0.01)


# Filter design point and sizing

@pytest.fixture(scope="module")
def sizing():
    return size_opamp.solve()


def test_filter_design_point(sizing):
    design, gbw, amplifier, stages, total, unity_crossover = sizing

    assert design.phase_margin_deg == pytest.approx(74.16, abs=0.05)
    assert design.xi0 == pytest.approx(0.5595, abs=5e-4)
    assert design.n == pytest.approx(5.79, abs=0.02)
    assert design.t_ss == pytest.approx(2.0e-6 - 0.62 / 1.5e6, rel=1e-12)
    assert design.gbw_min == pytest.approx(0.893e6, rel=0.01)
    assert gbw == pytest.approx(1.25 * design.gbw_min, rel=1e-12)

    unity = amplifier.with_load(10e-12)
    assert unity.xi0 == pytest.approx(0.6, rel=1e-9)
    assert unity.closed_form_phase_margin(1.0) == pytest.approx(65.0, abs=1e-6)
    assert amplifier.gm3 / amplifier.gm2 > 10.0


def test_slew_floors_bind(sizing):
    design, gbw, amplifier, stages, total, unity_crossover = sizing
    pair, second, third = stages

    tail_slew_floor = 1.3 * 1.5e6 * amplifier.cc1
    for gm_id in (15.0, 20.0):
        assert tail_slew_floor > 2.0 * amplifier.gm1 / gm_id
    assert pair.current >= tail_slew_floor
    assert pair.binding != "gm/ID"
    assert second.binding == "slew"
    assert third.binding == "slew"
    assert third.current == pytest.approx(1.3 * 1.5e6 * (11.5e-12 + amplifier.cc1 + amplifier.cc2))
    assert total == pytest.approx(sum(stage.current for stage in stages))


def test_sizing_constraints(sizing):
    design, gbw, amplifier, stages, total, unity_crossover = sizing
    pair = stages[0]

    assert amplifier.cc1 >= 3e-12 - 1e-18
    mirror_pole = size_opamp.MIRROR_GM_ID * pair.branch_current / size_opamp.MIRROR_NODE
    assert mirror_pole >= 5.0 * unity_crossover * (1.0 - 1e-12)


def test_least_current_is_a_minimum(sizing):
    design, gbw, amplifier, stages, total, unity_crossover = sizing

    for cc1, cc2 in [(amplifier.cc1 + 0.5e-12, amplifier.cc2), (amplifier.cc1, amplifier.cc2 + 0.5e-12)]:
        _, other = size_opamp.size_stages(design, gbw, cc1, cc2, unity_crossover)
        assert sum(stage.current for stage in other) > total


@pytest.mark.parametrize("floors", [{"gm/ID": 1e-6, "slew": 3e-6}, {"slew": 3e-6, "gm/ID": 1e-6}])
def test_stage_takes_its_largest_floor(floors):
    stage = size_opamp.Stage("test", 30e-6, 2, floors)

    assert stage.binding == "slew"
    assert stage.current == pytest.approx(6e-6)
    assert stage.gm_id == pytest.approx(10.0)


def test_built_scaling_keeps_the_gbw(sizing):
    design, gbw, amplifier, stages, total, unity_crossover = sizing
    scaled, currents = size_opamp.built(amplifier, stages)

    assert scaled.cc1 == pytest.approx(16e-12)
    assert scaled.cc2 == pytest.approx(5e-12)
    assert scaled.gm1 / amplifier.gm1 == pytest.approx(16e-12 / amplifier.cc1)
    assert scaled.gbw == pytest.approx(amplifier.gbw, rel=1e-12)
    assert currents["input pair"] == pytest.approx(0.70 * 38e-6)
    assert currents["stage 3"] == pytest.approx(0.70 * 41.7e-6)


def test_sizing_table_is_current():
    assert size_opamp.SIZING_FILE.read_text() == size_opamp.render()


# Bad inputs

def test_open_loop_damping_above_one_fails():
    with pytest.raises(ValueError, match="xi0"):
        settling.solve_settling(65.0, 1.2, 5e-4, 2e-6, 0.62, 1.5e6)


def test_zero_allowed_error_fails():
    with pytest.raises(ValueError, match="allowed error"):
        settling.solve_settling(65.0, 0.6, 0.0, 2e-6, 0.62, 1.5e6)


def test_phase_margin_above_ninety_fails():
    with pytest.raises(ValueError, match="phase margin"):
        settling.solve_settling(95.0, 0.6, 5e-4, 2e-6, 0.62, 1.5e6)


def test_slewing_that_eats_the_budget_fails():
    with pytest.raises(ValueError, match="budget"):
        settling.solve_settling(65.0, 0.6, 5e-4, 2e-6, 0.62, 0.3e6)
