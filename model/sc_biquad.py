"""Behavioural model of the SC biquad: sampled response, sampled noise and the phase-2 settling of both op-amps."""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import biquad  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

UNIT_CAP = biquad.UNIT_CAP
C1A, C4, CA, C1B, C2, C3, CV = (biquad.UNITS[name] * UNIT_CAP for name in ("C1a", "C4", "CA", "C1b", "C2", "C3", "Cv"))

# Noise sums run over this many periods. The poles' radius is sqrt(p), near 0.65, so the tail is below 1e-70.
NOISE_PERIODS = 400


class ModelError(Exception):
    pass


# Difference equations
#
# Charge balance on vga and vgb over period n, with samples at the end of phase 2:
#
#     v(n) = v(n-1) + a x(n) - c y(n) + aA eA(n) - eA(n-1) + qA(n)/CA
#     u(n) = v(n-1) - eA(n-1) + s(n)
#     y(n) = p y(n-1) + b u(n) + aB eB(n) - p eB(n-1) + g (w(n) - w(n-1)) + qB(n)/(C2 + C3)
#
# y is out, v is v1 and u is the level that C1b takes from v1 at the end of phase 1. eA and eB are vga and vgb
# at the end of phase 2, the op-amps' noise, and aA = (CA + C1a + C4)/CA and aB = (C1b + C2 + C3)/(C2 + C3)
# are the inverses of the phase-2 feedback factors. In phase 1 CA alone keeps vga's charge, so v1 is v(n-1)
# less eA(n-1), and s is what C1b takes beyond that. w is the level that Cv takes from vgb at the end of phase 1
# and brings back a period later, and g = Cv/(C2 + C3). qA and qB are charges left on vga and vgb by the
# switches. Without the noise terms these are the equations of design/biquad.py.

def inverse_betas():
    """aA and aB, the phase-2 noise gains of A and B from their summing nodes to their outputs."""
    return (CA + C1A + C4) / CA, (C1B + C2 + C3) / (C2 + C3)


def sampled_output(periods, x=(), e_a=(), s=(), e_b=(), w=(), q_a=(), q_b=(), out_start=0.0, v1_start=0.0):
    """out and v1 at the end of each phase 2 from the difference equations, each source a sequence from n = 1."""
    a, b, c, p, _ = biquad.coefficients()
    a_a, a_b = inverse_betas()
    g = CV / (C2 + C3)

    def at(sequence, n):
        return sequence[n - 1] if 0 < n <= len(sequence) else 0.0

    out, v1 = [out_start], [v1_start]
    for n in range(1, periods + 1):
        u = v1[-1] - at(e_a, n - 1) + at(s, n)
        out.append(p * out[-1] + b * u + a_b * at(e_b, n) - p * at(e_b, n - 1) + g * (at(w, n) - at(w, n - 1))
                   + at(q_b, n) / (C2 + C3))
        v1.append(v1[-1] + a * at(x, n) - c * out[-1] + a_a * at(e_a, n) - at(e_a, n - 1) + at(q_a, n) / CA)
    return np.array(out), np.array(v1)


def ideal_response(frequency):
    return biquad.response(frequency)


def ideal_step(start=0.65, end=1.15, periods=40):
    return biquad.step(start=start, end=end, periods=periods)


# Sampled noise
#
# Each source is white from period to period, so its output variance is its own variance times the sum of
# squares of out's response to one unit sample of it.

def _power_gain(source):
    out, _ = sampled_output(NOISE_PERIODS, **{source: [1.0]})
    return float(np.sum(out**2))


def held_noise_gain_a():
    """Power gain of A's noise at v1 at the end of phase 2, aA eA, to out.

    C1b carries (aA - 1) eA of it to out, through b z^-1/D(z), which leaves out = vin + 2 eA at DC.
    """
    return _power_gain("e_a") / inverse_betas()[0] ** 2


def held_noise_gain_b():
    """Power gain of B's noise at out at the end of phase 2, aB eB, with its memory through both integrators."""
    return _power_gain("e_b") / inverse_betas()[1] ** 2


def sampled_noise_gain():
    """Output rms per rms volt that C1b takes beyond v1's held level at the end of phase 1."""
    return math.sqrt(_power_gain("s"))


def phase1_noise_gain():
    """Output rms per rms volt that Cv takes from vgb at the end of phase 1 and brings back a period later."""
    return math.sqrt(_power_gain("w"))


