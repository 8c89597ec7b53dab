"""Tone gain, distortion and DC error, and the corner frequency, from the output samples the SAR reads."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import biquad  # noqa: E402

C1_UNITS = 10.0
C2_UNITS = 12.0
C3_UNITS = 10.0
POLE = C2_UNITS / (C2_UNITS + C3_UNITS)

MODES = {
    "tone": {"frequency": 1e3, "amplitude": 0.25, "periods": 2, "start": 0.0, "stop": 2.5e-3},
    "corner": {"frequency": 10e3, "amplitude": 0.25, "periods": 0, "start": 0.3e-3, "stop": 1.3e-3},
}

# The biquad's op-amps take about 60 us to start, and the poles then shrink what is left by about 0.6 a period,
# so its windows start at 0.3 ms, when a sample is within 10 uV of its tone.
BIQUAD_MODES = {
    "tone": {"frequency": 1e3, "amplitude": 0.25, "periods": 1, "start": 0.3e-3, "stop": 1.3e-3},
    "corner": {"frequency": 10e3, "amplitude": 0.25, "periods": 0, "start": 0.3e-3, "stop": 0.5e-3},
    "pair": {"frequency": 5e3, "second_frequency": 20e3, "amplitude": 0.125, "periods": 0, "start": 0.3e-3,
             "stop": 0.7e-3},
}

PRODUCTS = {"filter": MODES, "biquad": BIQUAD_MODES}

RESIDUAL_LIMIT = 0.05


class MeasurementError(Exception):
    pass


def read_waveform(path):
    """Time and v(out) from a wrdata file written with wr_singlescale and wr_vecnames."""
    time, _, columns = read_columns(path, 1)
    return time, columns[:, 0]


def read_columns(path, count):
    """Time, the vector names and the vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    count is how many vectors the file must hold, or None for one or more.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if count is None:
        count = max(len(header) - 1, 1)
    if len(header) != count + 1 or any(is_number(field) for field in header):
        raise MeasurementError(f"{path}: first line must name time and {count} vectors, got {' '.join(header)!r}")
    if not rows:
        raise MeasurementError(f"{path}: header only, no data")

    data = np.empty((len(rows), count + 1))
    for index, fields in enumerate(rows):
        if len(fields) != count + 1:
            raise MeasurementError(f"{path}: line {index + 2} has {len(fields)} columns, expected {count + 1}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {index + 2} is not numeric: {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")

    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0.0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time axis does not increase")
    return time, header[1:], data[:, 1:]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def readout_times(frequency, period, first_edge, lead, start, stop, periods):
    """Read-out instants just ahead of the rising clk edges, ending at the last edge by stop."""
    samples_per_period = 1.0 / (frequency * period)
    if abs(samples_per_period - round(samples_per_period)) > 1e-6 or round(samples_per_period) < 3:
        raise MeasurementError(
            f"a {frequency:g} Hz tone spans {samples_per_period:g} clock periods, not a whole number of at least 3")
    samples_per_period = round(samples_per_period)

    last = math.floor((stop - first_edge) / period + 1e-9)
    first = math.ceil((start + lead - first_edge) / period - 1e-9)
    available = last - first + 1
    count = periods * samples_per_period if periods > 0 else available // samples_per_period * samples_per_period
    if count <= 0 or count > available:
        raise MeasurementError(
            f"the window from {start * 1e3:g} ms to {stop * 1e3:g} ms holds {max(available, 0)} samples, "
            f"fewer than {max(count, samples_per_period)}")

    edges = first_edge + period * np.arange(last - count + 1, last + 1)
    return edges - lead


def sample(time, value, readouts):
    if readouts[0] < time[0] or readouts[-1] > time[-1]:
        raise MeasurementError(
            f"time axis runs from {time[0] * 1e3:g} ms to {time[-1] * 1e3:g} ms and does not reach "
            f"the window from {readouts[0] * 1e3:g} ms to {readouts[-1] * 1e3:g} ms")
    inside = np.count_nonzero((time >= readouts[0]) & (time <= readouts[-1]))
    if inside < len(readouts):
        raise MeasurementError(
            f"only {inside} time points inside the window, too few for its {len(readouts)} samples")
    return np.interp(readouts, time, value)


def fit_tone(times, samples, frequency):
    """Least-squares DC + a cos + b sin at the known frequency; returns amplitude, rms residual and DC."""
    phase = 2.0 * math.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    return math.hypot(coefficients[1], coefficients[2]), math.sqrt(np.mean(residual**2)), coefficients[0]


