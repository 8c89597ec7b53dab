"""Model bench: the op-amp and the summing node at one corner, and the model's settling and tone."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sc_filter as model  # noqa: E402

DECKS = {
    "loop_gain": ROOT / "benches/model/loop_gain.sp",
    "slew": ROOT / "benches/model/slew.sp",
    "step": ROOT / "benches/settle.sp",
    "period": ROOT / "benches/model/period_charge.sp",
}

# settle.sp starts its timer at the early phase-2 edge, 20 ns before phase 2 closes S3 and S6
TIMER_LEAD = 20e-9
ALLOWED_ERROR = 250e-6
STEP = 0.5

# coherent tone of 0.6 Vpp, 41 periods in 4096 samples (1000.98 Hz)
TONE_AMPLITUDE = 0.3
TONE_CYCLES = 41
TONE_SAMPLES = 4096

# the period deck's cases, a rising and a falling input through each of five levels
PERIOD_CASES = 10
PERIOD_QUANTITIES = ["input", "slope", "out_2_uv", "vg_2_uv", "cv_2_uv", "out_3_uv", "vg_3_uv", "cv_3_uv"]

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\bfailed!)", re.IGNORECASE)


class BenchError(Exception):
    pass


def deck_for(template, header, netlist):
    """The deck with its own cell includes swapped for the corner's header and netlist."""
    lines = Path(template).read_text().splitlines()
    includes = [index for index, line in enumerate(lines) if line.lower().startswith(".include")]
    if not includes:
        raise BenchError(f"{template}: no .include lines to replace")
    kept = [line for index, line in enumerate(lines) if index not in includes]
    return "\n".join(kept[:1] + [f".include {header}", f".include {netlist}"] + kept[1:]) + "\n"


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return figures


