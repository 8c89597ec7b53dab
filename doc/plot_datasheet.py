"""Datasheet plots from the run folder of one `signoff run signoff/sc_filter.toml`."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sample_gain  # noqa: E402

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


def tone_gain(run, mode, corner):
    readouts, samples = transistor_samples(run, mode, corner)
    amplitude, _, _ = sample_gain.fit_tone(readouts, samples, sample_gain.MODES[mode]["frequency"])
    return amplitude / 0.25


def settling_plot(run, name, path):
    figure, (step_axis, error_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE, constrained_layout=True)
    for corner in CORNERS:
        data = np.loadtxt(run / "spec/settle" / corner / "settle_wave.txt", skiprows=1)
        time = (data[:, 0] - STEP_START) * 1e6
        rising = data[:, 1]
        shown = (time >= -0.2) & (time <= 3.0)
        step_axis.plot(time[shown], rising[shown], label=corner, linewidth=1)
        error = np.abs(rising - rising[-1])
        error_axis.semilogy(time[shown], np.maximum(error[shown], 1e-6) * 1e3, linewidth=1)
    error_axis.axhline(ALLOWED_ERROR * 1e3, color="black", linestyle="--", linewidth=0.8)
    error_axis.axvline(SETTLING_LIMIT_US, color="black", linestyle=":", linewidth=0.8)
    step_axis.set(xlabel="time from phase 2 (us)", ylabel="out (V)", title="rising step into 10 pF")
    error_axis.set(xlabel="time from phase 2 (us)", ylabel="|error| (mV)", title="error and the 0.05% band",
                   ylim=(1e-3, 1e3))
    step_axis.legend(fontsize=7)
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


def response_plot(run, name, path):
    frequency = np.geomspace(100.0, 50e3, 400)
    ideal = [20.0 * math.log10(sample_gain.ideal_gain(f, PERIOD)) for f in frequency]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    axis.semilogx(frequency, ideal, color="black", linewidth=1, label="ideal, p = 12/22")
    for corner in CORNERS:
        axis.plot(1e3, 20.0 * math.log10(tone_gain(run, "tone", corner)), "o", markersize=4, label=f"{corner}, 1 kHz")
    axis.plot(10e3, 20.0 * math.log10(tone_gain(run, "corner", "tt")), "s", color="black", markersize=4,
              label="tt, 10 kHz")
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="gain of the samples read at the end of phase 2")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(name, fontsize=8)
    figure.savefig(path, dpi=100)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/sc_filter of the run")
    parser.add_argument("name", help="the run's name, printed on every plot")
    parser.add_argument("--spectrum-corner", default="ss_hot")
    arguments = parser.parse_args()

    settling_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_settling.png")
    response_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_response.png")
    spectrum_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_spectrum.png", arguments.spectrum_corner)
    mismatch_plot(arguments.run, arguments.name, ROOT / "doc/datasheet_mismatch.png")


if __name__ == "__main__":
    main()
