"""Gain, THD and the first harmonics of the long tone's output samples."""

import math
import sys

import numpy as np

import sample_gain

# 0.6 Vpp, and 2000 read-outs after 0.5 ms of start-up
WINDOW = ["--amplitude", "0.3", "--start", "0.5e-3", "--stop", "20.51e-3", "--periods", "0"]
ORDERS = (2, 3, 4, 5)


def harmonic_levels(samples, periods, orders=ORDERS):
    """Each harmonic against the fundamental in dBc, folded below Nyquist, from whole tone periods."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if periods < 1 or count % periods or count // periods < 3 or not np.all(np.isfinite(samples)):
        raise sample_gain.MeasurementError(
            f"{count} samples do not hold {periods} whole tone periods of 3 samples or more")

    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[periods]
    if fundamental == 0.0:
        raise sample_gain.MeasurementError("no fundamental in the samples")

    levels = {}
    for order in orders:
        index = abs((order * periods + count // 2) % count - count // 2)
        if index in (0, periods):
            raise sample_gain.MeasurementError(f"harmonic {order} folds onto DC or the fundamental")
        levels[order] = 20.0 * math.log10(max(spectrum[index], 1e-15 * fundamental) / fundamental)
    return levels


def main(argv=None):
    arguments = sample_gain.parse_arguments(["tone", *WINDOW, *(sys.argv[1:] if argv is None else argv)])
    try:
        readouts, samples = sample_gain.read_samples(arguments)
        figures = sample_gain.measure_samples(arguments, readouts, samples)
        for order, level in harmonic_levels(samples, sample_gain.tone_periods(arguments, readouts)).items():
            figures[f"hd{order}_dbc"] = level
    except sample_gain.MeasurementError as error:
        print(f"long_tone: {error}", file=sys.stderr)
        return 1
    figures["samples"] = len(samples)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
