"""Behavioural model of the SC filter: integrate-step settling, tone distortion and sampled noise."""

import math
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

# The settling-time equations need scipy, which the noise bench's post script does without.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

UNIT_CAP = 0.2e-12
C1 = 10 * UNIT_CAP
C2 = 12 * UNIT_CAP
C3 = 10 * UNIT_CAP
CV = 12 * UNIT_CAP


class ModelError(Exception):
    pass


def pole(c2=C2, c3=C3):
    """p = C2/(C2 + C3), the filter's pole in z."""
    return c2 / (c2 + c3)


# Sampled noise
#
# A charge q(n) left on the summing node in period n reaches the output as
# y(n) = p y(n-1) + q(n)/(C2 + C3), so white charge noise of variance s^2 gives
# var(y) = s^2 / ((C2 + C3)^2 (1 - p^2)).

def ktc_output_noise(temp_c, c1=C1, c2=C2, c3=C3):
    """rms output noise of kT/C on C1 and C3, each sampled twice a period."""
    temperature = temp_c + KELVIN
    if temperature <= 0.0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    charge_variance = 2.0 * BOLTZMANN * temperature * (c1 + c3)
    p = pole(c2, c3)
    return math.sqrt(charge_variance / ((c2 + c3) ** 2 * (1.0 - p**2)))


def held_noise_gain(c1=C1, c2=C2, c3=C3):
    """Power gain of noise sampled at the output at the end of phase 2, with its memory.

    The summing node's noise e(n) at the end of phase 2 enters as
    y(n) = p y(n-1) + a e(n) - p e(n-1), with a = (C1 + C2 + C3)/(C2 + C3) = 1/beta, and the sampled
    output noise is a e(n). The impulse response a, p^k (a - 1) gives the sum of squares below, taken
    relative to a^2.
    """
    a = (c1 + c2 + c3) / (c2 + c3)
    p = pole(c2, c3)
    return 1.0 + ((a - 1.0) / a) ** 2 * p**2 / (1.0 - p**2)


def phase1_noise_gain(cv=CV, c2=C2, c3=C3):
    """Output rms per rms volt of summing-node noise that Cv samples at the end of phase 1.

    Cv takes its charge away from the summing node when S8 opens and brings it back at the next phase 1,
    so the node gains Cv (v(n-1) - v(n)) each period and y sees (1 - z^-1)/(1 - p z^-1), whose sum of
    squares is 2/(1 + p).
    """
    p = pole(c2, c3)
    return cv / (c2 + c3) * math.sqrt(2.0 / (1.0 + p))


def total_output_noise(held_rms, phase1_rms, temp_c):
    """rms sum of the held phase-2 noise, Cv's phase-1 samples and the kT/C of C1 and C3."""
    for name, value in (("held", held_rms), ("phase-1", phase1_rms)):
        if not math.isfinite(value) or value < 0.0:
            raise ModelError(f"{name} noise must be a finite rms value, got {value}")
    return math.sqrt(
        held_rms**2 * held_noise_gain()
        + (phase1_rms * phase1_noise_gain()) ** 2
        + ktc_output_noise(temp_c) ** 2
    )


# Op-amp and loop
#
# The op-amp follows A(s) = A0 / ((1 + s/p1) D(s)) with D(s) = 1 + 2 xi0 s/omega0 + s^2/omega0^2, the
# nested-Miller form of the settling-time design equations. Above p1 it is gm1/(s Cc1), so the integrate
# phase's loop gain is T(s) = beta omega_gbw / (s D(s)), where D now carries the filter's load.