def read_columns(path, names):
    """Scale and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than two data lines")
    header = rows[0]
    if header[1:] != list(names):
        raise BenchError(f"{path}: columns {header} are not the scale and {list(names)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a data line is not numeric") from None
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or non-finite data")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def simulate(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_for(DECKS[name], header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}, see {folder / (name + '.log')}")
    check_run(name, result.stdout)
    return result.stdout


def check_run(name, text):
    """A failed measure or an error in the log fails the run, since ngspice carries on after both."""
    for line in text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"ngspice {name}: {line.strip()}")


def summing_node(text):
    """The summing node's charge, Cv's phase-1 level and the charge per input slope at each level of the period deck.

    Each level has a rising and a falling input. Their mean is the charge and phase-1 level of a still input at
    the held level between them, and their difference over the two slopes is the charge per slope.
    """
    names = [f"{quantity}_{case}" for case in range(PERIOD_CASES) for quantity in PERIOD_QUANTITIES]
    figures = read_figures(text, names)
    pairs = {}
    for case in range(PERIOD_CASES):
        value = {quantity: figures[f"{quantity}_{case}"] for quantity in PERIOD_QUANTITIES}
        sample = value["input"]
        held = sample + 1e-6 * value["out_2_uv"]
        phase1 = 1e-6 * value["cv_3_uv"]
        charge = model.period_charge(held, 1e-6 * value["vg_2_uv"], 1e-6 * value["cv_2_uv"],
                                     sample + 1e-6 * value["out_3_uv"], 1e-6 * value["vg_3_uv"], phase1, sample)
        pairs.setdefault(round(sample, 6), []).append((value["slope"], held, charge, phase1))

    rows = []
    for level, cases in sorted(pairs.items()):
        if len(cases) != 2 or not min(cases)[0] < 0.0 < max(cases)[0]:
            raise BenchError(f"the period deck needs one rising and one falling input at {level:g} V")
        rows.append(sorted(cases))
    if len(rows) < 3:
        raise BenchError(f"the period deck gave {len(rows)} input levels, fewer than 3")
    levels, charges, phase1 = zip(*[[(up + down) / 2.0 for up, down in zip(rising[1:], falling[1:])]
                                    for falling, rising in rows])
    still = model.SummingNode(levels, charges, phase1, [0.0] * len(rows))

    # The rising input holds out lower than the falling one, so the still charge's slope takes that part out.
    slope_charges = []
    for level, (falling, rising) in zip(levels, rows):
        held_part = still.charge_slope(level) * (rising[1] - falling[1])
        slope_charges.append((rising[2] - falling[2] - held_part) / (rising[0] - falling[0]))
    return model.SummingNode(levels, charges, phase1, slope_charges)


def extract(folder, loop_text, slew_text):
    loop_figures = read_figures(loop_text, ["offset_mv", "gain_low_db", "gain_high_db"])
    offset = loop_figures["offset_mv"] * 1e-3
    slew = read_figures(slew_text, ["slew_rise_v_per_us", "slew_fall_v_per_us"])

    frequency, voltage = read_columns(
        folder / "voltage_injection.txt", ["out_re", "out_im", "inn_re", "inn_im", "vg_re", "vg_im"])
    current_frequency, current = read_columns(folder / "current_injection.txt", ["current_re", "current_im"])
    if not np.allclose(frequency, current_frequency):
        raise BenchError("the two injections were swept over different frequencies")
    out = voltage["out_re"] + 1j * voltage["out_im"]
    inn = voltage["inn_re"] + 1j * voltage["inn_im"]
    vg = voltage["vg_re"] + 1j * voltage["vg_im"]
    through = current["current_re"] + 1j * current["current_im"]

    open_loop = -out / inn
    loop_gain = model.middlebrook_loop_gain(-vg / inn, through / (1.0 - through))

    dc_gain, _, gbw = model.fit_open_loop(frequency, open_loop)
    crossover = crossing_frequency(frequency, loop_gain)
    loop_bandwidth, omega0, xi0 = model.fit_loop(frequency, loop_gain, (crossover / 10.0, 2.0 * crossover))
    beta = loop_bandwidth / (2.0 * math.pi * gbw)
    opamp = model.OpAmp(dc_gain, gbw, beta, omega0, xi0,
                        slew["slew_rise_v_per_us"] * 1e6, slew["slew_fall_v_per_us"] * 1e6, offset)
    gain_levels = ([0.65, 0.9, 1.15],
                   [10.0 ** (loop_figures["gain_low_db"] / 20.0), dc_gain, 10.0 ** (loop_figures["gain_high_db"] / 20.0)])
    return opamp, crossover, gain_levels


def crossing_frequency(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the loop gain does not cross unity inside the sweep")
    index = below[0]
    return float(np.exp(np.interp(0.0, np.log(magnitude[index - 1:index + 1][::-1]),
                                  np.log(frequency[index - 1:index + 1][::-1]))))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    (folder / ".spiceinit").write_text(SPICE_INIT)

    loop_text = simulate("loop_gain", folder, header, netlist)
    slew_text = simulate("slew", folder, header, netlist)
    step_text = simulate("step", folder, header, netlist)
    period_text = simulate("period", folder, header, netlist)

    opamp, crossover, gain_levels = extract(folder, loop_text, slew_text)
    node = summing_node(period_text)
    measured = read_figures(step_text, ["settle_rise_us", "settle_fall_us", "settle_us"])
    alpha, xi, omega_n = opamp.closed_loop()

    rise = TIMER_LEAD + model.settling_time(opamp, STEP, ALLOWED_ERROR, rising=True)
    fall = TIMER_LEAD + model.settling_time(opamp, STEP, ALLOWED_ERROR, rising=False)
    predicted = max(rise, fall)
    error_pct = 100.0 * (predicted * 1e6 - measured["settle_us"]) / measured["settle_us"]

    samples = model.tone_samples(opamp, TONE_AMPLITUDE, TONE_CYCLES, TONE_SAMPLES, gain_levels, node)
    np.savetxt(folder / "model_tone.txt", samples, header="output samples of the model's tone, V")
    harmonics = model.harmonic_levels(samples, TONE_CYCLES)
    bare = model.tone_samples(opamp, TONE_AMPLITUDE, TONE_CYCLES, TONE_SAMPLES, gain_levels)

    figures = {
        "dc_gain_db": 20.0 * math.log10(opamp.dc_gain),
        "gbw_mhz": opamp.gbw / 1e6,
        "beta": opamp.beta,
        "pair_mhz": opamp.omega0 / (2.0 * math.pi) / 1e6,
        "damping": opamp.xi0,
        "slew_rise_v_per_us": opamp.slew_rise / 1e6,
        "slew_fall_v_per_us": opamp.slew_fall / 1e6,
        "offset_mv": opamp.offset * 1e3,
        "crossover_mhz": crossover / 1e6,
        "alpha": alpha,
        "xi": xi,
        "natural_mhz": omega_n / (2.0 * math.pi) / 1e6,
        "model_rise_us": rise * 1e6,
        "model_fall_us": fall * 1e6,
        "transistor_rise_us": measured["settle_rise_us"],
        "transistor_fall_us": measured["settle_fall_us"],
        "model_settle_us": predicted * 1e6,
        "transistor_settle_us": measured["settle_us"],
        "settle_error_pct": error_pct,
    }
    for level, charge, phase1, slope_charge in zip(node.levels, node.charges, node.phase1, node.slope_charges):
        figures[f"charge_{round(100 * level):03d}_uv"] = charge * 1e6
        figures[f"phase1_vg_{round(100 * level):03d}_uv"] = phase1 * 1e6
        figures[f"slope_charge_{round(100 * level):03d}_ns"] = slope_charge * 1e9
    figures |= {
        "thd_without_node_dbc": model.harmonic_distortion(bare, TONE_CYCLES),
        "hd2_dbc": harmonics[2],
        "hd3_dbc": harmonics[3],
        "thd_dbc": model.harmonic_distortion(samples, TONE_CYCLES),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
