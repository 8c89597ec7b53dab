"""Shares of the filter's held and phase-1 noise by block, section and schematic device."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from noise_total import MeasurementError, parse_rms, read_figures

ROOT = Path(__file__).resolve().parents[1]
IP = ROOT / "ip"

RUNS = (
    ("held", "held_uvrms", "held_summary.txt"),
    ("phase1", "phase1_uvrms", "phase1_summary.txt"),
)
TITLES = {"held": "Held", "phase1": "Phase 1"}

RAILS = {"vdd", "vss"}
TESTBENCH = "testbench"
DUMMY = "dummy"
NO_SECTION = "no section"
FLICKER = "1overf"
TOTAL = "onoise_total"

TOLERANCE = 0.005
LARGEST = 10
ROUNDS_TO_ZERO = 0.05


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    section: str = NO_SECTION


@dataclass
class Target:
    block: str
    section: str
    device: str


@dataclass
class Split:
    uvrms: float
    bench_uvrms: float
    flicker: float
    blocks: dict = field(default_factory=dict)
    sections: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


# netlist reading

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and inline comments dropped, blank lines kept."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line.startswith("*"):
            line = line.split("$", 1)[0].strip()
        if line.startswith("+") and lines and lines[-1]:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line):
    """Name, nodes and model of an element line: the words before the parameters, the last one the model."""
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3:
        return None
    return Device(words[0], words[1:-1], words[-1])


def read_subcircuits(path, labelled=False):
    """Subcircuits of a file and their elements, each under the label of its section when labelled is set.

    A section starts at a comment that follows a blank line or the .subckt line, and that comment's first
    line is its label. Later comment lines of the same block explain and are skipped.
    """
    circuits = {}
    name = None
    section = NO_SECTION
    after_gap = False
    for line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = lower.split()
            if len(words) < 2:
                raise MeasurementError(f"{path}: .subckt without a name")
            name, section, after_gap = words[1], NO_SECTION, True
            circuits[name] = []
        elif lower.startswith(".ends"):
            name = None
        elif name is None:
            continue
        elif not line:
            after_gap = True
        elif line.startswith("*"):
            if labelled and after_gap:
                section = line.lstrip("*").strip() or NO_SECTION
            after_gap = False
        elif not line.startswith("."):
            device = parse_element(line)
            if device is None:
                raise MeasurementError(f"{path}: element line without nodes: {line!r}")
            device.section = section
            circuits[name].append(device)
            after_gap = False
    return circuits


def read_run_deck(folder):
    """Top-level elements of the run's deck, and the subcircuits it and its own includes define."""
    deck = Path(folder) / "run.sp"
    lines = logical_lines(deck)
    title = lines[0].lstrip("*").strip() if lines else ""

    top = {}
    depth = 0
    for line in lines[1:]:
        lower = line.lower()
        if lower.startswith(".subckt"):
            depth += 1
        elif lower.startswith(".ends"):
            depth -= 1
        elif lower.startswith(".control"):
            break
        elif depth == 0 and line and not line.startswith((".", "*")):
            element = parse_element(line)
            if element is not None:
                top[element.name] = element

    # The kit's files are included from outside the run folder and hold no block.
    circuits = read_subcircuits(deck)
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = (Path(folder) / words[1].strip("'\"")).resolve()
            if path.parent == Path(folder).resolve():
                circuits.update(read_subcircuits(path))
    return title, top, circuits


# extracted devices to schematic devices

def base_model(model):
    """Magic extracts a poly resistor under the kit's fixed-width name (res_high_po_0p35), which the kit
    defines as the generic model at that width."""
    return re.sub(r"^(sky130_fd_pr__res_x?high_po)_\dp\d+$", r"\1", model)


def terminal_key(device):
    """Model and nets, with a MOS's drain and source, and a two-ended device's ends, in either order."""
    nodes = device.nodes
    model = base_model(device.model)
    if len(nodes) == 4:
        drain, gate, source, body = nodes
        return model, gate, body, tuple(sorted((drain, source)))
    if len(nodes) in (2, 3):
        return model, tuple(sorted(nodes[:2])), tuple(nodes[2:])
    return model, tuple(nodes)


