"""Checks of the biquad's four modes from the samples of benches/biquad_modes.sp, against design/biquad.py."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import biquad  # noqa: E402
import sample_gain  # noqa: E402

PERIOD = 10e-6
FIRST_EDGE = 5e-6
LEAD = 5e-9
COLUMNS = ("time", "v(out)", "v(test_pin)", "v(xdut.v1)", "v(xdut.sel_h)")
SELECT_THRESHOLD = 0.8

# schedule of the deck
NORMAL_LEVEL = 0.75
NORMAL_EDGE = 20
BUFFER_INPUT = 1.05
BUFFER_EDGES = (21, 27)
HOLD_INPUT = 0.7
HOLD_EDGES = (33, 39)
STEP_LOW, STEP_HIGH = 0.65, 1.15
STEP_SAMPLES = 12

LEVEL_LIMIT = 5e-3
HELD_LIMIT = 1e-3
PIN_LIMIT = 2e-3
ISOLATION_LEAST = 0.1


MeasurementError = sample_gain.MeasurementError


def read_columns(path):
    """Time and the four waveforms from a wrdata file written with wr_singlescale and wr_vecnames."""
    time, names, data = sample_gain.read_columns(path, len(COLUMNS) - 1)
    if tuple(name.lower() for name in ["time", *names]) != COLUMNS:
        raise MeasurementError(f"{path}: first line must name {' '.join(COLUMNS)}, got {' '.join(['time', *names])!r}")
    return dict(zip(COLUMNS, [time, *data.T]))


def edge(k):
    return FIRST_EDGE + PERIOD * (k - 1)


class Samples:
    def __init__(self, waves):
        self.waves = waves

    def at(self, name, k):
        """The waveform at the end of the phase 2 that rising edge k ends."""
        time = edge(k) - LEAD
        if not self.waves["time"][0] <= time <= self.waves["time"][-1]:
            raise MeasurementError(f"the run does not reach the sample before edge {k} at {time * 1e6:.3f} us")
        return float(np.interp(time, self.waves["time"], self.waves[name]))

    def first_high_select_edge(self):
        """The rising clk edge whose phase 1 first selects vrefh."""
        high = np.flatnonzero(self.waves["v(xdut.sel_h)"] > SELECT_THRESHOLD)
        if not len(high):
            raise MeasurementError("vrefh is never selected, so the reference step did not start")
        time = self.waves["time"][high[0]]
        return int(np.floor((time - FIRST_EDGE) / PERIOD)) + 1


def release_expectation(out_held, v1_held, vin, out_after):
    """out and v1 after the first running phase 2, by charge balance from the held levels."""
    a, b, c, p, _ = biquad.coefficients()
    return p * out_held + b * v1_held, v1_held + a * vin - c * out_after


def measure(waves):
    samples = Samples(waves)
    checks = []

    def check(name, passed):
        checks.append((name, bool(passed)))

    normal = samples.at("v(out)", NORMAL_EDGE)
    check("normal mode level", abs(normal - NORMAL_LEVEL) <= LEVEL_LIMIT)

    after_errors = []
    for mode, (first, last), vin, driven in (("buffer", BUFFER_EDGES, BUFFER_INPUT, True),
                                            ("hold", HOLD_EDGES, HOLD_INPUT, False)):
        for node in ("out", "v1"):
            name = "v(out)" if node == "out" else "v(xdut.v1)"
            moved = samples.at(name, last) - samples.at(name, first)
            check(f"{mode} mode holds {node}", abs(moved) <= HELD_LIMIT)
        out_held, v1_held = samples.at("v(out)", last), samples.at("v(xdut.v1)", last)
        pin = samples.at("v(test_pin)", last)
        if driven:
            check(f"{mode} mode drives the test pin", abs(pin - out_held) <= PIN_LIMIT)
        else:
            check(f"test pin isolated in {mode} mode", abs(pin - out_held) >= ISOLATION_LEAST)
        out_after, v1_after = samples.at("v(out)", last + 1), samples.at("v(xdut.v1)", last + 1)
        out_expected, v1_expected = release_expectation(out_held, v1_held, vin, out_after)
        for node, error in (("out", out_after - out_expected), ("v1", v1_after - v1_expected)):
            check(f"first {node} sample after {mode} mode", abs(error) <= LEVEL_LIMIT)
            after_errors.append(error)

    start = samples.first_high_select_edge()
    ideal, _ = biquad.step(start=STEP_LOW, end=STEP_HIGH, periods=STEP_SAMPLES)
    step_errors = [samples.at("v(out)", start + j) - ideal[j] for j in range(STEP_SAMPLES + 1)]
    for j, error in enumerate(step_errors):
        check(f"reference step sample {j} against the ideal step", abs(error) <= LEVEL_LIMIT)

    return {
        "checks": checks,
        "normal_error_mv": 1e3 * (normal - NORMAL_LEVEL),
        "after_release_error_mv": 1e3 * max(after_errors, key=abs),
        "step_error_mv": 1e3 * max(step_errors, key=abs),
        "step_edge": start,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="modes.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set (default: modes.txt)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.data)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    try:
        result = measure(read_columns(path))
    except MeasurementError as error:
        print(f"biquad_modes: {error}", file=sys.stderr)
        return 1

    failed = [name for name, passed in result["checks"] if not passed]
    for name in failed:
        print(f"check failed: {name}")
    print(f"vrefh first selected in the phase 1 of edge {result['step_edge']}")
    print(f"failures = {len(failed)}")
    print(f"checks = {len(result['checks'])}")
    for name in ("normal_error_mv", "after_release_error_mv", "step_error_mv"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
