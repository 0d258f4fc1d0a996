#!/usr/bin/env python3
"""Plot the transfer curve, DNL and INL of one linearity sweep."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.linearity import analyse, read_sweep  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="linearity.dat written by benches/linearity.sp")
    parser.add_argument("--out", default="doc/linearity_tt.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    result = analyse(read_sweep(args.sweep, points=256))
    codes = range(len(result.current))
    print(f"plotting {args.sweep}: DNL {result.dnl_worst:+.3f} LSB, INL {result.inl_worst:+.3f} LSB")

    figure, (curve, top, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                gridspec_kw={"height_ratios": [3, 2, 2]})
    curve.plot(codes, result.current * 1e6, linewidth=0.8)
    curve.set_ylabel("out (uA)")
    top.step(codes, result.dnl, where="mid", linewidth=0.8)
    top.axhline(0.5, color="red", linewidth=0.6)
    top.axhline(-0.5, color="red", linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, result.inl, linewidth=0.8)
    bottom.axhline(1.0, color="red", linewidth=0.6)
    bottom.axhline(-1.0, color="red", linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    if args.title:
        curve.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
