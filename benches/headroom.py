"""Headroom bench: the least drain-source voltage over vdsat of the op-amp's biased devices at its operating point."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from noise_split import map_block, read_subcircuits
from noise_total import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "ip" / "opamp.spice"
CELL = "opamp"
INSTANCE = "xamp"

# current sources, stage 2's input, mirrors and input pair
DEVICES = ["xmpb", "xmpn", "xmnb", "xmtail", "xm1a", "xm1b", "xm2a", "xm2b", "xm3", "xm4", "xm5", "xm6", "xm7",
           "xm8", "xm10"]

# out at both ends of the filter's output range, which the offset moves by a few millivolts
LEVELS = [0.65, 1.15]
LEVEL_TOLERANCE = 0.02

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
QUANTITIES = ("vds", "vdsat")
READING = re.compile(r"^(\S+) (vds|vdsat) =(.*)$")
OUT = re.compile(r"^out_v =(.*)$")
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b)", re.IGNORECASE)
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

DECK = """* Op-amp headroom with out at {level:g} V
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xbias ibias 0 vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp
cload out 0 10p

* unity gain through a level shift, so out sits at {level:g} V
vshift out inn dc {level:g}

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
{reads}
.endc
.end
"""


def mos_devices(devices):
    return [device for device in devices if MOS.match(device.model)]


def deck_text(level, header, netlist, devices):
    """One operating point with an explicit read of vds and vdsat for every MOS of the op-amp instance."""
    reads = []
    for index, device in enumerate(devices):
        for quantity in QUANTITIES:
            vector = f"{quantity}_{index}"
            reads += [f"let {vector} = @m.{INSTANCE}.{device.name}.m{device.model}[{quantity}]",
                      f'echo "{device.name} {quantity} = $&{vector}"']
    return DECK.format(level=level, header=header, netlist=netlist, reads="\n".join(reads))


def check_run(path, text):
    """An error in the log fails the run, since ngspice carries on after a failed read or operating point.

    A warning that gmin or source stepping failed is no failure, because ngspice goes on to the next method.
    """
    for line in text.splitlines():
        if FAILURE.match(line):
            raise MeasurementError(f"{path}: {line.strip()}")


def read_values(path, names):
    """vds and vdsat of each named device from a log's 'NAME vds = VALUE' lines, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = READING.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, quantity, text = match.group(1), match.group(2), match.group(3).strip()
        if (name, quantity) in values:
            raise MeasurementError(f"{path}: {name} {quantity} is printed more than once")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} {quantity} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} {quantity} is not finite: {text!r}")
        values[name, quantity] = value

    readings = {}
    for name in names:
        missing = [quantity for quantity in QUANTITIES if (name, quantity) not in values]
        if missing:
            raise MeasurementError(f"{path}: no line '{name} {missing[0]} = number'")
        readings[name] = (values[name, "vds"], values[name, "vdsat"])
    return readings


def check_level(path, level):
    """out must sit at its level, or the margins belong to another operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = [OUT.match(line.strip()) for line in path.read_text(errors="replace").splitlines()]
    found = [match.group(1).strip() for match in found if match]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines 'out_v = number', not one")
    try:
        out = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: out_v is not a number: {found[0]!r}") from None
    if not abs(out - level) <= LEVEL_TOLERANCE:
        raise MeasurementError(f"{path}: out is at {out:g} V, not within {1e3 * LEVEL_TOLERANCE:g} mV of "
                               f"{level:g} V")


def margin(vds, vdsat):
    """ngspice gives vds and vdsat in the device's own polarity, so a PMOS reads positive like an NMOS, and a
    finger drawn with drain and source swapped reads a negative vds. Magnitudes hold in every case."""
    return abs(vds) - abs(vdsat)


def check_listed(schematic, devices=DEVICES):
    names = {device.name for device in schematic}
    absent = [name for name in devices if name not in names]
    if absent:
        raise MeasurementError(f"{CELL}: {', '.join(absent)} not in the schematic")


def device_map(simulated, schematic):
    """Schematic devices of each simulated device. Parallel schematic devices on the same nets share fingers."""
    return {name: target.device.split(", ") for name, target in map_block(CELL, simulated, schematic).items()}


def least_margins(readings, mapping, devices=DEVICES):
    """Least margin of each listed device over its fingers and the levels, with the level and finger that set it.

    readings holds each level's vds and vdsat by simulated device, and mapping each simulated device's
    schematic devices.
    """
    least = {}
    for level, values in readings.items():
        for simulated, (vds, vdsat) in values.items():
            if simulated not in mapping:
                raise MeasurementError(f"{simulated} maps to no schematic device")
            for name in mapping[simulated]:
                if name not in devices:
                    continue
                value = margin(vds, vdsat)
                if name not in least or value < least[name][0]:
                    least[name] = (value, level, simulated)
    unmapped = [name for name in devices if name not in least]
    if unmapped:
        raise MeasurementError(f"no simulated MOS maps to {', '.join(unmapped)}")
    return least


def simulate(folder, level, header, netlist, devices):
    name = f"out_{round(1000 * level)}mv"
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(level, header, netlist, devices))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    check_run(log, result.stdout + result.stderr)
    check_level(log, level)
    return read_values(log, [device.name for device in devices])


def measure(folder, header, netlist, schematic=SCHEMATIC):
    simulated = read_subcircuits(netlist).get(CELL)
    if simulated is None:
        raise MeasurementError(f"{netlist}: no subcircuit {CELL}")
    drawn = read_subcircuits(schematic, labelled=True).get(CELL)
    if drawn is None:
        raise MeasurementError(f"{schematic}: no subcircuit {CELL}")
    check_listed(drawn)
    mapping = device_map(simulated, drawn)

    devices = mos_devices(simulated)
    readings = {level: simulate(folder, level, header, netlist, devices) for level in LEVELS}
    return least_margins(readings, mapping)


def report(least, devices=DEVICES):
    lines = [f"{name}_mv = {1e3 * least[name][0]:.1f}" for name in devices]
    worst = min(devices, key=lambda name: least[name][0])
    value, level, simulated = least[worst]
    lines.append(f"least_mv = {1e3 * value:.1f}")
    finger = f", finger {simulated}," if simulated != worst else ""
    lines.append(f"The least is {worst}'s{finger} with out at {level:g} V.")
    return "\n".join(lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"environment variable {missing} is not set") from None
    (folder / ".spiceinit").write_text(SPICE_INIT)
    print(report(measure(folder, header, netlist)))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"headroom bench: {error}", file=sys.stderr)
        sys.exit(1)
