#!/usr/bin/env python3
"""Plot of the drawn mendac array"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from check_placement import BINARY, MET2, read_top, wired_lines  # noqa: E402

DIFF, POLY, MET1 = (65, 20), (66, 20), (68, 20)


def shapes(cell, layer):
    return [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/mendac_array.gds")
    parser.add_argument("--out", default="doc/array_layout.png")
    args = parser.parse_args()

    # Trace every unit to its line from the drawing itself
    print(f"reading {args.gds}", file=sys.stderr)
    top = read_top(args.gds)
    wired = wired_lines(top)
    unit = next(reference.cell for reference in top.references)
    strip = shapes(unit, DIFF)[0]
    origins = {}
    for reference in top.references:
        origins.setdefault(round(reference.origin[1], 3), []).append(reference.origin)
    rows = sorted(origins, reverse=True)
    slot_origin = {}
    for row, y in enumerate(rows):
        for column, origin in enumerate(sorted(origins[y])):
            slot_origin[(row - 1, column - 1)] = origin

    # Colour each strip by its cell; the binary group in shades of grey, dummies white
    palette = plt.get_cmap("tab20").colors
    colours = {f"u{k}": palette[k - 1] for k in range(1, 16)}
    colours |= {name: str(0.15 + 0.15 * k) for k, name in enumerate(BINARY)}
    figure, axes = plt.subplots(figsize=(9, 5.6))
    flat = top.copy("plot").flatten()
    axes.add_collection(PolyCollection(shapes(flat, MET1), facecolor="#f2efe6", edgecolor="none"))
    axes.add_collection(PolyCollection(shapes(flat, MET2), facecolor="#9db4c8", edgecolor="none"))
    for slot, origin in slot_origin.items():
        names = wired.get(slot, set()) - {"vdda"}
        colour = colours.get(next(iter(names), ""), "white")
        axes.add_collection(PolyCollection([strip + origin], facecolor=colour, edgecolor="black", linewidth=0.3))
    axes.add_collection(PolyCollection(shapes(flat, POLY), facecolor="none", edgecolor="#8a2020", linewidth=0.2))

    # Label and save
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("mendac_array: unit strips coloured by cell line (binary in grey, dummies white), met2 tracks")
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colours[name], edgecolor="black", linewidth=0.3)
               for name in list(colours)]
    axes.legend(handles, list(colours), ncol=10, fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.1),
                frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=130)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
