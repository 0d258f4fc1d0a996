#!/usr/bin/env python3
"""Linearity figures of the code sweep"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.run_folder import input_path  # noqa: E402
from tools.linearity import LinearityError, analyse, read_sweep  # noqa: E402

CODES = 256
SWEEP_FILE = "linearity.dat"


def figures(result):
    return [
        ("dnl_abs_lsb", abs(result.dnl_worst)),
        ("inl_abs_lsb", abs(result.inl_worst)),
        ("dnl_max_lsb", result.dnl[1:].max()),
        ("dnl_min_lsb", result.dnl[1:].min()),
        ("inl_max_lsb", result.inl.max()),
        ("inl_min_lsb", result.inl.min()),
        ("dnl_worst_code", result.dnl_worst_code),
        ("inl_worst_code", result.inl_worst_code),
        ("lsb_na", result.lsb * 1e9),
        ("ifs_ua", result.current[-1] * 1e6),
        ("izero_na", result.current[0] * 1e9),
        ("monotonic", int(result.monotonic)),
    ]


def write_csv(path, result):
    with open(path, "w") as stream:
        stream.write("code,current,dnl,inl\n")
        for code, (current, dnl, inl) in enumerate(zip(result.current, result.dnl, result.inl)):
            stream.write(f"{code},{current:.8e},{dnl:.6f},{inl:.6f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", nargs="?",
                        help=f"wrdata sweep file (default: $SIGNOFF_DIR/{SWEEP_FILE})")
    parser.add_argument("--csv", metavar="OUT", help="write code, current, dnl and inl to OUT")
    arguments = parser.parse_args()

    try:
        path = input_path(arguments.sweep, SWEEP_FILE, LinearityError)
        print(f"linearity: reading {path}", file=sys.stderr)
        result = analyse(read_sweep(path, points=CODES))
    except LinearityError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures(result):
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")

    if arguments.csv:
        write_csv(arguments.csv, result)
        print(f"linearity: wrote {arguments.csv}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
