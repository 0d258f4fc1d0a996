#!/usr/bin/env python3
"""Code-by-code difference of two linearity sweeps"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.linearity import LinearityError, analyse, read_sweep, worst  # noqa: E402

CODES = 256


@dataclass
class Difference:
    """Largest differences between two sweeps, each with its code."""

    current: float
    current_code: int
    dnl: float
    dnl_code: int
    inl: float
    inl_code: int
    lsb: float


def compare(reference, other):
    """Compare two transfer curves; DNL and INL are each in LSB of their own endpoint fit."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape:
        raise LinearityError(f"the sweeps hold {reference.size} and {other.size} codes")
    first, second = analyse(reference), analyse(other)
    current_code, current = worst(other - reference)
    dnl_code, dnl = worst(second.dnl - first.dnl)
    inl_code, inl = worst(second.inl - first.inl)
    return Difference(current, current_code, dnl, dnl_code, inl, inl_code, first.lsb)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="wrdata sweep file of the reference method")
    parser.add_argument("other", help="wrdata sweep file of the method under test")
    parser.add_argument("--limit", type=float, metavar="LSB",
                        help="fail if DNL or INL differ by more than this at any code")
    arguments = parser.parse_args()

    try:
        print(f"compare_sweeps: reading {arguments.reference} and {arguments.other}", file=sys.stderr)
        difference = compare(read_sweep(arguments.reference, points=CODES),
                             read_sweep(arguments.other, points=CODES))
    except LinearityError as error:
        print(f"compare_sweeps: error: {error}", file=sys.stderr)
        return 1

    print(f"current_diff_na = {difference.current * 1e9:.6g}")
    print(f"current_diff_code = {difference.current_code}")
    print(f"current_diff_lsb = {difference.current / difference.lsb:.6g}")
    print(f"dnl_diff_lsb = {difference.dnl:.6g}")
    print(f"dnl_diff_code = {difference.dnl_code}")
    print(f"inl_diff_lsb = {difference.inl:.6g}")
    print(f"inl_diff_code = {difference.inl_code}")

    if arguments.limit is not None:
        if max(abs(difference.dnl), abs(difference.inl)) > arguments.limit:
            print(f"compare_sweeps: FAIL: DNL or INL differ by more than {arguments.limit} LSB", file=sys.stderr)
            return 1
        print(f"compare_sweeps: PASS: DNL and INL agree within {arguments.limit} LSB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