def ktc_output_noise(temp_c):
    """rms output noise of kT/C on C1a, C4 and C3, each sampled twice a period, and on C1b dumped in phase 2.

    C1b's sample in phase 1 is in the noise across C1b that the bench measures, so it is not counted here.
    """
    temperature = temp_c + KELVIN
    if temperature <= 0.0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    on_vga = 2.0 * BOLTZMANN * temperature * (C1A + C4) * _power_gain("q_a")
    on_vgb = BOLTZMANN * temperature * (C1B + 2.0 * C3) * _power_gain("q_b")
    return math.sqrt(on_vga + on_vgb)


def total_output_noise(a_held_rms, a_phase1_rms, b_held_rms, b_phase1_rms, temp_c):
    """rms sum of both op-amps' held and phase-1 noise and the kT/C of the switched capacitors."""
    figures = (("A's held", a_held_rms), ("A's phase-1", a_phase1_rms), ("B's held", b_held_rms),
               ("B's phase-1", b_phase1_rms))
    for name, value in figures:
        if not math.isfinite(value) or value < 0.0:
            raise ModelError(f"{name} noise must be a finite rms value, got {value}")
    return math.sqrt(
        a_held_rms**2 * held_noise_gain_a()
        + (a_phase1_rms * sampled_noise_gain()) ** 2
        + b_held_rms**2 * held_noise_gain_b()
        + (b_phase1_rms * phase1_noise_gain()) ** 2
        + ktc_output_noise(temp_c) ** 2
    )


# Op-amp loops in phase 2
#
# The filter's model fits the op-amp in the first-order filter's phase 2 (model/sc_filter.py). Its beta there
# gives the op-amp's input capacitance. Each biquad op-amp keeps the op-amp's GBW and slew rates, takes its own
# beta, and scales omega0 and xi0 as 1/sqrt(CL), as design/settling.py's map_open_loop. The slew rates are kept
# because the class-AB output sources its current on demand, so stage 1 and Cc1 set them.

SAR_CAP = 10e-12
OUT_PARASITIC = 0.2e-12
V1_PARASITIC = 0.135e-12
PHASE2_TIME = 4.93e-6

FILTER_C1 = 10 * UNIT_CAP
FILTER_C2 = 12 * UNIT_CAP
FILTER_C3 = 10 * UNIT_CAP


