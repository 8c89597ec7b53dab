"""Sampled output noise of the biquad from its noise bench's four .noise figures plus kT/C."""

import sys
from pathlib import Path

import noise_total

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sc_biquad.py"

FIGURES = ("a_held_uvrms", "a_phase1_uvrms", "b_held_uvrms", "b_phase1_uvrms")


def main(environment=None):
    return noise_total.main(environment, MODEL, FIGURES, "biquad_noise_total")


if __name__ == "__main__":
    sys.exit(main())
