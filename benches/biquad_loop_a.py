"""Phase and gain margins of the biquad's op-amp A from the two injections that benches/biquad_loop_a.sp writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sc_filter as model  # noqa: E402

LEVELS = ("0.65", "0.9", "1.15")
PHASES = ("2", "1")
VOLTAGE_COLUMNS = ["inn2_re", "inn2_im", "vga2_re", "vga2_im", "inn1_re", "inn1_im", "vga1_re", "vga1_im"]
CURRENT_COLUMNS = ["through2_re", "through2_im", "through1_re", "through1_im"]


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """Frequency and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data lines")
    header = [name.lower() for name in lines[0]]
    if header != ["frequency", *names]:
        raise MeasurementError(f"{path}: first line must name frequency {' '.join(names)}, got {' '.join(lines[0])!r}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a data line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: every data line needs {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0.0):
        raise MeasurementError(f"{path}: data holds nan or inf, or frequency does not increase")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def loop_gains(folder, level):
    """Middlebrook's loop gain of each phase's copy at one level of v1."""
    frequency, voltage = read_columns(Path(folder) / f"loop_a_voltage_{level}", VOLTAGE_COLUMNS)
    current_frequency, current = read_columns(Path(folder) / f"loop_a_current_{level}", CURRENT_COLUMNS)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise MeasurementError(f"the two injections at {level} V were swept over different frequencies")
    gains = {}
    for phase in PHASES:
        inn = voltage[f"inn{phase}_re"] + 1j * voltage[f"inn{phase}_im"]
        vga = voltage[f"vga{phase}_re"] + 1j * voltage[f"vga{phase}_im"]
        through = current[f"through{phase}_re"] + 1j * current[f"through{phase}_im"]
        gains[phase] = model.middlebrook_loop_gain(-vga / inn, through / (1.0 - through))
    return frequency, gains


def margins(frequency, loop_gain):
    """Unity-gain frequency, phase margin and gain margin of a loop gain that starts above 0 dB.

    The op-amp's dominant pole may already have turned the phase towards -90 degrees at the lowest frequency, but
    a start beyond -135 or above +45 degrees is no negative-feedback loop.
    """
    gain_db = 20.0 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if not -135.0 < phase[0] < 45.0 or not gain_db[0] > 0.0:
        raise MeasurementError(f"the loop gain starts at {gain_db[0]:.3g} dB and {phase[0]:.3g} deg, not as a "
                               "stable negative-feedback loop")
    log_frequency = np.log10(frequency)

    below = np.flatnonzero(gain_db <= 0.0)
    if not len(below):
        raise MeasurementError("the loop gain does not cross 0 dB in the sweep")
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    unity = 10.0 ** (log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1]))
    phase_margin = 180.0 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    past = np.flatnonzero(phase <= -180.0)
    if not len(past):
        raise MeasurementError("the loop gain's phase does not reach -180 deg in the sweep")
    k = past[0]
    fraction = (phase[k - 1] + 180.0) / (phase[k - 1] - phase[k])
    gain_margin = -(gain_db[k - 1] + fraction * (gain_db[k] - gain_db[k - 1]))
    late = gain_db[frequency > unity]
    if len(late) and late.max() > 0.0:
        gain_margin = min(gain_margin, -late.max())
    return unity, phase_margin, gain_margin


def measure(folder):
    rows = []
    for level in LEVELS:
        frequency, gains = loop_gains(folder, level)
        for phase in PHASES:
            rows.append((level, phase, *margins(frequency, gains[phase])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="folder of the wrdata files (default: $SIGNOFF_DIR, else the current one)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or "."
    try:
        rows = measure(folder)
    except MeasurementError as error:
        print(f"biquad_loop_a: {error}", file=sys.stderr)
        return 1

    for level, phase, unity, phase_margin, gain_margin in rows:
        print(f"v1 {level} V, phase {phase}: unity {unity / 1e6:.4g} MHz, margin {phase_margin:.4g} deg, "
              f"gain margin {gain_margin:.4g} dB")
    for phase in PHASES:
        least = min(row[3] for row in rows if row[1] == phase)
        print(f"pm_phase{phase}_deg = {least:.5g}")
    print(f"pm_deg = {min(row[3] for row in rows):.5g}")
    print(f"gain_margin_db = {min(row[4] for row in rows):.5g}")
    unity = [row[2] for row in rows if row[1] == "2" and row[0] == "0.9"][0]
    print(f"unity_mhz = {unity / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
