import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "noise_split.py"
RUN = CASES / "noise_split_run"
IP = CASES / "noise_split_ip"
BENCH_LOG = CASES / "noise_split_bench.log"

sys.path.insert(0, str(SCRIPT.parent))

import noise_split  # noqa: E402

# The hand-made summaries hold 100 uV held and 50 uV in phase 1. Held, in uV: the input device's two fingers
# 60 and 40 (flicker 36 of the 60), the load 30, the dummy 0, the diode 50 (flicker 30), the four resistor
# parts 20, 10, 20 and 20, and the source resistor 10. Phase 1: fingers 10 (flicker 6) and 7.07, load 20,
# diode 40 (flicker 24), resistor parts 15 and 10, source 5. Shares are of the power.
HELD_BLOCKS = {"amp": 61.0, "ref": 38.0, "testbench": 1.0}
PHASE1_BLOCKS = {"amp": 22.0, "ref": 77.0, "testbench": 1.0}


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def measure(folder=RUN, bench_log=BENCH_LOG, ip=IP):
    return noise_split.measure(folder, bench_log, ip)


def fails(message, folder=RUN, bench_log=BENCH_LOG, ip=IP):
    with pytest.raises(noise_split.MeasurementError, match=message):
        measure(folder, bench_log, ip)


# Known answers

def test_held_split():
    _, splits = measure()
    held = splits["held"]

    assert held.uvrms == 100.0
    assert held.bench_uvrms == 100.3
    assert held.flicker == pytest.approx(21.96, abs=1e-3)
    assert held.blocks == pytest.approx(HELD_BLOCKS, abs=1e-3)
    assert held.sections == pytest.approx({("amp", "input device"): 52.0, ("amp", "load"): 9.0,
                                           ("amp", "dummy"): 0.0, ("ref", "diode"): 25.0,
                                           ("ref", "degeneration"): 13.0, ("testbench", "testbench"): 1.0},
                                          abs=1e-3)
    assert held.devices == pytest.approx({("amp", "xmin"): 52.0, ("amp", "xload_a, xload_b"): 9.0,
                                          ("amp", "dummy"): 0.0, ("ref", "xm1"): 25.0, ("ref", "xr1"): 5.0,
                                          ("ref", "xr2"): 8.0, ("testbench", "rvin"): 1.0}, abs=1e-3)


def test_phase1_split_is_its_own():
    _, splits = measure()
    phase1 = splits["phase1"]

    assert phase1.uvrms == 50.0
    assert phase1.flicker == pytest.approx(24.48, abs=1e-3)
    assert phase1.blocks == pytest.approx(PHASE1_BLOCKS, abs=1e-3)
    assert phase1.devices[("amp", "xmin")] == pytest.approx(6.0, abs=1e-3)
    assert phase1.devices[("ref", "xm1")] == pytest.approx(64.0, abs=1e-3)
    assert phase1.sections[("ref", "degeneration")] == pytest.approx(13.0, abs=1e-3)


def test_table(capsys):
    code = noise_split.main([str(RUN), str(BENCH_LOG), "--ip", str(IP)])
    out = capsys.readouterr().out

    assert code == 0
    assert out.startswith("Noise split, run at tt, 1.8 V, 27 C\n")
    assert "Held output 100.00 uVrms and phase-1 summing node 50.00 uVrms" in out
    assert "noise bench gives 100.30 and 50.00" in out
    rows = [line for line in out.splitlines() if line.startswith("| ") and "---" not in line]
    assert rows[:5] == ["| Kind | Part | Held | Phase 1 |",
                        "| flicker | every device | 22.0 | 24.5 |",
                        "| block | amp | 61.0 | 22.0 |",
                        "| block | ref | 38.0 | 77.0 |",
                        "| block | testbench | 1.0 | 1.0 |"]
    assert "| section | amp: input device | 52.0 | 6.0 |" in rows
    assert "| device | amp xload_a, xload_b | 9.0 | 16.0 |" in rows
    assert not [row for row in rows if "dummy" in row]
    assert "1 sections under 0.05%" in out


