"""Datasheet plots from the run folders of one `signoff run signoff/sc_filter.toml` and, for the biquad's section,
one `signoff run signoff/sc_biquad.toml`."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sample_gain  # noqa: E402

sys.path.insert(0, str(ROOT / "design"))

import biquad  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot"]
PERIOD = 10e-6
STEP_START = 3.02e-6
SETTLING_LIMIT_US = 2.5
ALLOWED_ERROR = 250e-6
FIGURE_SIZE = (6.4, 3.6)


def values(run):
    with open(run / "spec/values.csv", newline="") as table:
        return list(csv.DictReader(table))


def transistor_samples(run, mode, corner):
    settings = sample_gain.MODES[mode]
    time, value = sample_gain.read_waveform(run / "spec" / mode / corner / "out.txt")
    readouts = sample_gain.readout_times(settings["frequency"], PERIOD, 5e-6, 5e-9, settings["start"],
                                         settings["stop"], settings["periods"])
    return readouts, sample_gain.sample(time, value, readouts)


def settling_plot(run, name, path, bench="settle", title="rising step into 10 pF"):
    figure, (step_axis, error_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE, constrained_layout=True)
    for corner in CORNERS:
        data = np.loadtxt(run / "spec" / bench / corner / "settle_wave.txt", skiprows=1)
        time = (data[:, 0] - STEP_START) * 1e6
        rising = data[:, 1]
        shown = (time >= -0.2) & (time <= 3.0)
        step_axis.plot(time[shown], rising[shown], label=corner, linewidth=1)
        error = np.abs(rising - rising[-1])
        error_axis.semilogy(time[shown], np.maximum(error[shown], 1e-6) * 1e3, linewidth=1)
    error_axis.axhline(ALLOWED_ERROR * 1e3, color="black", linestyle="--", linewidth=0.8)
    error_axis.axvline(SETTLING_LIMIT_US, color="black", linestyle=":", linewidth=0.8)
    step_axis.set(xlabel="time from phase 2 (us)", ylabel="out (V)", title=title)
    error_axis.set(xlabel="time from phase 2 (us)", ylabel="|error| (mV)", title="error and the 0.05% band",
                   ylim=(1e-3, 1e3))
    step_axis.legend(fontsize=7)
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


def response_points(response):
    """Tone frequency and gain of each run of `make response`, from its post-script log."""
    points = []
    for folder in sorted((response / "spec/tone").glob("tt_tone_hz_*")):
        frequency = float(folder.name.removeprefix("tt_tone_hz_"))
        gains = re.findall(r"^gain = (\S+)$", (folder / "post.log").read_text(), re.MULTILINE)
        if len(gains) != 1:
            raise SystemExit(f"{folder}: expected one gain line in post.log, found {len(gains)}")
        points.append((frequency, float(gains[0])))
    if len(points) < 3:
        raise SystemExit(f"{response}: fewer than three tone frequencies")
    return sorted(points)


def gain_figure():
    """A gain plot over a plot of the error against the ideal, sharing the frequency axis."""
    return plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, constrained_layout=True, height_ratios=[2, 1])


def finish_gain_figure(figure, gain_axis, error_axis, title, error_label, name, path):
    error_axis.axhline(0.0, color="black", linewidth=0.6)
    gain_axis.set(ylabel="gain (dB)", title=title)
    error_axis.set(xlabel="frequency (Hz)", ylabel=error_label)
    for axis in (gain_axis, error_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=7)
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


def response_plot(response, name, path):
    points = response_points(response)
    frequency = np.geomspace(100.0, 50e3, 400)
    ideal = [20.0 * math.log10(sample_gain.ideal_gain(f, PERIOD)) for f in frequency]
    figure, (gain_axis, error_axis) = gain_figure()
    gain_axis.semilogx(frequency, ideal, color="black", linewidth=1, label="ideal, p = 12/22")
    gain_axis.semilogx([f for f, _ in points], [20.0 * math.log10(g) for _, g in points], "o", markersize=4,
                       label="transistors, tt")
    error_axis.semilogx([f for f, _ in points],
                        [100.0 * (g / sample_gain.ideal_gain(f, PERIOD) - 1.0) for f, g in points], "o", markersize=4)
    finish_gain_figure(figure, gain_axis, error_axis, "gain of the samples read at the end of phase 2, 0.5 Vpp",
                       "against ideal (%)", name, path)


def spectrum_plot(run, name, path, corner):
    _, samples = transistor_samples(run, "tone", corner)
    modelled = np.loadtxt(run / "spec/model" / corner / "model_tone.txt")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    for record, label, marker in ((modelled, "model, 0.6 Vpp, 4096 samples", "-"),
                                  (samples, "transistors, 0.5 Vpp, 200 samples", "o")):
        spectrum = np.abs(np.fft.rfft(record - record.mean()))
        level = 20.0 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12))
        frequency = np.arange(len(spectrum)) / (len(record) * PERIOD)
        axis.plot(frequency / 1e3, level, marker, markersize=3, linewidth=0.6, label=label)
    axis.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(-180, 5), title=f"1 kHz tone at {corner}")
    axis.legend(fontsize=7)
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


def mismatch_plot(run, name, path):
    times = [float(row["value"]) for row in values(run)
             if row["row"] == "settling_mismatch" and "sample" in row["where"]]
    if len(times) != 40:
        raise SystemExit(f"expected 40 mismatch runs of settling, found {len(times)}")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    axis.hist(times, bins=12, color="0.6", edgecolor="black", linewidth=0.5)
    axis.axvline(SETTLING_LIMIT_US, color="black", linestyle="--", linewidth=0.8)
    axis.set(xlabel="0.05% settling (us)", ylabel="runs", title="40 mismatch runs at ss_hot")
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


# rows of the electrical table: row name, parameter, conditions
TABLE = [
    ("settling", "Settling to 0.05%, 0.5 V step", "10 pF, integrate phase"),
    ("settling_mismatch", "Settling, 40 mismatch runs", "ss_hot"),
    ("dc_gain", "Open-loop DC gain", "out 0.65 V to 1.15 V, least"),
    ("phase_margin", "Phase margin", "unity gain, 10 pF"),
    ("phase_margin_test_pin", "Phase margin with the test pin", "unity gain, 10 pF, 100 pF pin"),
    ("gain_margin", "Gain margin", "unity gain, 10 pF"),
    ("gain_margin_test_pin", "Gain margin with the test pin", "unity gain, 10 pF, 100 pF pin"),
    ("headroom", "Op-amp headroom over vdsat, least", "out 0.65 V and 1.15 V"),
    ("offset", "Input offset, mean and 3 sigma", "ss_hot, 40 runs"),
    ("bias_startup", "Bias start-up", "10 us supply ramp"),
    ("amp_startup", "Op-amp start-up, supply current within 1%", "10 us supply ramp"),
    ("corner_frequency", "Corner frequency", "from the 10 kHz tone's gain"),
    ("tone_gain", "1 kHz gain against ideal", "0.5 Vpp"),
    ("tone_thd", "THD of the 1 kHz tone", "0.5 Vpp, 200 samples"),
    ("tone_dc_error", "Output DC level against input", "0.9 V input"),
    ("output_dc_error_mismatch", "Output DC level, mean and 3 sigma", "ss_hot, 40 runs, 0.9 V input"),
    ("buffer_error", "Test pin against out", "buffer mode, 100 pF, SAR converting"),
    ("hold_walk", "Held output walk", "40 periods, SAR back from either end"),
    ("sar_reconnect", "SAR reconnection kick", "from the far end of the range"),
    ("power", "Supply power", "filtering"),
    ("clock_supply_current", "Clock generator current", "normal operation"),
    ("model_settling", "Model against transistors, settling", "same corner"),
    ("thd", "THD from the model", "0.6 Vpp, 4096 samples"),
    ("noise", "Output noise estimate", ".noise plus kT/C"),
]


def limits():
    rows = {}
    for path in ("signoff/sc_filter.limits.toml", "signoff/sc_filter.toml"):
        with open(ROOT / path, "rb") as source:
            for row in tomllib.load(source).get("spec", []):
                rows[row["name"]] = row
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def electrical_table(run, table=TABLE, bounds=None):
    figures = values(run)
    bounds = limits() if bounds is None else bounds
    lines = ["| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit |",
             "|---|---|---|---|---|---|---|"]
    for name, parameter, conditions in table:
        found = [row for row in figures if row["row"] == name]
        if not found:
            raise SystemExit(f"{run}: no values of row {name}")
        numbers = [float(row["value"]) for row in found]
        typical = [float(row["value"]) for row in found if row["where"] == "tt"]
        typical_text = f"{typical[0]:.4g}" if typical else ""
        unit = found[0]["unit"]
        lines.append(f"| {parameter} | {conditions} | {min(numbers):.4g} | {typical_text} | {max(numbers):.4g} | "
                     f"{unit} | {limit_text(bounds[name])} |")
    return "\n".join(lines)


# The biquad's section

BIQUAD_TABLE = [
    ("settling", "Settling to 0.05%, 0.5 V step", "10 pF, output integrator"),
    ("settling_mismatch", "Settling, 40 mismatch runs", "ss_hot"),
    ("corner_frequency", "-3 dB frequency", "from the 10 kHz tone's gain and phase"),
    ("tone_gain_error", "1 kHz gain against ideal", "0.5 Vpp"),
    ("gain_error_5k", "5 kHz gain against ideal", "0.25 Vpp with 20 kHz"),
    ("gain_error_20k", "20 kHz gain against ideal", "0.25 Vpp with 5 kHz"),
    ("tone_thd", "THD of the 1 kHz tone", "0.5 Vpp, 100 samples"),
    ("vga_phase1_low", "Op-amp A's summing node, lowest in phase 1", "1 kHz tone, SAR converting"),
    ("vgb_phase1_low", "Op-amp B's summing node, lowest in phase 1", "1 kHz tone, SAR converting"),
    ("phase_margin_a", "Op-amp A's phase margin", "in the biquad's loops"),
    ("gain_margin_a", "Op-amp A's gain margin", "in the biquad's loops"),
    ("buffer_error", "Test pin against out", "buffer mode, 100 pF, SAR converting"),
    ("modes_every_corner", "Failed mode checks", "four modes in turn"),
    ("power", "Supply power", "filtering a 1 kHz tone"),
    ("startup", "Start-up of both op-amps and both bias outputs", "10 us supply ramp"),
    ("noise", "Output noise estimate", ".noise of each op-amp in each phase plus kT/C"),
]


def biquad_points(run):
    """Gain against the ideal response at 1, 5 and 20 kHz at each corner, in dB, from the run's values."""
    figures = values(run)
    points = {}
    for row_name, frequency, to_db in (("tone_gain_error", 1e3, lambda pct: 20.0 * math.log10(1.0 + pct / 100.0)),
                                       ("gain_error_5k", 5e3, float), ("gain_error_20k", 20e3, float)):
        found = [row for row in figures if row["row"] == row_name and row["where"] in CORNERS]
        if len(found) != len(CORNERS):
            raise SystemExit(f"{run}: expected {row_name} at {len(CORNERS)} corners, found {len(found)}")
        for row in found:
            points.setdefault(row["where"], []).append((frequency, to_db(float(row["value"]))))
    return points


