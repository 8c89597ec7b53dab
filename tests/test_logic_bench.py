import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"


def copy_tree(destination):
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", destination / "benches" / "logic")
    shutil.copy(ROOT / "benches" / "logic.sh", destination / "benches" / "logic.sh")
    return destination


def apply_patch(tree, patch):
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)


def run_bench(tree, work=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if work is not None:
        environment["SIGNOFF_DIR"] = str(work)
    return subprocess.run(["bash", "benches/logic.sh"], cwd=tree, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for name, value in re.findall(r"^(failures|unknown_outputs) = (\d+)$", stdout, re.MULTILINE):
        found[name] = int(value)
    return found


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path / "tree")


# known answers

def test_clean_controller_passes(tree, tmp_path):
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert "FAIL" not in result.stdout


def test_planted_fault_is_caught(tree, tmp_path):
    apply_patch(tree, FAULTS / "early_release.patch")
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert figures(result.stdout)["unknown_outputs"] == 0


def test_output_left_out_of_reset_counts_once(tree, tmp_path):
    apply_patch(tree, CASES / "ref_sel_unreset.patch")
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 1
    assert "ref_sel is x" in result.stdout
    assert figures(result.stdout)["failures"] > 0


# broken runs

@pytest.mark.parametrize("case", ["logic_tb_no_figure.sv", "logic_tb_garbled_figure.sv", "logic_tb_fatal.sv"])
def test_bench_without_a_good_figure_fails(tree, tmp_path, case):
    shutil.copy(CASES / case, tree / "benches" / "logic" / "mode_control_tb.sv")
    assert run_bench(tree, tmp_path / "run").returncode != 0


def test_compile_error_fails(tree, tmp_path):
    source = tree / "rtl" / "mode_control.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert run_bench(tree, tmp_path / "run").returncode != 0


def test_missing_run_folder_variable_fails(tree):
    assert run_bench(tree).returncode != 0
