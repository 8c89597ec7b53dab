import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "biquad_noise_total.py"

sys.path.insert(0, str(SCRIPT.parent))

import biquad_noise_total  # noqa: E402

# From the transfer functions' mean square over the unit circle, with D(z) = 1 - (1 + p - k) z^-1 + p z^-2:
# A held b (aA - 1) z^-1/D over aA, 0.270806 in power, B held (aB - p z^-1)(1 - z^-1)/D over aB, 1.209925,
# C1b's sample b (1 - z^-1)/D, 0.665436 rms, and Cv's g (1 - z^-1)^2/D, 0.628584 rms. kT/C is 61.000 uV at
# 27 C and 66.633 uV at 85 C. The case holds 120, 60, 110 and 55 uV for A held, A phase 1, B held, B phase 1.
KTC_27 = 60.9996
KTC_85 = 66.6331


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def run(capsys, folder, temp="27"):
    environment = {"SIGNOFF_DIR": str(folder)}
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    code = biquad_noise_total.main(environment)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, captured.err


# Known answers

def test_known_answer(capsys, tmp_path):
    code, figures, _ = run(capsys, run_folder(tmp_path, "biquad_noise_run.log"))

    assert code == 0
    assert figures["output_uvrms"] == pytest.approx(158.272, abs=0.01)
    assert figures["ktc_uvrms"] == pytest.approx(KTC_27, abs=0.01)


@pytest.mark.parametrize("case, output", [
    ("biquad_noise_run_a_b_swapped.log", 164.871),
    ("biquad_noise_run_phases_swapped.log", 139.690),
])
def test_figures_are_not_swapped(capsys, tmp_path, case, output):
    code, figures, _ = run(capsys, run_folder(tmp_path, case))

    assert code == 0
    assert figures["output_uvrms"] == pytest.approx(output, abs=0.01)


def test_temperature_reaches_the_ktc_term(capsys, tmp_path):
    code, figures, _ = run(capsys, run_folder(tmp_path, "biquad_noise_run.log"), temp="85")

    assert code == 0
    assert figures["ktc_uvrms"] == pytest.approx(KTC_85, abs=0.01)
    assert figures["output_uvrms"] == pytest.approx(160.527, abs=0.01)


# Missing and garbled inputs

@pytest.mark.parametrize("case, message", [
    ("biquad_noise_no_b_phase1.log", "no line 'b_phase1_uvrms = number'"),
    ("biquad_noise_garbled.log", "a_phase1_uvrms is not a number"),
    ("noise_run.log", "no line 'a_held_uvrms = number'"),
])
def test_bad_run_log_fails(capsys, tmp_path, case, message):
    code, figures, error = run(capsys, run_folder(tmp_path, case))

    assert code != 0
    assert not figures
    assert message in error


def test_figure_printed_twice_fails(capsys, tmp_path):
    folder = run_folder(tmp_path, "biquad_noise_run.log")
    with open(folder / "run.log", "a") as log:
        log.write("b_held_uvrms = 200\n")
    code, figures, error = run(capsys, folder)

    assert code != 0
    assert not figures
    assert "more than once" in error


def test_negative_figure_fails(capsys, tmp_path):
    folder = run_folder(tmp_path, "biquad_noise_run.log")
    text = (folder / "run.log").read_text().replace("b_phase1_uvrms = 55", "b_phase1_uvrms = -55")
    (folder / "run.log").write_text(text)
    code, figures, error = run(capsys, folder)

    assert code != 0
    assert not figures
    assert "finite rms" in error


def test_missing_run_log_fails(capsys, tmp_path):
    code, figures, error = run(capsys, tmp_path)

    assert code != 0
    assert not figures
    assert "no such file" in error


@pytest.mark.parametrize("temp, message", [(None, "not set"), ("", "not set"), ("hot", "not a number")])
def test_bad_temperature_fails(capsys, tmp_path, temp, message):
    code, figures, error = run(capsys, run_folder(tmp_path, "biquad_noise_run.log"), temp=temp)

    assert code != 0
    assert not figures
    assert f"SIGNOFF_TEMP is {message}" in error


# As the sign-off command runs it

def test_command_line_in_run_folder(tmp_path):
    folder = run_folder(tmp_path, "biquad_noise_run.log")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"})

    assert result.returncode == 0, result.stderr
    assert re.search(r"^output_uvrms = 158\.27\d*$", result.stdout, re.MULTILINE)


def test_command_line_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**environment, "SIGNOFF_TEMP": "27"})

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
