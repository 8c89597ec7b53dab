"""Least-current sizing of the filter's three-stage NMC op-amp; writes design/opamp_sizing.md."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from settling import NmcAmplifier, map_open_loop, solve_settling

SIZING_FILE = Path(__file__).with_name("opamp_sizing.md")

# Unity-gain design point
PHASE_MARGIN_UNITY = 65.0
XI0_UNITY = 0.6
BETA_UNITY = 1.0
LOAD_UNITY = 10e-12

# Integrate-phase loop of the filter
BETA_FILTER = 0.65
LOAD_FILTER = 11.5e-12

# Settling target
ALLOWED_ERROR = 5e-4
SETTLING_TIME = 2.0e-6
STEP = 0.62
SLEW_RATE = 1.5e6

# Margins and floors
GBW_MARGIN = 1.25
SLEW_MARGIN = 1.3
GM_ID_LIMIT = 20.0
CC1_MIN = 3e-12
CC2_MIN = 1e-12
MIRROR_GM_ID = 20.0
MIRROR_NODE = 2.5e-12
MIRROR_POLE_RATIO = 5.0

# As built
# The pair and its loads have twice the solver's area for offset, which raises gm1, so Cc1 follows it. Stage 1
# and stage 2 are then scaled with their Miller capacitors for noise, which keeps the GBW and omega0 and cuts
# each stage's held noise power by its factor. Stage 3 carries the slew floor of the larger capacitors.
OFFSET_SCALE_STAGE1 = 1.5
NOISE_SCALE_STAGE1 = 1.5
NOISE_SCALE_STAGE2 = 3.0

# Search grid
CC1_GRID = np.round(np.arange(CC1_MIN * 1e12, 6.0 + 1e-9, 0.1), 1) * 1e-12
CC2_GRID = np.round(np.arange(CC2_MIN * 1e12, 3.0 + 1e-9, 0.1), 1) * 1e-12


@dataclass(frozen=True)
class Stage:
    name: str
    gm: float
    branches: int
    floors: dict

    @property
    def branch_current(self):
        return max(self.floors.values())

    @property
    def current(self):
        return self.branches * self.branch_current

    @property
    def binding(self):
        return max(self.floors, key=self.floors.get)

    @property
    def gm_id(self):
        return self.gm / self.branch_current


def size_stages(design, gbw, cc1, cc2, unity_crossover):
    """Stage currents at one choice of Cc1 and Cc2, each set by its largest floor."""
    omega0 = design.omega0(gbw)
    amplifier = NmcAmplifier.from_design(gbw, omega0, design.xi0, cc1, cc2, LOAD_FILTER)
    mirror_gm = MIRROR_POLE_RATIO * unity_crossover * MIRROR_NODE

    # The pair runs at tail / 2 a side, and its mirror pole gm_load / C_node must
    # sit above five times the unity-gain crossover.
    pair = Stage("input pair", amplifier.gm1, 2, {
        "gm/ID": amplifier.gm1 / GM_ID_LIMIT,
        "slew": SLEW_MARGIN * SLEW_RATE * cc1 / 2.0,
        "mirror pole": mirror_gm / MIRROR_GM_ID,
    })

    # Stage 2 carries the same current in its common-source branch and in its sink.
    second = Stage("stage 2", amplifier.gm2, 2, {
        "gm/ID": amplifier.gm2 / GM_ID_LIMIT,
        "slew": SLEW_MARGIN * SLEW_RATE * cc2,
    })

    third = Stage("stage 3", amplifier.gm3, 1, {
        "gm/ID": amplifier.gm3 / GM_ID_LIMIT,
        "slew": SLEW_MARGIN * SLEW_RATE * (LOAD_FILTER + cc1 + cc2),
    })
    return amplifier, (pair, second, third)


def least_current(design, gbw, unity_crossover):
    best = None
    for cc1 in CC1_GRID:
        for cc2 in CC2_GRID:
            amplifier, stages = size_stages(design, gbw, cc1, cc2, unity_crossover)
            total = sum(stage.current for stage in stages)
            if best is None or total < best[0] - 1e-15:
                best = (total, amplifier, stages)
    return best


def solve():
    phase_margin_filter, xi0_filter = map_open_loop(
        PHASE_MARGIN_UNITY, XI0_UNITY, BETA_UNITY, LOAD_UNITY, BETA_FILTER, LOAD_FILTER)
    design = solve_settling(
        phase_margin_filter, xi0_filter, ALLOWED_ERROR, SETTLING_TIME, STEP, SLEW_RATE, BETA_FILTER)
    gbw = GBW_MARGIN * design.gbw_min

    # The crossover does not depend on Cc1 or Cc2, only on GBW, omega0 and xi0.
    reference = NmcAmplifier.from_design(gbw, design.omega0(gbw), design.xi0, CC1_MIN, CC2_MIN, LOAD_FILTER)
    unity_crossover = reference.with_load(LOAD_UNITY).crossover(BETA_UNITY)

    total, amplifier, stages = least_current(design, gbw, unity_crossover)
    return design, gbw, amplifier, stages, total, unity_crossover


def built(amplifier, stages):
    """The as-built gm, Miller capacitors and stage currents at the slowest corner."""
    pair, second, third = stages
    stage1 = OFFSET_SCALE_STAGE1 * NOISE_SCALE_STAGE1
    cc1 = stage1 * amplifier.cc1
    cc2 = NOISE_SCALE_STAGE2 * amplifier.cc2
    scaled = NmcAmplifier(stage1 * amplifier.gm1, NOISE_SCALE_STAGE2 * amplifier.gm2, amplifier.gm3,
                          cc1, cc2, amplifier.load)
    currents = {
        "input pair": NOISE_SCALE_STAGE1 * pair.current,
        "stage 2": NOISE_SCALE_STAGE2 * second.current,
        "stage 3": max(third.current, SLEW_MARGIN * SLEW_RATE * (LOAD_FILTER + cc1 + cc2)),
    }
    return scaled, currents


def render():
    design, gbw, amplifier, stages, total, unity_crossover = solve()
    scaled, currents = built(amplifier, stages)
    unity = amplifier.with_load(LOAD_UNITY)
    pair = stages[0]
    mirror_pole = MIRROR_GM_ID * pair.branch_current / (2.0 * math.pi * MIRROR_NODE)

    lines = [
        "Generated by `python3 design/size_opamp.py`; do not edit.",
        "",
        "# Op-amp sizing",
        "",
        f"We fix PM = {PHASE_MARGIN_UNITY:g} deg and xi0 = {XI0_UNITY:g} in unity gain with {LOAD_UNITY * 1e12:g} pF "
        f"and carry the same gm and Cc values into the filter's integrate-phase loop (beta = {BETA_FILTER:g}, "
        f"CL = {LOAD_FILTER * 1e12:g} pF), where alpha, xi and W_SS are solved for {ALLOWED_ERROR * 100:g}% settling. "
        f"The chosen GBW is {GBW_MARGIN:g} x GBW_min, as margin for the corners. "
        f"Every slew floor carries {SLEW_MARGIN:g} x the slew rate, and the currents are those the slowest corner must deliver.",
        "",
        "## Loop",
        "",
        "| Quantity | Unity gain | Filter loop |",
        "|---|---|---|",
        f"| beta | {BETA_UNITY:g} | {BETA_FILTER:g} |",
        f"| CL | {LOAD_UNITY * 1e12:g} pF | {LOAD_FILTER * 1e12:g} pF |",
        f"| xi0 | {unity.xi0:.3f} | {amplifier.xi0:.3f} |",
        f"| PM, crossover at beta GBW (A.7) | {unity.closed_form_phase_margin(BETA_UNITY):.1f} deg "
        f"| {amplifier.closed_form_phase_margin(BETA_FILTER):.1f} deg |",
        f"| PM, numerical crossover | {unity.phase_margin(BETA_UNITY):.1f} deg "
        f"| {amplifier.phase_margin(BETA_FILTER):.1f} deg |",
        f"| crossover | {unity.crossover(BETA_UNITY) / (2e6 * math.pi):.3f} MHz "
        f"| {amplifier.crossover(BETA_FILTER) / (2e6 * math.pi):.3f} MHz |",
        f"| omega0 / 2 pi | {unity.omega0 / (2e6 * math.pi):.3f} MHz | {amplifier.omega0 / (2e6 * math.pi):.3f} MHz |",
        "",
        "## Settling solution in the filter loop",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| alpha | {design.alpha:.3f} |",
        f"| xi | {design.xi:.3f} |",
        f"| W_SS | {design.w_ss:.2f} |",
        f"| n | {design.n:.3f} |",
        f"| t_SS = {SETTLING_TIME * 1e6:g} us - {STEP:g} V / {SLEW_RATE * 1e-6:g} V/us | {design.t_ss * 1e6:.3f} us |",
        f"| GBW_min | {design.gbw_min * 1e-6:.3f} MHz |",
        f"| GBW chosen | {gbw * 1e-6:.3f} MHz |",
        f"| Cc1 | {amplifier.cc1 * 1e12:.1f} pF |",
        f"| Cc2 | {amplifier.cc2 * 1e12:.1f} pF |",
        f"| gm1 | {amplifier.gm1 * 1e6:.1f} uS |",
        f"| gm2 | {amplifier.gm2 * 1e6:.1f} uS |",
        f"| gm3 | {amplifier.gm3 * 1e6:.1f} uS |",
        "",
        "## Stage currents",
        "",
        f"Each branch takes the largest of its floors. The gm/ID floor is the current at gm/ID = {GM_ID_LIMIT:g}. "
        "The pair's floors are per side, and stage 2 runs its common-source branch and its sink at the same current.",
        "",
        "| Stage | gm | gm/ID floor | Slew floor | Mirror-pole floor | Branches | Current | gm/ID | Set by |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for stage in stages:
        mirror = stage.floors.get("mirror pole")
        mirror_text = f"{mirror * 1e6:.2f} uA" if mirror is not None else "-"
        lines.append(
            f"| {stage.name} | {stage.gm * 1e6:.1f} uS | {stage.floors['gm/ID'] * 1e6:.2f} uA "
            f"| {stage.floors['slew'] * 1e6:.2f} uA | {mirror_text} | {stage.branches} "
            f"| {stage.current * 1e6:.2f} uA | {stage.gm_id:.1f} | {stage.binding} |")
    lines += [
        f"| total | | | | | | {total * 1e6:.2f} uA | | |",
        "",
        "## As built",
        "",
        "The pair and its loads have twice the solver's area for offset at the same current, so gm1 and Cc1 "
        f"rise by {OFFSET_SCALE_STAGE1:g}. For noise, stage 1 is then scaled by {NOISE_SCALE_STAGE1:g} and stage 2 by "
        f"{NOISE_SCALE_STAGE2:g}, each with its Miller capacitor, which keeps the GBW and omega0. Stage 3 takes the "
        "slew floor of the larger capacitors, from which the built xm10 falls short by 5% at ss_cold (1.24 times "
        "the slew rate instead of 1.3).",
        "",
        "| Quantity | Solver | As built |",
        "|---|---|---|",
        f"| Cc1 | {amplifier.cc1 * 1e12:.2f} pF | {scaled.cc1 * 1e12:.2f} pF |",
        f"| Cc2 | {amplifier.cc2 * 1e12:.2f} pF | {scaled.cc2 * 1e12:.2f} pF |",
        f"| gm1 | {amplifier.gm1 * 1e6:.1f} uS | {scaled.gm1 * 1e6:.1f} uS |",
        f"| gm2 | {amplifier.gm2 * 1e6:.1f} uS | {scaled.gm2 * 1e6:.1f} uS |",
        f"| GBW | {amplifier.gbw * 1e-6:.3f} MHz | {scaled.gbw * 1e-6:.3f} MHz |",
        f"| omega0 / 2 pi | {amplifier.omega0 / (2e6 * math.pi):.3f} MHz | {scaled.omega0 / (2e6 * math.pi):.3f} MHz |",
        f"| input pair current | {pair.current * 1e6:.2f} uA | {currents['input pair'] * 1e6:.2f} uA |",
        f"| stage 2 current | {stages[1].current * 1e6:.2f} uA | {currents['stage 2'] * 1e6:.2f} uA |",
        f"| stage 3 current | {stages[2].current * 1e6:.2f} uA | {currents['stage 3'] * 1e6:.2f} uA |",
        f"| total | {total * 1e6:.2f} uA | {sum(currents.values()) * 1e6:.2f} uA |",
        "",
        "## Assumptions",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| allowed error, settling time | {ALLOWED_ERROR * 100:g}%, {SETTLING_TIME * 1e6:g} us |",
        f"| slew step and rate | {STEP:g} V at {SLEW_RATE * 1e-6:g} V/us |",
        f"| stage-3 slew load | {LOAD_FILTER * 1e12:g} pF + Cc1 + Cc2 |",
        f"| Cc1 search | {CC1_GRID[0] * 1e12:.1f} pF to {CC1_GRID[-1] * 1e12:.1f} pF, at least {CC1_MIN * 1e12:g} pF for noise |",
        f"| Cc2 search | {CC2_GRID[0] * 1e12:.1f} pF to {CC2_GRID[-1] * 1e12:.1f} pF, "
        "ten times an estimated 0.1 pF at the stage-2 output |",
        f"| mirror node | {MIRROR_NODE * 1e12:g} pF with the loads sized for offset, load gm/ID {MIRROR_GM_ID:g} |",
        f"| mirror pole | {mirror_pole * 1e-6:.2f} MHz, {mirror_pole * 2.0 * math.pi / unity_crossover:.1f} x "
        "the unity-gain crossover |",
        f"| gm3 / gm2 | {amplifier.gm3 / amplifier.gm2:.1f} |",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed table and fail if it is stale")
    arguments = parser.parse_args(argv)

    text = render()
    if arguments.check:
        if not SIZING_FILE.exists() or SIZING_FILE.read_text() != text:
            print(f"{SIZING_FILE.name} is stale; run python3 design/size_opamp.py", file=sys.stderr)
            return 1
        return 0

    print(text, end="")
    SIZING_FILE.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
