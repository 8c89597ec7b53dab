"""Tone gain, distortion and DC error, and the corner frequency, from the output samples the SAR reads."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

C1_UNITS = 10.0
C2_UNITS = 12.0
C3_UNITS = 10.0
POLE = C2_UNITS / (C2_UNITS + C3_UNITS)

MODES = {
    "tone": {"frequency": 1e3, "periods": 2, "start": 0.0, "stop": 2.5e-3},
    "corner": {"frequency": 10e3, "periods": 0, "start": 0.3e-3, "stop": 1.3e-3},
}

RESIDUAL_LIMIT = 0.05


class MeasurementError(Exception):
    pass


def read_waveform(path):
    """Time and v(out) from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if len(header) != 2 or any(is_number(field) for field in header):
        raise MeasurementError(f"{path}: first line must name time and v(out), got {' '.join(header)!r}")
    if not rows:
        raise MeasurementError(f"{path}: header only, no data")

    data = np.empty((len(rows), 2))
    for index, fields in enumerate(rows):
        if len(fields) != 2:
            raise MeasurementError(f"{path}: line {index + 2} has {len(fields)} columns, expected 2")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {index + 2} is not numeric: {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")

    time, value = data[:, 0], data[:, 1]
    if len(time) < 2 or np.any(np.diff(time) < 0.0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time axis does not increase")
    return time, value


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


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--data", default="out.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set (default: out.txt)")
    parser.add_argument("--frequency", type=float, help="tone frequency in Hz (tone 1e3, corner 10e3)")
    parser.add_argument("--amplitude", type=float, default=0.25, help="input tone amplitude in V")
    parser.add_argument("--offset", type=float, default=0.9, help="input tone DC level in V")
    parser.add_argument("--period", type=float, default=10e-6, help="clock period in s")
    parser.add_argument("--first-edge", type=float, default=5e-6, help="time of the first rising clk edge in s")
    parser.add_argument("--lead", type=float, default=5e-9, help="read-out time ahead of each rising edge in s")
    parser.add_argument("--start", type=float, help="earliest read-out of the fit window in s")
    parser.add_argument("--stop", type=float, help="the window ends at the last rising edge by this time, in s")
    parser.add_argument("--periods", type=int,
                        help="tone periods in the window, 0 for every whole period from start to stop")
    arguments = parser.parse_args(argv)

    # make response runs the tone deck at other frequencies through its tone_hz parameter
    if arguments.mode == "tone" and arguments.frequency is None and os.environ.get("SIGNOFF_TONE_HZ"):
        arguments.frequency = float(os.environ["SIGNOFF_TONE_HZ"])
    for name, value in MODES[arguments.mode].items():
        if getattr(arguments, name) is None:
            setattr(arguments, name, value)
    return arguments


def read_samples(arguments):
    """The read-out times of the window, and the output read at each."""
    for name in ("frequency", "amplitude", "period"):
        if not getattr(arguments, name) > 0.0:
            raise MeasurementError(f"{name} must be positive, got {getattr(arguments, name)}")
    if arguments.periods < 0 or arguments.lead < 0.0 or arguments.stop <= arguments.start:
        raise MeasurementError("the window needs periods >= 0, lead >= 0 and stop after start")

    path = Path(arguments.data)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    time, value = read_waveform(path)
    readouts = readout_times(arguments.frequency, arguments.period, arguments.first_edge, arguments.lead,
                             arguments.start, arguments.stop, arguments.periods)
    return readouts, sample(time, value, readouts)


def measure(arguments):
    return measure_samples(arguments, *read_samples(arguments))


def tone_periods(arguments, readouts):
    return round(len(readouts) * arguments.period * arguments.frequency)


def measure_samples(arguments, readouts, samples):
    amplitude, residual, level = fit_tone(readouts, samples, arguments.frequency)
    if not residual <= RESIDUAL_LIMIT * amplitude or amplitude < 1e-3 * arguments.amplitude:
        raise MeasurementError(
            f"fit residual {residual * 1e3:.3g} mV rms against a fitted amplitude of {amplitude * 1e3:.3g} mV, "
            f"so the output is not a {arguments.frequency:g} Hz tone")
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