def map_block(block, simulated, schematic):
    """Schematic device and section of every simulated device of a block.

    A block simulated as its schematic keeps its instance names. An extracted block's devices are matched by
    model and nets, so fingers of one device, and parallel schematic devices on the same nets, come together.
    """
    by_name = {device.name: device for device in schematic}
    if all(device.name in by_name and terminal_key(device) == terminal_key(by_name[device.name])
           for device in simulated):
        return {device.name: Target(block, by_name[device.name].section, device.name) for device in simulated}

    groups = defaultdict(list)
    for device in schematic:
        groups[terminal_key(device)].append(device)

    mapping = {}
    for device in simulated:
        # capacitors of the extraction's wiring are no devices
        if not device.name.startswith("x"):
            continue
        if set(device.nodes) <= RAILS:
            mapping[device.name] = Target(block, DUMMY, DUMMY)
            continue
        matches = groups.get(terminal_key(device))
        if not matches:
            raise MeasurementError(f"{block}: {device.name} ({device.model} on {' '.join(device.nodes)}) "
                                   "maps to no schematic device")
        sections = {match.section for match in matches}
        if len(sections) > 1:
            raise MeasurementError(f"{block}: {device.name} matches {', '.join(m.name for m in matches)}, "
                                   f"which sit in different sections")
        mapping[device.name] = Target(block, sections.pop(), ", ".join(match.name for match in matches))
    return mapping


def read_blocks(folder, ip=IP):
    """The run's title, its top-level elements, and each block instance's map of devices to targets."""
    title, top, circuits = read_run_deck(folder)
    blocks = {}
    for instance in top.values():
        if not instance.name.startswith("x") or instance.model not in circuits:
            continue
        cell = instance.model
        schematic = read_subcircuits(Path(ip) / f"{cell}.spice", labelled=True)
        if cell not in schematic:
            raise MeasurementError(f"{ip}/{cell}.spice: no subcircuit {cell}")
        blocks[instance.name] = map_block(cell, circuits[cell], schematic[cell])
    return title, top, blocks


def locate(generator, top, blocks):
    """Block, section and schematic device of a generator's instance path, such as m.xamp2.x25.msky130..."""
    parts = generator.split(".")
    if len(parts) == 1:
        instance, inner = parts[0], None
    else:
        instance, inner = parts[1], parts[2] if len(parts) > 2 else None
    if instance not in top:
        raise MeasurementError(f"{generator}: {instance} is no element of the run's deck")
    if instance not in blocks:
        return Target(TESTBENCH, TESTBENCH, instance)
    target = blocks[instance].get(inner)
    if target is None:
        raise MeasurementError(f"{generator}: {inner} of {instance} maps to no schematic device")
    return target


# noise summary

def read_summary(path):
    """Integrated output noise of every generator and of each of its parts, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: line {number} is not 'vector = value': {line!r}")
        name, text = match.groups()
        if not name.startswith(TOTAL):
            continue
        values[name] = parse_rms(path, f"line {number}, {name}", text)
    return values


def generators(values, path):
    """Each generator's noise keyed by its instance path, and the flicker power of all of them.

    ngspice names a generator's parts after it, joined by a dot (BSIM4) or an underscore (resistors), so a
    vector whose name less its last part is another generator's is that generator's part.
    """
    totals, flicker = {}, 0.0
    for name, value in values.items():
        if name == TOTAL:
            continue
        part = None
        for separator in "._":
            head, _, tail = name.rpartition(separator)
            if head != TOTAL and head in values and "." not in tail:
                part = tail
        if part == FLICKER:
            flicker += value * value
        if part is not None:
            continue
        if len(name) < len(TOTAL) + 2 or name[len(TOTAL)] not in "._":
            raise MeasurementError(f"{path}: {name} names no generator")
        totals[name[len(TOTAL) + 1:]] = value
    if not totals:
        raise MeasurementError(f"{path}: no generator's noise")
    return totals, flicker


# shares

def split_run(values, path, uvrms, bench_uvrms, top, blocks):
    """Shares of one run's noise power in percent, checked against the totals."""
    if abs(uvrms / bench_uvrms - 1.0) > TOLERANCE:
        raise MeasurementError(f"{path}: total {uvrms:.6g} uVrms differs from the noise bench's "
                               f"{bench_uvrms:.6g} uVrms by more than {100 * TOLERANCE:g}%")
    power = (1e-6 * uvrms) ** 2
    totals, flicker = generators(values, path)
    split = Split(uvrms, bench_uvrms, 100.0 * flicker / power)
    for generator, value in totals.items():
        target = locate(generator, top, blocks)
        share = 100.0 * value * value / power
        for table, key in ((split.blocks, target.block), (split.sections, (target.block, target.section)),
                           (split.devices, (target.block, target.device))):
            table[key] = table.get(key, 0.0) + share

    added = sum(split.blocks.values())
    if abs(added - 100.0) > 100.0 * TOLERANCE:
        raise MeasurementError(f"{path}: the generators add to {added:.3f}% of the total, "
                               f"not 100 within {100 * TOLERANCE:g}%")
    return split


