#!/usr/bin/env python3
"""Count the operating points that plain Newton did not solve"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.run_folder import input_path  # noqa: E402
from tools.op_log import OpLogError, read_cases, stepped  # noqa: E402

LOG_FILE = "run.log"
CASES = ("code 255, awake", "code 0, awake", "code 255, power-down", "code 0, power-down")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help=f"ngspice log of benches/op.sp (default: $SIGNOFF_DIR/{LOG_FILE})")
    arguments = parser.parse_args()

    try:
        path = input_path(arguments.log, LOG_FILE, OpLogError)
        print(f"op: reading {path}", file=sys.stderr)
        cases = read_cases(path, CASES)
    except OpLogError as error:
        print(f"op: error: {error}", file=sys.stderr)
        return 1

    # Name each fallback
    for case in cases:
        for fallback in case.fallbacks:
            print(f"op: note: {case.name} needed {fallback}", file=sys.stderr)
    print(f"stepped_points = {stepped(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
