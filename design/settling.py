"""Settling-time solver after "Settling-time design equations for a three-stage NMC op-amp"
(Appendix A and Table III of the settling-time design methodology paper), whose equation numbers we keep."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq


def check_open_loop(phase_margin_deg, xi0):
    if not 0.0 < phase_margin_deg < 90.0:
        raise ValueError(f"phase margin must lie between 0 and 90 degrees, got {phase_margin_deg}")
    if not 0.0 < xi0 < 1.0:
        raise ValueError(f"open-loop damping xi0 must lie between 0 and 1, got {xi0}")


def crossover_ratio(phase_margin_deg, xi0):
    """beta GBW / omega0 for a phase margin taken with crossover at beta GBW (A.7)."""
    check_open_loop(phase_margin_deg, xi0)
    slope = xi0 * math.tan(math.radians(phase_margin_deg))
    return 1.0 / (slope + math.sqrt(1.0 + slope**2))


def phase_margin_at_ratio(xi0, ratio):
    """Phase margin with crossover at beta GBW, for ratio = beta GBW / omega0 (A.7)."""
    return math.degrees(math.atan2(1.0 - ratio**2, 2.0 * xi0 * ratio))


def open_loop_residuals(alpha, xi, phase_margin_deg, xi0):
    spread = 1.0 + 2.0 * alpha * xi**2
    slope = xi0 * math.tan(math.radians(phase_margin_deg))
    return (
        xi * (2.0 + alpha) / (2.0 * math.sqrt(spread)) - xi0,
        slope + math.sqrt(1.0 + slope**2) - spread**1.5 / (alpha * xi),
    )


def alpha_from_damping(xi, xi0, branch):
    """Positive roots of A.4 squared, alpha^2 + 4 (1 - 2 xi0^2) alpha + 4 (1 - xi0^2 / xi^2) = 0."""
    half_linear = 2.0 * (1.0 - 2.0 * xi0**2)
    discriminant = half_linear**2 - 4.0 * (1.0 - xi0**2 / xi**2)
    if discriminant < 0.0:
        return math.nan
    alpha = -half_linear + branch * math.sqrt(discriminant)
    return alpha if alpha > 0.0 else math.nan


def closed_loop_poles(phase_margin_deg, xi0):
    """alpha and the closed-loop damping xi from PM and xi0 (A.4, A.7)."""
    check_open_loop(phase_margin_deg, xi0)
    slope = xi0 * math.tan(math.radians(phase_margin_deg))
    target = slope + math.sqrt(1.0 + slope**2)

    # A.4 gives alpha for each xi, so we scan xi over (0, 1) on both roots and
    # let brentq settle A.7 wherever its residual changes sign.
    solutions = []
    grid = np.linspace(1e-4, 1.0 - 1e-9, 4001)
    for branch in (1.0, -1.0):
        def residual(xi):
            alpha = alpha_from_damping(xi, xi0, branch)
            return (1.0 + 2.0 * alpha * xi**2) ** 1.5 / (alpha * xi) - target

        values = [residual(xi) for xi in grid]
        for index in range(len(grid) - 1):
            left, right = values[index], values[index + 1]
            if math.isfinite(left) and math.isfinite(right) and left * right < 0.0:
                xi = brentq(residual, grid[index], grid[index + 1], xtol=1e-15)
                solutions.append((alpha_from_damping(xi, xi0, branch), xi))

    if not solutions:
        raise ValueError(f"PM {phase_margin_deg} deg and xi0 {xi0} have no closed-loop solution")
    if len(solutions) > 1:
        raise ValueError(f"PM {phase_margin_deg} deg and xi0 {xi0} have {len(solutions)} closed-loop solutions")
    alpha, xi = solutions[0]
    if max(abs(r) for r in open_loop_residuals(alpha, xi, phase_margin_deg, xi0)) > 1e-9:
        raise ValueError(f"closed-loop solution for PM {phase_margin_deg} deg and xi0 {xi0} does not satisfy A.4 and A.7")
    return alpha, xi


def settling_error(w, alpha, xi):
    """Small-signal error of a unit step at normalised time W = omega_n t (A.1)."""
    w = np.asarray(w, dtype=float)
    damped = math.sqrt(1.0 - xi**2)
    denominator = alpha**2 * xi**2 - 2.0 * alpha * xi**2 + 1.0
    real_pole = np.exp(-alpha * xi * w) / denominator
    cosine = alpha * xi**2 * (alpha - 2.0) * np.cos(damped * w)
    sine = alpha * xi * (alpha * xi**2 - 2.0 * xi**2 + 1.0) / damped * np.sin(damped * w)
    return real_pole + np.exp(-xi * w) / denominator * (cosine + sine)


def settled_w(alpha, xi, allowed_error, grid_step=0.01):
    """W_SS, the last W at which |e(W)| exceeds the allowed error."""
    if not 0.0 < allowed_error < 1.0:
        raise ValueError(f"allowed error must lie between 0 and 1, got {allowed_error}")

    # Search out to where an upper bound of |e| is far below the allowed error,
    # because the error dips under it between ringing peaks.
    damped = math.sqrt(1.0 - xi**2)
    denominator = abs(alpha**2 * xi**2 - 2.0 * alpha * xi**2 + 1.0)
    amplitude = 1.0 + abs(alpha * xi**2 * (alpha - 2.0)) + abs(alpha * xi * (alpha * xi**2 - 2.0 * xi**2 + 1.0)) / damped
    slowest_decay = min(alpha, 1.0) * xi
    w_end = math.log(10.0 * amplitude / (denominator * allowed_error)) / slowest_decay

    w = np.arange(0.0, w_end + grid_step, grid_step)
    above = np.nonzero(np.abs(settling_error(w, alpha, xi)) > allowed_error)[0]
    last = above[-1]
    return brentq(lambda v: abs(settling_error(v, alpha, xi)) - allowed_error, w[last], w[last + 1], xtol=1e-12)


def time_constant_coefficient(w_ss, alpha, xi):
    """n = omega_n t_SS alpha xi / (1 + 2 alpha xi^2) (A.8)."""
    return w_ss * alpha * xi / (1.0 + 2.0 * alpha * xi**2)


def small_signal_time(settling_time, step, slew_rate):
    if settling_time <= 0.0 or step <= 0.0 or slew_rate <= 0.0:
        raise ValueError("settling time, step and slew rate must all be positive")
    slewing = step / slew_rate
    if slewing >= settling_time:
        raise ValueError(
            f"slewing {step} V at {slew_rate * 1e-6} V/us takes {slewing * 1e6:.3f} us, "
            f"the whole {settling_time * 1e6:.3f} us budget"
        )
    return settling_time - slewing


def minimum_gbw(n, beta, t_ss):
    """Least op-amp GBW in Hz that fits n time constants into t_SS."""
    return n / (2.0 * math.pi * beta * t_ss)


@dataclass(frozen=True)
class SettlingDesign:
    phase_margin_deg: float
    xi0: float
    beta: float
    alpha: float
    xi: float
    w_ss: float
    n: float
    t_ss: float
    gbw_min: float

    def omega_n(self, gbw):
        """Closed-loop natural frequency in rad/s for an op-amp GBW in Hz (A.6)."""
        return 2.0 * math.pi * self.beta * gbw * (1.0 + 2.0 * self.alpha * self.xi**2) / (self.alpha * self.xi)

    def omega0(self, gbw):
        """Open-loop natural frequency in rad/s (A.5)."""
        return self.omega_n(gbw) * math.sqrt(1.0 + 2.0 * self.alpha * self.xi**2)


def solve_settling(phase_margin_deg, xi0, allowed_error, settling_time, step, slew_rate, beta=1.0):
    if not 0.0 < beta <= 1.0:
        raise ValueError(f"feedback factor must lie in (0, 1], got {beta}")

    alpha, xi = closed_loop_poles(phase_margin_deg, xi0)
    w_ss = settled_w(alpha, xi, allowed_error)
    n = time_constant_coefficient(w_ss, alpha, xi)
    t_ss = small_signal_time(settling_time, step, slew_rate)
    gbw_min = minimum_gbw(n, beta, t_ss)
    return SettlingDesign(phase_margin_deg, xi0, beta, alpha, xi, w_ss, n, t_ss, gbw_min)


@dataclass(frozen=True)
class NmcAmplifier:
    """A(s) = (gm1 / s Cc1) / (1 + s Cc2/gm2 + s^2 CL Cc2 / (gm2 gm3)), SI units."""

    gm1: float
    gm2: float
    gm3: float
    cc1: float
    cc2: float
    load: float

    @classmethod
    def from_design(cls, gbw, omega0, xi0, cc1, cc2, load):
        gm1 = 2.0 * math.pi * gbw * cc1
        gm2 = omega0 * cc2 / (2.0 * xi0)
        gm3 = 2.0 * xi0 * omega0 * load
        return cls(gm1, gm2, gm3, cc1, cc2, load)

    @property
    def omega0(self):
        return math.sqrt(self.gm2 * self.gm3 / (self.load * self.cc2))

    @property
    def xi0(self):
        return self.cc2 / self.gm2 * self.omega0 / 2.0

    @property
    def gbw(self):
        return self.gm1 / (2.0 * math.pi * self.cc1)

    def with_load(self, load):
        return replace(self, load=load)

    def loop_gain(self, omega, beta):
        s = 1j * np.asarray(omega, dtype=float)
        denominator = 1.0 + s * self.cc2 / self.gm2 + s**2 * self.load * self.cc2 / (self.gm2 * self.gm3)
        return beta * self.gm1 / (s * self.cc1) / denominator

    def crossover(self, beta):
        """Unity-gain frequency of beta A(s) in rad/s, found numerically."""
        omega_gbw = 2.0 * math.pi * beta * self.gbw
        omega = np.geomspace(1e-3 * omega_gbw, 1e3 * omega_gbw, 4001)
        excess = np.abs(self.loop_gain(omega, beta)) - 1.0
        last = np.nonzero(excess > 0.0)[0][-1]
        return brentq(lambda w: abs(self.loop_gain(w, beta)) - 1.0, omega[last], omega[last + 1], xtol=1e-9)

    def phase_margin(self, beta):
        """Phase margin in degrees at the numerical crossover."""
        omega = self.crossover(beta)
        s = 1j * omega
        denominator = 1.0 + s * self.cc2 / self.gm2 + s**2 * self.load * self.cc2 / (self.gm2 * self.gm3)
        # The quadratic's phase runs from 0 to 180 degrees, so take it apart from the
        # integrator's -90 to avoid a wrap in np.angle.
        return 90.0 - math.degrees(np.angle(denominator))

    def closed_form_phase_margin(self, beta):
        return phase_margin_at_ratio(self.xi0, 2.0 * math.pi * beta * self.gbw / self.omega0)


def map_open_loop(phase_margin_deg, xi0, beta, load, new_beta, new_load):
    """PM and xi0 of the same gm and Cc values in another loop (A.7).

    omega0 and xi0 both scale as 1 / sqrt(CL), and the crossover ratio as beta / omega0.
    """
    ratio = crossover_ratio(phase_margin_deg, xi0)
    scale = math.sqrt(load / new_load)
    new_xi0 = xi0 * scale
    new_ratio = ratio * (new_beta / beta) / scale
    return phase_margin_at_ratio(new_xi0, new_ratio), new_xi0