@dataclass(frozen=True)
class OpAmp:
    dc_gain: float
    gbw: float
    beta: float
    omega0: float
    xi0: float
    slew_rise: float
    slew_fall: float
    offset: float

    def __post_init__(self):
        for name in ("dc_gain", "gbw", "beta", "omega0", "xi0", "slew_rise", "slew_fall"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0.0:
                raise ModelError(f"op-amp parameter {name} must be positive and finite, got {value}")
        if not math.isfinite(self.offset):
            raise ModelError(f"op-amp offset must be finite, got {self.offset}")

    @property
    def loop_bandwidth(self):
        """beta omega_gbw in rad/s."""
        return 2.0 * math.pi * self.gbw * self.beta

    def closed_loop(self):
        """Poles of 1 + T(s) = 0, as (alpha, xi, omega_n) of (s + alpha xi omega_n)(s^2 + 2 xi omega_n s + omega_n^2)."""
        cubic = [1.0 / self.omega0**2, 2.0 * self.xi0 / self.omega0, 1.0, self.loop_bandwidth]
        roots = np.roots(cubic)
        real = [root for root in roots if abs(root.imag) <= 1e-9 * abs(root)]
        pair = [root for root in roots if root.imag > 1e-9 * abs(root)]
        if len(real) != 1 or len(pair) != 1:
            raise ModelError(f"closed loop has no real pole and complex pair: roots {roots}")
        if max(root.real for root in roots) >= 0.0:
            raise ModelError(f"closed loop is unstable: roots {roots}")
        omega_n = abs(pair[0])
        xi = -pair[0].real / omega_n
        alpha = -real[0].real / (xi * omega_n)
        return alpha, xi, omega_n


def middlebrook_loop_gain(voltage_ratio, current_ratio):
    """T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection at the same break."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def fit_open_loop(frequency, gain):
    """A0, p1 (rad/s) and GBW (Hz) of A(s) = A0/(1 + s/p1) from its low-frequency part.

    A0 is the gain at the lowest frequency, and p1 comes from |A| falling to A0/sqrt(2) where the quadratic is
    still flat.
    """
    frequency, gain = _checked_response(frequency, gain)
    magnitude = np.abs(gain)
    dc_gain = magnitude[0]
    below = np.nonzero(magnitude < dc_gain / math.sqrt(2.0))[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("open-loop gain never falls 3 dB, so its dominant pole is outside the sweep")
    index = below[0]
    corner = np.interp(dc_gain / math.sqrt(2.0), magnitude[index - 1:index + 1][::-1], frequency[index - 1:index + 1][::-1])
    pole = 2.0 * math.pi * corner
    return dc_gain, pole, dc_gain * corner


def fit_loop(frequency, loop_gain, band):
    """beta omega_gbw, omega0 and xi0 of T(s) = beta omega_gbw/(s D(s)) over a band of frequencies in Hz.

    Within the band, beta omega_gbw / (j omega T) = D(j omega) = 1 - omega^2/omega0^2 + j 2 xi0 omega/omega0,
    so the imaginary part of 1/(j omega T) is linear in omega and the real part in omega^2 once scaled.
    """
    frequency, loop_gain = _checked_response(frequency, loop_gain)
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than 5 points between {low:g} Hz and {high:g} Hz")
    omega = 2.0 * math.pi * frequency[inside]
    inverse = 1.0 / (1j * omega * loop_gain[inside])

    # Re(1/(jwT)) = (1 - w^2/w0^2)/K and Im(1/(jwT)) = 2 xi0 w/(w0 K), with K = beta omega_gbw
    design = np.column_stack([np.ones_like(omega), -omega**2])
    (inverse_k, inverse_k_omega0_squared), *_ = np.linalg.lstsq(design, inverse.real, rcond=None)
    if inverse_k <= 0.0 or inverse_k_omega0_squared <= 0.0:
        raise ModelError("loop gain does not fit an integrator with a non-dominant pole pair")
    loop_bandwidth = 1.0 / inverse_k
    omega0 = math.sqrt(inverse_k / inverse_k_omega0_squared)
    slope = np.linalg.lstsq(omega[:, None], inverse.imag, rcond=None)[0][0]
    xi0 = slope * omega0 * loop_bandwidth / 2.0
    if xi0 <= 0.0:
        raise ModelError(f"loop gain gives a negative damping {xi0}")
    return loop_bandwidth, omega0, xi0


def _checked_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ModelError("frequency and response must be vectors of the same length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ModelError("response holds nan or inf")
    if np.any(np.diff(frequency) <= 0.0) or frequency[0] <= 0.0:
        raise ModelError("frequencies must be positive and increasing")
    return frequency, response


# Settling of the integrate step
#
# The op-amp slews while the linear response would be faster than SR, that is until the error is
# V_lin = SR / (beta omega_gbw). The rest is the third-order closed loop's step error e(W), W = omega_n t,
# down to the allowed error.

def linear_range(opamp, slew_rate):
    return slew_rate / opamp.loop_bandwidth


def slew_then_linear(opamp, step, rising):
    """Slew rate, the part of a step of this size left to linear settling, and the slewing time."""
    slew_rate = opamp.slew_rise if rising else opamp.slew_fall
    linear = min(step, linear_range(opamp, slew_rate))
    return slew_rate, linear, (step - linear) / slew_rate


def settling_time(opamp, step, allowed_error, rising=True):
    """Time from the start of the step until the output stays within allowed_error volts."""
    if step <= 0.0 or allowed_error <= 0.0:
        raise ModelError("step and allowed error must be positive volts")
    _, linear, slewing = slew_then_linear(opamp, step, rising)
    if allowed_error >= linear:
        return slewing
    from settling import settled_w

    alpha, xi, omega_n = opamp.closed_loop()
    return slewing + settled_w(alpha, xi, allowed_error / linear) / omega_n


# Tone distortion
#
# Over one period the charges on C1, C2, C3 and Cv balance at the summing node, except for the charge Q that
# reaches it through the switches:
#
#     (C1 + C2 + C3) vg(n) - (C2 + C3) y(n) = C2 vg(n-1) - C2 y(n-1) - C1 x(n) + Cv (v1(n-1) - v1(n)) + Q(n)
#
# v1(n) is vg at the end of phase 1, which Cv takes away when S8 opens and brings back a period later. Both depend
# on the level y(n-1) that out holds in phase 1, when the SAR reconnects and the top plates reset. C1 samples
# vin through the 1 kOhm source and S1, whose resistance changes with the input level, so a moving input adds to
# Q in proportion to its slope, by a factor that depends on x(n). The op-amp's finite gain at that output level
# sets vg(n). Phase 2 starts with S6 joining C3's empty bottom plate to out, which pulls out down by
# y(n-1) C3/(C3 + C_out) before the op-amp moves, so the op-amp settles that kick plus the sample's change within
# phase 2, slewing first where it is larger than the linear range.

SAR_CAP = 10e-12
OUT_PARASITIC = 0.2e-12
PHASE2_TIME = 4.93e-6
SAMPLE_PERIOD = 10e-6
INPUT_LEVEL = 0.9


def period_charge(out_before, vg_before, cv_before, out_after, vg_after, cv_after, sample):
    """Q of the balance above for one period, divided by C2 + C3, so in volts of out.

    The arguments are the output and the summing node at the end of phase 2 before and after the period, Cv's
    level held from each phase 1, and C1's sample.
    """
    values = (out_before, vg_before, cv_before, out_after, vg_after, cv_after, sample)
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"period charge needs finite voltages, got {values}")
    charge = ((C1 + C2 + C3) * vg_after - (C2 + C3) * out_after - C2 * vg_before + C2 * out_before + C1 * sample
              - CV * (cv_before - cv_after))
    return charge / (C2 + C3)


@dataclass(frozen=True)
class SummingNode:
    """Q and v1 against the level, as polynomials through the levels measured on the transistors.

    charges holds Q/(C2 + C3) in volts for a still input at each held level, phase1 holds v1, and
    slope_charges holds Q/(C2 + C3) per volt a second of input slope at each input level. A level beyond the
    measured ones by more than 2% of their span is an error.
    """

    levels: tuple = ()
    charges: tuple = ()
    phase1: tuple = ()
    slope_charges: tuple = ()

    def __post_init__(self):
        columns = [np.asarray(column, dtype=float) for column in
                   (self.levels, self.charges, self.phase1, self.slope_charges)]
        if len({len(column) for column in columns}) != 1:
            raise ModelError("levels, charges, phase-1 levels and slope charges must have the same length")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise ModelError("summing-node figures hold nan or inf")
        if len(columns[0]) == 1 or np.any(np.diff(columns[0]) <= 0.0):
            raise ModelError(f"levels must be two or more and increasing, got {self.levels}")

    def _through(self, values):
        return np.polynomial.Polynomial.fit(self.levels, values, len(self.levels) - 1)

    @cached_property
    def _curves(self):
        charge = self._through(self.charges)
        return charge, self._through(self.phase1), self._through(self.slope_charges), charge.deriv()

    def _at(self, curve, level):
        if not self.levels:
            return 0.0
        low, high = self.levels[0], self.levels[-1]
        margin = 0.02 * (high - low)
        if not low - margin <= level <= high + margin:
            raise ModelError(f"level {level:.4g} V is outside the measured {low:g} V to {high:g} V")
        return float(self._curves[curve](level))

    def charge(self, level):
        return self._at(0, level)

    def charge_slope(self, level):
        """dQ/dy, the change of the still charge per volt of held level."""
        return self._at(3, level)

    def phase1_level(self, level):
        return self._at(1, level)

    def slope_charge(self, level):
        return self._at(2, level)


def gain_curve(levels, gains):
    """Open-loop DC gain against output level, quadratic through the measured levels."""
    return np.poly1d(np.polyfit(levels, gains, min(2, len(levels) - 1)))


def settling_remainder(opamp, start, target, time, closed_loop):
    """Signed error target - output left after time, from start, by slewing then the third-order loop."""
    step = target - start
    if step == 0.0:
        return 0.0
    slew_rate, linear, slewing = slew_then_linear(opamp, abs(step), step > 0.0)
    if slewing >= time:
        return math.copysign(abs(step) - slew_rate * time, step)
    from settling import settling_error

    alpha, xi, omega_n = closed_loop
    return math.copysign(linear, step) * float(settling_error(omega_n * (time - slewing), alpha, xi))


def tone_samples(opamp, amplitude, cycles, count, gain_levels=None, node=SummingNode(), settle_first=256):
    """Output samples of a coherent tone of cycles periods in count samples, after settle_first samples."""
    if count < 16 or not 0 < cycles < count // 2:
        raise ModelError(f"{cycles} cycles in {count} samples is not a usable coherent record")
    gain = gain_curve(*(gain_levels if gain_levels else ([INPUT_LEVEL], [opamp.dc_gain])))
    closed_loop = opamp.closed_loop()
    kick_share = C3 / (C3 + SAR_CAP + OUT_PARASITIC)
    angular = 2.0 * math.pi * cycles / count

    output = INPUT_LEVEL
    phase1_before = node.phase1_level(output)
    samples = np.empty(count)
    for index in range(-settle_first, count):
        sample = INPUT_LEVEL + amplitude * math.sin(angular * index)
        slope = amplitude * angular / SAMPLE_PERIOD * math.cos(angular * index)
        phase1 = node.phase1_level(output)
        charge = node.charge(output) + node.slope_charge(sample) * slope
        balanced = (C2 * output + C1 * sample + CV * (phase1 - phase1_before)) / (C2 + C3) - charge
        loop_gain = opamp.beta * float(gain(balanced))
        target = balanced / (1.0 + 1.0 / loop_gain)
        start = output - kick_share * output
        output = target - settling_remainder(opamp, start, target, PHASE2_TIME, closed_loop)
        phase1_before = phase1
        if index >= 0:
            samples[index] = output
    return samples


def harmonic_levels(samples, cycles, orders=(2, 3, 4, 5)):
    """Each harmonic against the fundamental in dBc, folded into the first Nyquist zone, from a coherent record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16 or not np.all(np.isfinite(samples)):
        raise ModelError("samples must be a finite record of at least 16 points")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if spectrum[cycles] <= 0.0:
        raise ModelError("no fundamental in the record")
    levels = {}
    for order in orders:
        index = abs((order * cycles + count // 2) % count - count // 2)
        if index in (0, cycles):
            raise ModelError(f"harmonic {order} folds onto DC or the fundamental")
        levels[order] = 20.0 * math.log10(max(spectrum[index], 1e-15 * spectrum[cycles]) / spectrum[cycles])
    return levels


def harmonic_distortion(samples, cycles, harmonics=9):
    """THD in dBc of a coherent record, from harmonics 2 to `harmonics` folded into the first Nyquist zone."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16 or not np.all(np.isfinite(samples)):
        raise ModelError("samples must be a finite record of at least 16 points")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0.0:
        raise ModelError("no fundamental in the record")
    bins = {abs((order * cycles + count // 2) % count - count // 2) for order in range(2, harmonics + 1)}
    bins.discard(cycles)
    power = sum(spectrum[index] for index in bins)
    return 10.0 * math.log10(max(power, 1e-300) / fundamental)