@pytest.mark.parametrize("shares", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_largest_in_either_order(shares):
    assert noise_split.largest(shares, 2) == ["b", "c"]


def test_ten_largest_of_twelve():
    shares = {f"x{index}": float(index) for index in range(12)}
    reverse = dict(reversed(shares.items()))

    assert noise_split.largest(shares, 10) == [f"x{index}" for index in range(11, 1, -1)]
    assert noise_split.largest(reverse, 10) == noise_split.largest(shares, 10)


# Mapping

def test_unlabelled_net_maps_to_nothing(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "cells.spice", "X2 vdd ibias out vdd", "X2 vdd a_120_44# out vdd")

    fails(r"amp: x2 \(sky130_fd_pr__pfet_01v8 on vdd a_120_44# out vdd\) maps to no schematic device", folder)


def test_other_model_maps_to_nothing(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "cells.spice", "X0 out inn vss vss sky130_fd_pr__nfet_01v8 ",
         "X0 out inn vss vss sky130_fd_pr__nfet_01v8_lvt ")

    fails("x0 .* maps to no schematic device", folder)


@pytest.mark.parametrize("model, maps", [
    ("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po"),
    ("sky130_fd_pr__res_xhigh_po_5p73", "sky130_fd_pr__res_xhigh_po"),
    ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_high_po"),
    ("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_generic_po"),
    ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"),
])
def test_fixed_width_resistor_is_its_generic_model(model, maps):
    assert noise_split.base_model(model) == maps


def test_generator_of_a_device_not_in_the_netlist_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "held_summary.txt", "onoise_total.m.xamp.x3.", "onoise_total.m.xamp.x9.")

    fails("x9 of xamp maps to no schematic device", folder)


def test_generator_outside_the_deck_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "phase1_summary.txt", "onoise_total_rvin =", "onoise_total_rload =")

    fails("rload is no element of the run's deck", folder)


def test_parallel_devices_in_two_sections_fail(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(IP, ip)
    edit(ip / "amp.spice", "\nxload_b", "\n\n* spare load\nxload_b")

    fails("matches xload_a, xload_b, which sit in different sections", ip=ip)


def test_block_without_schematic_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(IP, ip)
    (ip / "ref.spice").unlink()

    fails("ref.spice: no such file", ip=ip)


# Totals

def test_shares_short_of_the_total_fail(tmp_path):
    folder = copy_run(tmp_path)
    text = (folder / "held_summary.txt").read_text()
    (folder / "held_summary.txt").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total.m.xref.xm1")) + "\n")

    fails(r"the generators add to 75\.000% of the total", folder)


@pytest.mark.parametrize("held, passes", [("100.2", True), ("100.3", False)])
def test_shares_add_to_the_total_within_half_a_percent(tmp_path, held, passes):
    # 100.2 uV leaves the generators at 99.60% of its power, and 100.3 uV at 99.40%
    folder = copy_run(tmp_path)
    edit(folder / "run.log", "held_uvrms = 100\n", f"held_uvrms = {held}\n")

    if passes:
        assert sum(measure(folder)[1]["held"].blocks.values()) == pytest.approx(99.60, abs=0.01)
    else:
        fails("add to 99.40", folder)


@pytest.mark.parametrize("old, new", [
    ("held_uvrms = 100.3", "held_uvrms = 101.6"),
    ("held_uvrms = 100.3", "held_uvrms = 98.4"),
    ("phase1_uvrms = 50", "phase1_uvrms = 50.8"),
])
def test_total_off_the_noise_bench_fails(tmp_path, old, new):
    log = tmp_path / "noise.log"
    log.write_text(BENCH_LOG.read_text().replace(old, new))

    fails(f"differs from the noise bench's {new.split()[-1]} uVrms", bench_log=log)


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["held_summary.txt", "phase1_summary.txt", "run.log", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    (folder / name).unlink()

    fails(f"{name}: no such file", folder)


def test_missing_noise_bench_log_fails(tmp_path):
    fails("no such file", bench_log=tmp_path / "run.log")


def test_unguarded_total_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "run.log", "phase1_uvrms = 50\n", "")

    fails("no line 'phase1_uvrms = number'", folder)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_total.m.xamp.x2.msky130_fd_pr__pfet_01v8 = 3.0000000000e-05",
     "onoise_total.m.xamp.x2.msky130_fd_pr__pfet_01v8 = 3.0000000000e-05x", "is not a number"),
    ("onoise_total_rvin = 1.0000000000e-05", "onoise_total_rvin = nan", "finite rms value"),
    ("onoise_total_rvin = 1.0000000000e-05", "onoise_total_rvin 1.0000000000e-05", "is not 'vector = value'"),
    ("onoise_total_rvin = 1.0000000000e-05", "onoise_totalrvin = 1.0000000000e-05", "names no generator"),
])
def test_garbled_summary_fails(tmp_path, old, new, message):
    folder = copy_run(tmp_path)
    edit(folder / "held_summary.txt", old, new)

    fails(message, folder)


def test_summary_without_generators_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "phase1_summary.txt").write_text("onoise_total = 5.0000000000e-05\n")

    fails("no generator's noise", folder)


# As make noise-split runs it

def test_command_line():
    result = subprocess.run([sys.executable, str(SCRIPT), str(RUN), str(BENCH_LOG), "--ip", str(IP)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)

    assert result.returncode == 0, result.stderr
    assert "| device | ref xm1 | 25.0 | 64.0 |" in result.stdout


def test_command_line_failure(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(BENCH_LOG), "--ip", str(IP)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "run.sp: no such file" in result.stderr
