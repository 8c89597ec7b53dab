import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "headroom.py"
SCHEMATIC = CASES / "headroom_schematic.spice"
EXTRACTED = CASES / "headroom_extracted.spice"
LOGS = {0.65: CASES / "headroom_out_650mv.log", 1.15: CASES / "headroom_out_1150mv.log"}

sys.path.insert(0, str(SCRIPT.parent))

import headroom  # noqa: E402
from noise_split import read_subcircuits  # noqa: E402

DEVICES = ["xmtail", "xm1a", "xm1b", "xm4"]
FINGERS = ["x0", "x1", "x2", "x3", "x4", "x5"]

# The hand-made logs give, in mV over vdsat: the tail's fingers x0 and x1 (drawn with drain and source swapped)
# 50 and 30 at 0.65 V, 60 and 60 at 1.15 V. The pair's fingers x2 and x3 500 and 500, then 300 and 310. The
# load 50, then 40. The dummy x5 sits at -50 and is no listed device.
LEAST = {"xmtail": (0.030, 0.65, "x1"), "xm1a": (0.300, 1.15, "x2"), "xm1b": (0.300, 1.15, "x2"),
         "xm4": (0.040, 1.15, "x4")}


def circuit(path):
    return read_subcircuits(path, labelled=path == SCHEMATIC)["opamp"]


def mapping():
    return headroom.device_map(circuit(EXTRACTED), circuit(SCHEMATIC))


def readings(logs=LOGS):
    return {level: headroom.read_values(path, FINGERS) for level, path in logs.items()}


def edit(path, old, new, tmp_path):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


def fails(message, function, *arguments):
    with pytest.raises(headroom.MeasurementError, match=message):
        function(*arguments)


# Known answers

def test_extracted_margins():
    least = headroom.least_margins(readings(), mapping(), DEVICES)

    assert set(least) == set(DEVICES)
    for name, (value, level, finger) in LEAST.items():
        assert least[name][0] == pytest.approx(value, abs=1e-9)
        assert least[name][1:] == (level, finger)


def test_report():
    least = headroom.least_margins(readings(), mapping(), DEVICES)

    assert headroom.report(least, DEVICES).splitlines() == [
        "xmtail_mv = 30.0", "xm1a_mv = 300.0", "xm1b_mv = 300.0", "xm4_mv = 40.0", "least_mv = 30.0",
        "The least is xmtail's, finger x1, with out at 0.65 V."]


def test_report_of_the_schematic_names_no_finger():
    least = {"xmtail": (-0.0204, 0.65, "xmtail"), "xm4": (0.41, 1.15, "xm4")}

    assert headroom.report(least, ["xmtail", "xm4"]).splitlines()[-2:] == [
        "least_mv = -20.4", "The least is xmtail's with out at 0.65 V."]


def test_fingers_and_parallel_devices_map_to_schematic_names():
    assert mapping() == {"x0": ["xmtail"], "x1": ["xmtail"], "x2": ["xm1a", "xm1b"], "x3": ["xm1a", "xm1b"],
                         "x4": ["xm4"], "x5": ["dummy"], "x6": ["xrf"]}


def test_schematic_keeps_its_names():
    schematic = circuit(SCHEMATIC)

    assert headroom.device_map(schematic, schematic) == {name: [name] for name in DEVICES + ["xrf"]}


@pytest.mark.parametrize("vds, vdsat", [(0.3, 0.18), (-0.3, 0.18), (-0.3, -0.18), (0.3, -0.18)])
def test_margin_of_either_sign(vds, vdsat):
    assert headroom.margin(vds, vdsat) == pytest.approx(0.12, abs=1e-12)


def test_margin_in_triode_is_negative():
    assert headroom.margin(-0.05, 0.2) == pytest.approx(-0.15, abs=1e-12)


@pytest.mark.parametrize("fingers", [{"x0": (0.30, 0.25), "x1": (-0.28, 0.25)},
                                     {"x1": (-0.28, 0.25), "x0": (0.30, 0.25)}])
def test_least_finger_in_either_order(fingers):
    least = headroom.least_margins({0.65: fingers}, {"x0": ["xmtail"], "x1": ["xmtail"]}, ["xmtail"])

    assert least["xmtail"][0] == pytest.approx(0.03, abs=1e-9)
    assert least["xmtail"][2] == "x1"


