"""Sampled output noise of the filter from the noise bench's .noise figures plus kT/C of C1 and C3."""

import importlib.util
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sc_filter.py"

FIGURES = ("held_uvrms", "phase1_uvrms")


class MeasurementError(Exception):
    pass


def load_model(path=MODEL):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("sc_filter_model", path)
    model = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(model)
    except ImportError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return model


def read_figures(path, names=FIGURES):
    """The named 'name = number' lines of a run log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise MeasurementError(f"{path}: {name} is printed more than once")
        found[name] = parse_rms(path, name, text)

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no line '{missing[0]} = number'")
    return found


def parse_rms(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0.0:
        raise MeasurementError(f"{path}: {name} must be a finite rms value, got {text!r}")
    return value


def read_temperature(environment):
    text = environment.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        temp_c = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not math.isfinite(temp_c):
        raise MeasurementError(f"SIGNOFF_TEMP is not finite: {text!r}")
    return temp_c


def measure(environment, model_path=MODEL, names=FIGURES):
    """Output noise from the run log's figures, in the order that the model's total_output_noise takes them."""
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    figures = read_figures(Path(folder) / "run.log", names)
    temp_c = read_temperature(environment)
    model = load_model(model_path)

    # the model works in volts, the bench in microvolts
    try:
        output = model.total_output_noise(*(1e-6 * figures[name] for name in names), temp_c)
        ktc = model.ktc_output_noise(temp_c)
    except model.ModelError as error:
        raise MeasurementError(str(error)) from None
    return {"output_uvrms": 1e6 * output, "ktc_uvrms": 1e6 * ktc}


def main(environment=None, model_path=MODEL, names=FIGURES, program="noise_total"):
    try:
        figures = measure(os.environ if environment is None else environment, model_path, names)
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
