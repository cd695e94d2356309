import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_run"


def run(root, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(["bash", str(root / "logic" / "run.sh"), *arguments], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=120)


def project_with_bench(tmp_path, case):
    (tmp_path / "logic").mkdir()
    shutil.copy(ROOT / "logic" / "run.sh", tmp_path / "logic" / "run.sh")
    shutil.copy(ROOT / "logic" / "wooshift_monitor.sv", tmp_path / "logic" / "wooshift_monitor.sv")
    shutil.copy(CASES / case, tmp_path / "logic" / "wooshift_monitor_reset_tb.sv")
    return tmp_path


def test_reset_test_of_the_monitor():
    result = run(ROOT, "reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_nonzero_figure_is_printed_and_fails_only_with_check(tmp_path):
    root = project_with_bench(tmp_path, "three_unknown.sv")
    result = run(root, "reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 3"
    assert run(root, "--check", "reset").returncode == 1


@pytest.mark.parametrize("case", ["fatal.sv", "no_figure.sv", "two_figures.sv", "syntax_error.sv"])
def test_bench_without_one_figure_fails(tmp_path, case):
    result = run(project_with_bench(tmp_path, case), "reset")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "unknown_outputs = 0" not in result.stdout


def test_unknown_bench_name_fails():
    assert run(ROOT, "timing").returncode == 2