def thd_dbc(samples, periods):
    """Harmonics below Nyquist against the fundamental, from a coherent record of whole tone periods."""
    count = len(samples)
    if periods < 1 or count % periods or count // periods < 3:
        raise MeasurementError(f"{count} samples do not hold {periods} whole tone periods of 3 samples or more")

    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[periods]
    if fundamental == 0.0:
        raise MeasurementError("no fundamental in the samples")

    # Harmonics above Nyquist fold onto the bins of lower harmonics, so every harmonic bin below Nyquist is taken.
    bins = np.arange(2 * periods, (count + 1) // 2, periods)
    power = np.sum(spectrum[bins] ** 2)
    return 10.0 * math.log10(max(power, 1e-30) / fundamental**2)


def ideal_gain(frequency, period, pole=POLE):
    """|H| of C1/(C2+C3) z^-1/2 / (1 - p z^-1) with unity DC gain."""
    theta = 2.0 * math.pi * frequency * period
    return (1.0 - pole) / math.sqrt(1.0 - 2.0 * pole * math.cos(theta) + pole**2)


def pole_from_gain(gain, frequency, period):
    """The p in (0, 1) whose unity-DC-gain filter has this gain at this frequency."""
    if not 0.0 < gain < 1.0:
        raise MeasurementError(f"gain {gain:.6g} is outside (0, 1), so no pole in (0, 1) gives it")

    # |H|^2 = g^2 is a quadratic in p whose roots multiply to one, so the smaller
    # root is the only one in (0, 1). We solve it in closed form because the
    # sign-off python3 has numpy but no scipy.
    cosine = math.cos(2.0 * math.pi * frequency * period)
    squared = gain**2
    linear = 1.0 - squared * cosine
    return (linear - math.sqrt(linear**2 - (1.0 - squared) ** 2)) / (1.0 - squared)


def corner_frequency(pole, period):
    """-3 dB frequency of the unity-DC-gain filter with pole p."""
    cosine = (1.0 + pole**2 - 2.0 * (1.0 - pole) ** 2) / (2.0 * pole)
    if not -1.0 <= cosine <= 1.0:
        raise MeasurementError(f"pole {pole:.6g} has no -3 dB point below the Nyquist frequency")
    return math.acos(cosine) / (2.0 * math.pi * period)


def fit_phasors(times, samples, frequencies):
    """Least-squares DC + one sine at each known frequency; returns the phasors, rms residual and DC.

    A phasor P stands for Im(P exp(j 2 pi f t)), so a sine of the input's phase has a real phasor.
    """
    columns = [np.ones_like(times)]
    for frequency in frequencies:
        phase = 2.0 * math.pi * frequency * times
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError(f"the tones at {', '.join(f'{f:g}' for f in frequencies)} Hz cannot be told apart "
                               f"in {len(times)} samples")
    residual = samples - basis @ coefficients
    phasors = [complex(coefficients[1 + 2 * index], coefficients[2 + 2 * index]) for index in range(len(frequencies))]
    return phasors, math.sqrt(np.mean(residual**2)), coefficients[0]


def check_biquad_period(period):
    if abs(period * biquad.SAMPLE_RATE - 1.0) > 1e-9:
        raise MeasurementError(f"the biquad is designed for a {1e6 / biquad.SAMPLE_RATE:g} us period, "
                               f"not {period * 1e6:g} us")


def biquad_response(frequency):
    """H of the biquad's chosen units at this frequency, from design/biquad.py."""
    return complex(biquad.response([frequency])[0])


def biquad_poles(response, frequency, period):
    """p and k of the unity-DC-gain biquad k z^-3/2 / (1 - (1 + p - k) z^-1 + p z^-2) with this response."""
    # The denominator is linear in p and k, so the real and imaginary parts of
    # k (z^-3/2 / H - z^-1) + p (z^-1 - z^-2) = 1 - z^-1 give them.
    if response == 0.0:
        raise MeasurementError("no response at the tone's frequency")
    z = cmath.exp(2j * math.pi * frequency * period)
    k_term = z**-1.5 / response - 1 / z
    p_term = 1 / z - z**-2
    right = 1 - 1 / z
    determinant = k_term.real * p_term.imag - k_term.imag * p_term.real
    if abs(determinant) < 1e-9:
        raise MeasurementError(f"a tone at {frequency:g} Hz does not fix both p and k")
    k = (right.real * p_term.imag - right.imag * p_term.real) / determinant
    p = (k_term.real * right.imag - k_term.imag * right.real) / determinant
    if not (0.0 < p < 1.0 and k > 0.0):
        raise MeasurementError(f"the response gives p = {p:.4g} and k = {k:.4g}, not a stable low-pass biquad")
    return p, k


def biquad_corner(p, k):
    """-3 dB frequency of the unity-DC-gain biquad with these p and k, from design/biquad.py."""
    units = {"C1a": 1.0, "C4": 1.0, "CA": 1.0 / k, "C1b": 1.0, "C2": p, "C3": 1.0 - p}
    try:
        return biquad.corner_frequency(units)
    except ValueError as error:
        raise MeasurementError(f"p = {p:.4g} and k = {k:.4g}: {error}") from None


def phase1_lows(time, values, first_edge, period, start, stop):
    """Lowest value of each column over every phase 1 (clk high, the first half period) from start to stop."""
    first = math.ceil((start - first_edge) / period - 1e-9)
    last = math.floor((stop - first_edge) / period - 0.5 + 1e-9)
    if last < first:
        raise MeasurementError(f"no whole phase 1 from {start * 1e3:g} ms to {stop * 1e3:g} ms")
    if time[0] > first_edge + first * period + 1e-12 or time[-1] < first_edge + (last + 0.5) * period - 1e-12:
        raise MeasurementError(
            f"time axis runs from {time[0] * 1e3:g} ms to {time[-1] * 1e3:g} ms and does not reach "
            f"the phases from {start * 1e3:g} ms to {stop * 1e3:g} ms")

    position = (time - first_edge) / period
    index = np.floor(position)
    inside = (position - index <= 0.5) & (index >= first) & (index <= last)
    if len(np.unique(index[inside])) != last - first + 1:
        raise MeasurementError(f"some of the {last - first + 1} phases 1 hold no time point")
    return values[inside].min(axis=0)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(set(MODES) | set(BIQUAD_MODES)))
    parser.add_argument("--product", choices=sorted(PRODUCTS), default="filter",
                        help="filter whose ideal response and window apply (default: filter)")
    parser.add_argument("--data", default="out.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set (default: out.txt)")
    parser.add_argument("--summing",
                        help="wrdata file of summing nodes, whose lows over phase 1 are printed, relative as --data")
    parser.add_argument("--frequency", type=float, help="tone frequency in Hz (tone 1e3, corner 10e3, pair 5e3)")
    parser.add_argument("--second-frequency", type=float, help="the pair's second tone in Hz (20e3)")
    parser.add_argument("--amplitude", type=float, help="input amplitude of each tone in V (pair 0.125, else 0.25)")
    parser.add_argument("--offset", type=float, default=0.9, help="input tone DC level in V")
    parser.add_argument("--period", type=float, default=10e-6, help="clock period in s")
    parser.add_argument("--first-edge", type=float, default=5e-6, help="time of the first rising clk edge in s")
    parser.add_argument("--lead", type=float, default=5e-9, help="read-out time ahead of each rising edge in s")
    parser.add_argument("--start", type=float, help="earliest read-out of the fit window in s")
    parser.add_argument("--stop", type=float, help="the window ends at the last rising edge by this time, in s")
    parser.add_argument("--periods", type=int,
                        help="tone periods in the window, 0 for every whole period from start to stop")
    arguments = parser.parse_args(argv)

    modes = PRODUCTS[arguments.product]
    if arguments.mode not in modes:
        parser.error(f"the {arguments.product} has no {arguments.mode} mode")

    # make response runs the tone deck at other frequencies through its tone_hz parameter
    if arguments.mode == "tone" and arguments.frequency is None and os.environ.get("SIGNOFF_TONE_HZ"):
        arguments.frequency = float(os.environ["SIGNOFF_TONE_HZ"])
    for name, value in modes[arguments.mode].items():
        if getattr(arguments, name) is None:
            setattr(arguments, name, value)
    return arguments


