#!/usr/bin/env python3
"""Logic benches of mendac_ctrl in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "mendac_ctrl.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"
TIMEOUT = 600
FINISHED = "$finish called"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

BENCH_FIGURES = ("checks", "failures")
RESET_FIGURES = ("checks", "unknown_outputs", "wrong_reset_values")


class BenchError(Exception):
    pass


def parse_log(text, names):
    """Figures of a bench log, each printed once as a whole number before $finish."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure line: {line.strip()}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    if FINISHED not in text:
        raise BenchError("the simulation did not reach $finish")
    return found


def run(command, log, label):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s")

    # Echo the log under a label, so that its figure lines are not read as the bench's
    text = result.stdout + result.stderr
    log.write_text(text)
    for line in text.splitlines():
        print(f"{label}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {result.returncode}, see {log}")
    return text


def simulate(top, folder, names):
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", file=sys.stderr)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(BENCH_FOLDER / f"{top}.sv"), str(RTL)],
        folder / f"{top}.compile.log", top)

    print(f"logic: running {top}", file=sys.stderr)
    return parse_log(run(["vvp", "-n", str(image)], folder / f"{top}.log", top), names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = simulate("mendac_ctrl_tb", folder, BENCH_FIGURES)
        reset = simulate("mendac_ctrl_reset_tb", folder, RESET_FIGURES)
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    # Wrong reset values count as failures of the logic
    print(f"failures = {bench['failures'] + reset['wrong_reset_values']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"checks = {bench['checks'] + reset['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
