"""Flow script's report parsing"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"
CASES = ROOT / "tests" / "cases" / "flow"


def parse(slow, fast, route="route.json"):
    return subprocess.run([sys.executable, str(SCRIPT), "--parse", str(CASES / slow), str(CASES / fast),
                           str(CASES / route)], capture_output=True, text=True, timeout=60)


def test_known_slacks():
    result = parse("slow.rpt", "slow.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 66.2287", "hold_slack_ns = 0.3338", "violations = 0"]


@pytest.mark.parametrize("slow, fast", [("slow.rpt", "fast.rpt"), ("fast.rpt", "slow.rpt")])
def test_worse_corner(slow, fast):
    result = parse(slow, fast)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 66.2287", "hold_slack_ns = 0.1379", "violations = 0"]


@pytest.mark.parametrize("slow, fast", [("slow.rpt", "hold_miss.rpt"), ("hold_miss.rpt", "slow.rpt")])
def test_negative_slack(slow, fast):
    result = parse(slow, fast)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = 12.5034", "hold_slack_ns = -0.042"]


def test_violations_add_up():
    result = parse("slow.rpt", "fast.rpt", "route_violations.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "violations = 3"


@pytest.mark.parametrize("slow, fast, route", [
    ("missing.rpt", "fast.rpt", "route.json"),
    ("slow.rpt", "missing.rpt", "route.json"),
    ("slow.rpt", "no_hold.rpt", "route.json"),
    ("garbled.rpt", "fast.rpt", "route.json"),
    ("slow.rpt", "unclocked.rpt", "route.json"),
    ("slow.rpt", "warning.rpt", "route.json"),
    ("slow.rpt", "fast.rpt", "missing.json"),
    ("slow.rpt", "fast.rpt", "route_no_antenna.json"),
    ("slow.rpt", "fast.rpt", "route_truncated.json"),
])
def test_unreadable_fails(slow, fast, route):
    result = parse(slow, fast, route)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run_flow:" in result.stderr