def run_path(name):
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def read_samples(arguments):
    """The read-out times of the window, and the output read at each."""
    for name in ("frequency", "amplitude", "period"):
        if not getattr(arguments, name) > 0.0:
            raise MeasurementError(f"{name} must be positive, got {getattr(arguments, name)}")
    if arguments.periods < 0 or arguments.lead < 0.0 or arguments.stop <= arguments.start:
        raise MeasurementError("the window needs periods >= 0, lead >= 0 and stop after start")

    time, value = read_waveform(run_path(arguments.data))
    readouts = readout_times(arguments.frequency, arguments.period, arguments.first_edge, arguments.lead,
                             arguments.start, arguments.stop, arguments.periods)
    return readouts, sample(time, value, readouts)


def summing_lows(arguments):
    """Each summing node's lowest level over the phases 1 of the fit window, named from its vector."""
    time, vectors, values = read_columns(run_path(arguments.summing), None)
    names = []
    for vector in vectors:
        node = re.fullmatch(r"v\((?:\w+\.)*(\w+)\)", vector)
        if not node:
            raise MeasurementError(f"{arguments.summing}: {vector!r} is not a node voltage")
        names.append(f"{node.group(1)}_low_v")
    lows = phase1_lows(time, values, arguments.first_edge, arguments.period, arguments.start, arguments.stop)
    return dict(zip(names, lows))