def measure(folder, noise_log, ip=IP):
    """The split of the held and the phase-1 noise of one run of the split deck."""
    folder = Path(folder)
    title, top, blocks = read_blocks(folder, ip)
    names = [name for _, name, _ in RUNS]
    figures = read_figures(folder / "run.log", names)
    bench = read_figures(noise_log, names)
    for name in names:
        if bench[name] <= 0.0:
            raise MeasurementError(f"{noise_log}: {name} must be above zero")
    splits = {}
    for run, name, summary in RUNS:
        path = folder / summary
        splits[run] = split_run(read_summary(path), path, figures[name], bench[name], top, blocks)
    return title, splits


def largest(shares, count):
    """Keys of the count largest shares, largest first."""
    return sorted(shares, key=lambda key: -shares[key])[:count]


# report

def table(title, splits):
    """Markdown table of one corner's split, held and phase 1 side by side."""
    runs = [run for run, _, _ in RUNS]
    first = splits[runs[0]]

    def row(kind, part, values):
        cells = " | ".join(f"{value:.1f}" for value in values)
        return f"| {kind} | {part} | {cells} |"

    held, phase1 = splits["held"], splits["phase1"]
    lines = [f"Noise split, {title}", "",
             f"Held output {held.uvrms:.2f} uVrms and phase-1 summing node {phase1.uvrms:.2f} uVrms, where the "
             f"noise bench gives {held.bench_uvrms:.2f} and {phase1.bench_uvrms:.2f}. Shares are of each run's "
             "noise power, in percent.", ""]
    lines += ["| Kind | Part | " + " | ".join(TITLES[run] for run in runs) + " |",
              "|---|---|" + "---|" * len(runs)]
    lines.append(row("flicker", "every device", [splits[run].flicker for run in runs]))

    blocks = largest(first.blocks, len(first.blocks))
    for block in blocks:
        lines.append(row("block", block, [splits[run].blocks.get(block, 0.0) for run in runs]))

    # Sections and devices that round to zero in every run are left out to keep the table short.
    left_out = 0
    for block in blocks:
        sections = {key: share for key, share in first.sections.items() if key[0] == block}
        for key in largest(sections, len(sections)):
            values = [splits[run].sections.get(key, 0.0) for run in runs]
            if max(values) < ROUNDS_TO_ZERO:
                left_out += 1
                continue
            lines.append(row("section", f"{block}: {key[1]}", values))

    chosen = []
    for run in runs:
        chosen += [key for key in largest(splits[run].devices, LARGEST) if key not in chosen]
    chosen.sort(key=lambda key: -first.devices.get(key, 0.0))
    for key in chosen:
        values = [splits[run].devices.get(key, 0.0) for run in runs]
        if max(values) >= ROUNDS_TO_ZERO:
            lines.append(row("device", f"{key[0]} {key[1]}", values))

    lines += ["", f"Devices are the {LARGEST} largest of each run. {left_out} sections under {ROUNDS_TO_ZERO}% "
              "in both runs are left out."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the noise_split bench")
    parser.add_argument("noise_log", help="run.log of the noise bench at the same corner")
    parser.add_argument("--ip", default=str(IP), help="folder of the blocks' schematics")
    arguments = parser.parse_args(argv)
    try:
        title, splits = measure(arguments.folder, arguments.noise_log, arguments.ip)
    except MeasurementError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(table(title, splits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
