"""Start-up times of the biquad's bias outputs and op-amps from the files that benches/biquad_startup.sp writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

CURRENTS = ("ibias_a", "ibias_b", "amp_a", "amp_b", "bias")
FIGURES = {"ibias_a": "ibias_a_ua", "ibias_b": "ibias_b_ua", "amp_a": "idd_amp_a_ua", "amp_b": "idd_amp_b_ua",
           "bias": "idd_bias_ua"}
WINDOW = 0.01


class MeasurementError(Exception):
    pass


def read_table(path):
    """The header's names and the rows of numbers of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data under the header")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a data line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: every data line needs {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")
    return header, data


def read_targets(path):
    header, data = read_table(path)
    if header[-len(CURRENTS):] != list(CURRENTS) or len(data) != 1:
        raise MeasurementError(f"{path}: one row of {' '.join(CURRENTS)} expected")
    return dict(zip(CURRENTS, data[0, -len(CURRENTS):]))


def read_ramp(path):
    header, data = read_table(path)
    if header != ["time", *CURRENTS]:
        raise MeasurementError(f"{path}: first line must name time {' '.join(CURRENTS)}, got {' '.join(header)!r}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0.0):
        raise MeasurementError(f"{path}: time axis does not increase")
    return time, dict(zip(CURRENTS, data[:, 1:].T))


def settle_time(time, current, target, name):
    """The first time after which the current stays within 1% of its target, from a start at rest."""
    if not target > 0.0:
        raise MeasurementError(f"{name}: the target op carries {target:.3g} A, so it is not conducting")
    if not current[0] <= WINDOW * target:
        raise MeasurementError(f"{name}: the ramp run does not start from the off state")
    outside = np.flatnonzero(np.abs(current - target) > WINDOW * target)
    if outside[-1] == len(time) - 1:
        raise MeasurementError(f"{name}: not within 1% of its target by the end of the ramp run")
    return time[outside[-1] + 1]


def measure(folder):
    targets = read_targets(Path(folder) / "targets.txt")
    time, currents = read_ramp(Path(folder) / "startup.txt")
    figures = {FIGURES[name]: 1e6 * targets[name] for name in CURRENTS}
    times = {name: settle_time(time, currents[name], targets[name], name) for name in CURRENTS[:4]}
    figures["bias_startup_us"] = 1e6 * max(times["ibias_a"], times["ibias_b"])
    figures["amp_a_startup_us"] = 1e6 * times["amp_a"]
    figures["amp_b_startup_us"] = 1e6 * times["amp_b"]
    figures["startup_us"] = 1e6 * max(times.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="folder of the wrdata files (default: $SIGNOFF_DIR, else the current one)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or "."
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"biquad_startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