def measure(arguments):
    figures = measure_samples(arguments, *read_samples(arguments))
    if arguments.summing:
        figures.update(summing_lows(arguments))
    return figures


def tone_periods(arguments, readouts):
    return round(len(readouts) * arguments.period * arguments.frequency)


def check_residual(residual, amplitudes, arguments, frequencies):
    if not residual <= RESIDUAL_LIMIT * min(amplitudes) or min(amplitudes) < 1e-3 * arguments.amplitude:
        raise MeasurementError(
            f"fit residual {residual * 1e3:.3g} mV rms against a fitted amplitude of "
            f"{min(amplitudes) * 1e3:.3g} mV, so the output is not "
            f"{' and '.join(f'a {frequency:g} Hz tone' for frequency in frequencies)}")


def measure_samples(arguments, readouts, samples):
    if arguments.product == "biquad":
        return measure_biquad(arguments, readouts, samples)

    amplitude, residual, level = fit_tone(readouts, samples, arguments.frequency)
    check_residual(residual, [amplitude], arguments, [arguments.frequency])
    gain = amplitude / arguments.amplitude

    result = {"gain": gain}
    if arguments.mode == "tone":
        result["gain_error_pct"] = 100.0 * (gain / ideal_gain(arguments.frequency, arguments.period) - 1.0)
        result["thd_dbc"] = thd_dbc(samples, tone_periods(arguments, readouts))
        result["dc_error_mv"] = 1e3 * (level - arguments.offset)
    else:
        pole = pole_from_gain(gain, arguments.frequency, arguments.period)
        result["p"] = pole
        result["fc_khz"] = corner_frequency(pole, arguments.period) * 1e-3
    return result


def measure_biquad(arguments, readouts, samples):
    check_biquad_period(arguments.period)
    frequencies = [arguments.frequency]
    if arguments.mode == "pair":
        frequencies.append(arguments.second_frequency)
        count = len(readouts) * arguments.period * arguments.second_frequency
        if not arguments.second_frequency > 0.0 or abs(count - round(count)) > 1e-6:
            raise MeasurementError(f"the {len(readouts)} samples do not hold whole periods of "
                                   f"{arguments.second_frequency:g} Hz")

    # Each sample is the output at its rising edge, which the ideal response's phase refers to.
    phasors, residual, level = fit_phasors(readouts + arguments.lead, samples, frequencies)
    check_residual(residual, [abs(phasor) for phasor in phasors], arguments, frequencies)
    responses = [phasor / arguments.amplitude for phasor in phasors]

    if arguments.mode == "tone":
        gain = abs(responses[0])
        return {
            "gain": gain,
            "gain_error_pct": 100.0 * (gain / abs(biquad_response(arguments.frequency)) - 1.0),
            "thd_dbc": thd_dbc(samples, tone_periods(arguments, readouts)),
            "dc_error_mv": 1e3 * (level - arguments.offset),
        }

    if arguments.mode == "corner":
        p, k = biquad_poles(responses[0], arguments.frequency, arguments.period)
        return {"gain": abs(responses[0]), "p": p, "k": k, "fc_khz": biquad_corner(p, k) * 1e-3}

    result = {}
    for frequency, response in zip(frequencies, responses):
        name = f"{frequency / 1e3:g}k".replace(".", "p")
        ideal = abs(biquad_response(frequency))
        result[f"gain_db_{name}"] = 20.0 * math.log10(abs(response))
        result[f"gain_error_db_{name}"] = 20.0 * math.log10(abs(response) / ideal)
    result["residual_uv"] = residual * 1e6
    return result


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = measure(arguments)
    except MeasurementError as error:
        print(f"sample_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
