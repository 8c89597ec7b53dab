"""Sampled output noise of the biquad from its noise bench's four .noise figures plus kT/C."""

import os
import sys
from pathlib import Path

from noise_total import MeasurementError, load_model, read_figures, read_temperature

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sc_biquad.py"

FIGURES = ("a_held_uvrms", "a_phase1_uvrms", "b_held_uvrms", "b_phase1_uvrms")


def measure(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    figures = read_figures(Path(folder) / "run.log", FIGURES)
    temp_c = read_temperature(environment)
    model = load_model(MODEL)

    # the model works in volts, the bench in microvolts
    try:
        output = model.total_output_noise(*(1e-6 * figures[name] for name in FIGURES), temp_c)
        ktc = model.ktc_output_noise(temp_c)
    except model.ModelError as error:
        raise MeasurementError(str(error)) from None
    return {"output_uvrms": 1e6 * output, "ktc_uvrms": 1e6 * ktc}


def main(environment=None):
    try:
        figures = measure(os.environ if environment is None else environment)
    except MeasurementError as error:
        print(f"biquad_noise_total: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
