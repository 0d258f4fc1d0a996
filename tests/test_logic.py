"""Logic bench runner and its planted fault"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases" / "logic"
FAULT = ROOT / "tests" / "faults" / "ctrl_decode_off_by_one.patch"
FIGURES = ["failures", "unknown_outputs", "checks"]

specification = importlib.util.spec_from_file_location("logic_runner", RUNNER)
runner = importlib.util.module_from_spec(specification)
specification.loader.exec_module(runner)


def copy_project(folder):
    for part in ("logic", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_benches(root, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=900)
    print(result.stderr[-3000:], end="")
    return result


def figures(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_counts():
    text = (CASES / "bench_three_failures.log").read_text()
    assert runner.parse_log(text, runner.BENCH_FIGURES) == {"checks": 29550, "failures": 3}

    text = (CASES / "reset_two_unknown.log").read_text()
    found = runner.parse_log(text, runner.RESET_FIGURES)
    assert found == {"checks": 17952, "unknown_outputs": 2, "wrong_reset_values": 1}


@pytest.mark.parametrize("case, message", [
    ("bench_no_failures_line.log", "no figure line for failures"),
    ("bench_garbled_failures.log", "garbled figure line"),
    ("bench_failures_twice.log", "failures printed twice"),
    ("bench_no_finish.log", "did not reach $finish"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(runner.BenchError, match=message.replace("$", r"\$")):
        runner.parse_log((CASES / case).read_text(), runner.BENCH_FIGURES)


def test_benches_pass(tmp_path):
    result = run_benches(ROOT, tmp_path)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert found["checks"] > 0


def test_planted_fault_fails(tmp_path):
    copy = copy_project(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True, text=True)
    assert (copy / "logic" / "mendac_ctrl.sv").read_text() != (ROOT / "logic" / "mendac_ctrl.sv").read_text()

    result = run_benches(copy, tmp_path / "run")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["failures"] > 0
    assert found["unknown_outputs"] == 0


def test_compile_error_exits_non_zero(tmp_path):
    copy = copy_project(tmp_path / "project")
    with open(copy / "logic" / "mendac_ctrl.sv", "a") as stream:
        stream.write("module broken (\n")

    result = run_benches(copy, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""
