import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "noise_total.py"

sys.path.insert(0, str(SCRIPT.parent))

import noise_total  # noqa: E402

# Worked by hand from C1 = C3 = 2 pF, C2 = 2.4 pF and Cv = 2.4 pF: p = 0.5455, held power gain 1.04136,
# phase-1 gain 0.62050, and kT/C of 49.373 uV at 27 C and 53.932 uV at 85 C.
KTC_27 = 49.3726
KTC_85 = 53.9324


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def run(capsys, folder, temp="27"):
    environment = {"SIGNOFF_DIR": str(folder)}
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    code = noise_total.main(environment)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, captured.err


# Known answers

def test_known_answer(capsys, tmp_path):
    code, figures, _ = run(capsys, run_folder(tmp_path, "noise_run.log"))

    assert code == 0
    assert figures["output_uvrms"] == pytest.approx(117.532, abs=0.01)
    assert figures["ktc_uvrms"] == pytest.approx(KTC_27, abs=0.01)


def test_held_and_phase1_are_not_swapped(capsys, tmp_path):
    code, figures, _ = run(capsys, run_folder(tmp_path, "noise_run_swapped.log"))

    assert code == 0
    assert figures["output_uvrms"] == pytest.approx(94.294, abs=0.01)


def test_temperature_reaches_the_ktc_term(capsys, tmp_path):
    code, figures, _ = run(capsys, run_folder(tmp_path, "noise_run.log"), temp="85")

    assert code == 0
    assert figures["ktc_uvrms"] == pytest.approx(KTC_85, abs=0.01)
    assert figures["output_uvrms"] == pytest.approx(119.519, abs=0.01)


# Missing and garbled inputs

@pytest.mark.parametrize("case, message", [
    ("noise_no_phase1.log", "no line 'phase1_uvrms = number'"),
    ("noise_garbled.log", "held_uvrms is not a number"),
    ("noise_empty_figure.log", "phase1_uvrms is not a number"),
])
def test_bad_run_log_fails(capsys, tmp_path, case, message):
    code, figures, error = run(capsys, run_folder(tmp_path, case))

    assert code != 0
    assert not figures
    assert message in error


def test_figure_printed_twice_fails(capsys, tmp_path):
    folder = run_folder(tmp_path, "noise_run.log")
    with open(folder / "run.log", "a") as log:
        log.write("held_uvrms = 200\n")
    code, figures, error = run(capsys, folder)

    assert code != 0
    assert not figures
    assert "more than once" in error


def test_negative_figure_fails(capsys, tmp_path):
    folder = run_folder(tmp_path, "noise_run.log")
    text = (folder / "run.log").read_text().replace("held_uvrms = 100", "held_uvrms = -100")
    (folder / "run.log").write_text(text)
    code, _, error = run(capsys, folder)

    assert code != 0
    assert "finite rms" in error


def test_missing_run_log_fails(capsys, tmp_path):
    code, figures, error = run(capsys, tmp_path)

    assert code != 0
    assert not figures
    assert "no such file" in error


@pytest.mark.parametrize("temp, message", [(None, "not set"), ("", "not set"), ("hot", "not a number")])
def test_bad_temperature_fails(capsys, tmp_path, temp, message):
    code, figures, error = run(capsys, run_folder(tmp_path, "noise_run.log"), temp=temp)

    assert code != 0
    assert not figures
    assert f"SIGNOFF_TEMP is {message}" in error


# As the sign-off command runs it

def test_command_line_in_run_folder(tmp_path):
    folder = run_folder(tmp_path, "noise_run.log")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"})

    assert result.returncode == 0, result.stderr
    assert re.search(r"^output_uvrms = 117\.53\d*$", result.stdout, re.MULTILINE)


def test_command_line_without_temperature_fails(tmp_path):
    folder = run_folder(tmp_path, "noise_run.log")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**environment, "SIGNOFF_DIR": str(folder)})

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_TEMP" in result.stderr