def biquad_response_plot(run, name, path):
    points = biquad_points(run)
    frequency = np.geomspace(100.0, 50e3, 400)
    ideal = 20.0 * np.log10(np.abs(biquad.response(frequency)))
    figure, (gain_axis, error_axis) = gain_figure()
    gain_axis.semilogx(frequency, ideal, color="black", linewidth=1, label="ideal sampled response of the units")
    for corner in CORNERS:
        tones = sorted(points[corner])
        measured = [20.0 * math.log10(abs(biquad.response([f])[0])) + error for f, error in tones]
        gain_axis.semilogx([f for f, _ in tones], measured, "o", markersize=4, label=corner)
        error_axis.semilogx([f for f, _ in tones], [error for _, error in tones], "o", markersize=4)
    gain_axis.axhline(-3.0, color="black", linestyle=":", linewidth=0.6)
    finish_gain_figure(figure, gain_axis, error_axis, "biquad, gain of the samples read at the end of phase 2",
                       "against ideal (dB)", name, path)


def biquad_limits():
    with open(ROOT / "signoff/sc_biquad.toml", "rb") as source:
        return {row["name"]: row for row in tomllib.load(source).get("spec", [])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/sc_filter of the run")
    parser.add_argument("name", help="the run's name, printed on its plots")
    parser.add_argument("--response", nargs=2, metavar=("RUN", "NAME"),
                        help="build/signoff/sc_filter.sim.tone of a `make response` run, and its name; "
                             "without it the response plot is left as it is")
    parser.add_argument("--spectrum-corner", default="ss_hot")
    parser.add_argument("--table", action="store_true", help="print the electrical table as well")
    parser.add_argument("--biquad", nargs=2, metavar=("RUN", "NAME"),
                        help="build/signoff/sc_biquad of a whole biquad run, and its name, for the biquad's plots")
    arguments = parser.parse_args()

    if arguments.table:
        print(electrical_table(arguments.run))
    if arguments.biquad:
        biquad_run = Path(arguments.biquad[0])
        if arguments.table:
            print()
            print(electrical_table(biquad_run, BIQUAD_TABLE, biquad_limits()))
        settling_plot(biquad_run, arguments.biquad[1], ROOT / "doc/datasheet_biquad_settling.png",
                      bench="biquad_settle", title="biquad, rising step into 10 pF")
        biquad_response_plot(biquad_run, arguments.biquad[1], ROOT / "doc/datasheet_biquad_response.png")

    settling_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_settling.png")
    if arguments.response:
        response_plot(Path(arguments.response[0]), arguments.response[1], ROOT / "doc/datasheet_response.png")
    spectrum_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_spectrum.png", arguments.spectrum_corner)
    mismatch_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_mismatch.png")


if __name__ == "__main__":
    main()
