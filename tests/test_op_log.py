"""Op post script: operating points that needed a fallback"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.op_log import OpLogError, read_cases, stepped  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases" / "op"
POST = ROOT / "benches" / "op_post.py"
CASES = ("code 255, awake", "code 0, awake", "code 255, power-down", "code 0, power-down")


def run_post(log):
    return subprocess.run([sys.executable, str(POST), str(log)], capture_output=True, text=True, check=False)


def test_plain_newton_counts_nothing():
    cases = read_cases(CASES_DIR / "plain.log", CASES)
    assert [case.fallbacks for case in cases] == [[], [], [], []]
    assert stepped(cases) == 0


def test_gmin_stepping_is_counted_in_its_own_cases():
    cases = read_cases(CASES_DIR / "gmin_two_cases.log", CASES)
    assert [case.fallbacks for case in cases] == [["gmin stepping"], ["gmin stepping"], [], []]
    assert stepped(cases) == 2


def test_source_stepping_and_transient_op_are_told_apart():
    cases = read_cases(CASES_DIR / "source_and_transient.log", CASES)
    assert cases[2].fallbacks == ["gmin stepping", "source stepping"]
    assert cases[3].fallbacks == ["transient operating point"]
    assert stepped(cases) == 2


def test_a_deck_that_stopped_part_way_fails():
    with pytest.raises(OpLogError, match="cases"):
        read_cases(CASES_DIR / "no_end.log", CASES)


def test_cases_out_of_order_fail():
    with pytest.raises(OpLogError, match="expected"):
        read_cases(CASES_DIR / "reordered.log", CASES)


def test_a_missing_end_mark_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES_DIR / "plain.log").read_text().replace("op case: end\n", ""))
    with pytest.raises(OpLogError, match="end mark"):
        read_cases(log, CASES)


def test_a_fallback_before_every_case_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n" + (CASES_DIR / "plain.log").read_text())
    with pytest.raises(OpLogError, match="outside every case"):
        read_cases(log, CASES)


def test_missing_and_garbled_logs_fail():
    with pytest.raises(OpLogError, match="missing"):
        read_cases(CASES_DIR / "absent.log", CASES)
    with pytest.raises(OpLogError):
        read_cases(CASES_DIR / "garbled.log", CASES)


def test_post_script_prints_the_count_and_a_note_for_each_fallback():
    result = run_post(CASES_DIR / "gmin_two_cases.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "stepped_points = 2"
    assert result.stderr.count("needed gmin stepping") == 2


def test_post_script_fails_on_a_garbled_log():
    result = run_post(CASES_DIR / "garbled.log")
    assert result.returncode != 0
    assert "stepped_points" not in result.stdout