@pytest.mark.parametrize("levels", [[0.65, 1.15], [1.15, 0.65]])
def test_least_level_in_either_order(levels):
    values = {0.65: {"x4": (0.20, 0.15)}, 1.15: {"x4": (0.19, 0.15)}}
    least = headroom.least_margins({level: values[level] for level in levels}, {"x4": ["xm4"]}, ["xm4"])

    assert least["xm4"][0] == pytest.approx(0.04, abs=1e-9)
    assert least["xm4"][1] == 1.15


def test_deck_reads_every_mos_of_the_instance():
    devices = headroom.mos_devices(circuit(EXTRACTED))
    deck = headroom.deck_text(1.15, "/run/header.spice", "/run/cells.spice", devices)

    assert [device.name for device in devices] == FINGERS
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert "vshift out inn dc 1.15\n" in deck
    assert "let vds_1 = @m.xamp.x1.msky130_fd_pr__pfet_01v8_lvt[vds]\n" in deck
    assert "let vdsat_4 = @m.xamp.x4.msky130_fd_pr__nfet_01v8_lvt[vdsat]\n" in deck
    assert 'echo "x4 vdsat = $&vdsat_4"\n' in deck
    assert deck.count("[vds]") == len(FINGERS) and deck.count("[vdsat]") == len(FINGERS)
    assert "x6" not in deck


def test_case_logs_pass_the_run_checks():
    for level, path in LOGS.items():
        headroom.check_run(path, path.read_text())
        headroom.check_level(path, level)


# Missing devices

def test_listed_device_absent_from_the_schematic_fails():
    fails("xm5 not in the schematic", headroom.check_listed, circuit(SCHEMATIC), DEVICES + ["xm5"])


def test_listed_devices_are_in_the_opamp():
    headroom.check_listed(circuit(ROOT / "ip" / "opamp.spice"))


def test_listed_device_that_nothing_maps_to_fails():
    # xrf is in the schematic, but it is a resistor and no MOS maps to it
    fails("no simulated MOS maps to xrf", headroom.least_margins, readings(), mapping(), DEVICES + ["xrf"])


def test_unmapped_simulated_device_fails():
    names = mapping()
    del names["x3"]

    fails("x3 maps to no schematic device", headroom.least_margins, readings(), names, DEVICES)


def test_finger_on_other_nets_fails():
    extracted = circuit(EXTRACTED)
    extracted[4].nodes = ["n1", "nm", "vss", "vdd"]

    with pytest.raises(headroom.MeasurementError, match="x4 .* maps to no schematic device"):
        headroom.device_map(extracted, circuit(SCHEMATIC))


def test_missing_reading_fails(tmp_path):
    log = edit(LOGS[0.65], "x3 vdsat = 0.3\n", "", tmp_path)

    fails("no line 'x3 vdsat = number'", headroom.read_values, log, FINGERS)


def test_missing_log_fails(tmp_path):
    fails("no such file", headroom.read_values, tmp_path / "out_650mv.log", FINGERS)


# Garbled values and failed runs

@pytest.mark.parametrize("new, message", [
    ("x2 vds = 0.8x", "x2 vds is not a number: '0.8x'"),
    ("x2 vds = ", "x2 vds is not a number: ''"),
    ("x2 vds = nan", "x2 vds is not finite"),
    ("x2 vds = 0.8\nx2 vds = 0.7", "x2 vds is printed more than once"),
])
def test_garbled_reading_fails(tmp_path, new, message):
    log = edit(LOGS[0.65], "x2 vds = 0.8", new, tmp_path)

    fails(message, headroom.read_values, log, FINGERS)


@pytest.mark.parametrize("line", [
    "Error: no such device or model name m.xamp.x3.msky130_fd_pr__pfet_01v8",
    "op simulation(s) aborted",
])
def test_error_in_the_log_fails(line):
    fails("no such device|aborted", headroom.check_run, "out_650mv.log", f"out_v = 0.65\n{line}\n")


@pytest.mark.parametrize("old, new, message", [
    ("out_v = 0.650313", "out_v = 0.6707", "out is at 0.6707 V, not within 20 mV of 0.65 V"),
    ("out_v = 0.650313", "out_v = 0.62", "out is at 0.62 V"),
    ("out_v = 0.650313\n", "", "0 lines 'out_v = number'"),
    ("out_v = 0.650313", "out_v = ", "out_v is not a number"),
])
def test_output_off_its_level_fails(tmp_path, old, new, message):
    log = edit(LOGS[0.65], old, new, tmp_path)

    fails(message, headroom.check_level, log, 0.65)


def test_command_without_its_run_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                    "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "cells.spice: no such file" in result.stderr