@dataclass(frozen=True)
class Loop:
    """beta omega_gbw, omega0 and xi0 of T(s) = beta omega_gbw/(s D(s)), and the slew rates, in SI units."""

    loop_bandwidth: float
    omega0: float
    xi0: float
    slew_rise: float
    slew_fall: float

    def __post_init__(self):
        for name in ("loop_bandwidth", "omega0", "xi0", "slew_rise", "slew_fall"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0.0:
                raise ModelError(f"loop parameter {name} must be positive and finite, got {value}")

    def modes(self):
        """Poles r and residues R of the closed loop's unit-step error, sum R e^(r t).

        The closed loop is K/P(s) with P(s) = s^3/omega0^2 + 2 xi0 s^2/omega0 + s + K, so R = -K/(r P'(r)) at
        each root r of P, whether the roots are real or a pair.
        """
        cubic = np.array([1.0 / self.omega0**2, 2.0 * self.xi0 / self.omega0, 1.0, self.loop_bandwidth])
        roots = np.roots(cubic)
        if np.max(roots.real) >= 0.0:
            raise ModelError(f"closed loop is unstable: roots {roots}")
        slopes = np.polyval(np.polyder(cubic), roots)
        if np.min(np.abs(slopes)) < 1e-9 * np.max(np.abs(slopes)):
            raise ModelError(f"closed loop has a repeated pole: roots {roots}")
        return roots, -self.loop_bandwidth / (roots * slopes)

    def step_error(self, time):
        roots, residues = self.modes()
        time = np.asarray(time, dtype=float)[..., None]
        return np.sum(residues * np.exp(roots * time), axis=-1).real

    def follow(self, start, target, time_step):
        """Output at each step as the closed loop follows a target that steps at each sample, from start."""
        # scipy only here, so that the noise bench's post script runs without it
        from scipy.signal import lfilter

        roots, residues = self.modes()
        increments = np.diff(np.asarray(target, dtype=float), prepend=start)
        output = start + np.cumsum(increments)
        for root, residue in zip(roots, residues):
            output -= (residue * lfilter([1.0], [1.0, -np.exp(root * time_step)], increments.astype(complex))).real
        return output


def input_capacitance(filter_beta):
    """The op-amp's input capacitance from the first-order filter's phase-2 feedback factor."""
    capacitance = (FILTER_C2 + FILTER_C3) / filter_beta - (FILTER_C1 + FILTER_C2 + FILTER_C3)
    if capacitance < 0.0:
        highest = (FILTER_C2 + FILTER_C3) / (FILTER_C1 + FILTER_C2 + FILTER_C3)
        raise ModelError(f"filter beta {filter_beta} is above its capacitors' {highest:.4f}")
    return capacitance


def series(first, second):
    return first * second / (first + second)


def phase2_loops(opamp):
    """A's and B's phase-2 loops from the filter model's op-amp fit, an OpAmp of model/sc_filter.py.

    B drives the SAR and C4, which reaches A's summing node through its capacitors, and feeds back through C2
    and C3 against C1b. A drives CA into C1a, C4 and its input, and v1's plate parasitics.
    """
    input_cap = input_capacitance(opamp.beta)
    filter_load = SAR_CAP + OUT_PARASITIC + series(FILTER_C2 + FILTER_C3, FILTER_C1 + input_cap)
    b_load = SAR_CAP + OUT_PARASITIC + series(C4, CA + C1A + input_cap) + series(C2 + C3, C1B + input_cap)
    a_load = V1_PARASITIC + series(CA, C1A + C4 + input_cap)
    b_beta = (C2 + C3) / (C1B + C2 + C3 + input_cap)
    a_beta = CA / (CA + C1A + C4 + input_cap)

    def loop(beta, load):
        scale = math.sqrt(filter_load / load)
        return Loop(2.0 * math.pi * opamp.gbw * beta, opamp.omega0 * scale, opamp.xi0 * scale,
                    opamp.slew_rise, opamp.slew_fall)

    return loop(a_beta, a_load), loop(b_beta, b_load)


# Settling of one phase 2
#
# B slews while its linear response would be faster than its slew rate and then settles by its closed loop,
# from out's level just after S6 joins C3's empty bottom plate and C4's to out. A follows, because C4 carries
# out's level onto vga: v1 heads for v1(n-1) + a x - c out(t), and A's closed loop filters that target.

TIME_STEP = 1e-9
WINDOW = 3 * PHASE2_TIME


def kick_share():
    """Part of out's level that S6 and S6c take away at the start of phase 2, into C3's and C4's bottom plates."""
    return (C3 + C4) / (C3 + C4 + SAR_CAP + OUT_PARASITIC)


def out_waveform(loop, start, target, time):
    """out by slewing and then the closed loop's step, from start to target."""
    step = target - start
    if step == 0.0:
        return np.full_like(time, target)
    slew_rate = loop.slew_rise if step > 0.0 else loop.slew_fall
    linear = min(abs(step), slew_rate / loop.loop_bandwidth)
    slewing = (abs(step) - linear) / slew_rate
    direction = math.copysign(1.0, step)
    error = np.where(time < slewing, abs(step) - slew_rate * time,
                     linear * loop.step_error(np.maximum(time - slewing, 0.0)))
    return target - direction * error


def v1_waveform(loop, v1_start, v1_target, out, out_target, time):
    """v1 as A's closed loop follows its target, v1_target - c (out(t) - out_target), from v1_start."""
    c = C4 / CA
    target = v1_target - c * (out - out_target)
    v1 = loop.follow(v1_start, target, time[1] - time[0])
    rate = np.max(np.abs(np.diff(v1))) / (time[1] - time[0])
    if rate > min(loop.slew_rise, loop.slew_fall):
        raise ModelError(f"A would move v1 at {rate * 1e-6:.3g} V/us, beyond its slew rate, which this model omits")
    return v1


def period_settling_time(loops, out_start, out_target, v1_start, v1_target, allowed_error):
    """Time from the start of phase 2 until out and v1 both stay within allowed_error volts of their targets."""
    if allowed_error <= 0.0:
        raise ModelError("allowed error must be positive volts")
    a_loop, b_loop = loops
    time = np.arange(0.0, WINDOW, TIME_STEP)
    out = out_waveform(b_loop, out_start * (1.0 - kick_share()), out_target, time)
    v1 = v1_waveform(a_loop, v1_start, v1_target, out, out_target, time)
    outside = np.nonzero((np.abs(out - out_target) > allowed_error) | (np.abs(v1 - v1_target) > allowed_error))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(time) - 2:
        raise ModelError(f"out or v1 is not within {allowed_error * 1e3:g} mV after {WINDOW * 1e6:g} us")
    return float(time[outside[-1] + 1])


def step_settling_time(opamp, allowed_error=250e-6, low=0.65, high=1.15, periods=40):
    """Longest phase-2 settling over every period of a rising and a falling input step of the ideal biquad."""
    loops = phase2_loops(opamp)
    longest = 0.0
    for start, end in ((low, high), (high, low)):
        out, v1 = ideal_step(start, end, periods)
        for n in range(1, periods + 1):
            longest = max(longest, period_settling_time(loops, out[n - 1], out[n], v1[n - 1], v1[n], allowed_error))
    return longest
