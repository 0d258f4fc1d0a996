#!/usr/bin/env python3
"""Plot of the drawn mendac blocks side by side"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers drawn, bottom to top: (layer, datatype), face colour, edge colour
LAYERS = (
    ((64, 20), "#f4f0dc", "none"),     # nwell
    ((65, 20), "#6fa86f", "none"),     # diff
    ((65, 44), "#3d6e3d", "none"),     # tap
    ((66, 20), "#c04040", "none"),     # poly
    ((68, 20), "#7f9fcf80", "none"),   # met1
    ((69, 20), "#c8a2d880", "none"),   # met2
    ((70, 20), "#e0c06060", "none"),   # met3
    ((89, 44), "none", "#804000"),     # capm
)

# The large blocks at one scale, and the small ones enlarged beside them
LARGE = ("mendac_array", "mendac_bias")
SMALL = ("mendac_switch16", "mendac_switch8", "mendac_switch4", "mendac_switch2", "mendac_switch1", "mendac_dump")


def read_top(path, name):
    library = gdstk.read_gds(path)
    tops = [cell for cell in library.top_level() if cell.name == name]
    if not tops:
        raise SystemExit(f"plot_blocks: {path} has no top cell {name}")
    return tops[0]


def draw(axes, cell, x_offset):
    """Draw every layer of a flattened copy of the cell, its lower-left corner moved to (x_offset, 0)."""
    flat = cell.copy(cell.name + "_plot").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    for (layer, datatype), face, edge in LAYERS:
        polygons = [polygon.points - (x0 - x_offset, y0)
                    for polygon in flat.get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolor=face, edgecolor=edge, linewidth=0.3))
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the blocks' GDS files")
    parser.add_argument("--out", default="doc/blocks_layout.png")
    args = parser.parse_args()

    # Place each group left to right at one scale, with its sizes under each block
    figure, panes = plt.subplots(1, 2, figsize=(11, 3.4), gridspec_kw={"width_ratios": [2.6, 1.4]})
    for axes, names, gap in ((panes[0], LARGE, 12), (panes[1], SMALL, 1.5)):
        x, height = 0.0, 0.0
        for name in names:
            path = f"{args.gds}/{name}.gds"
            print(f"reading {path}", file=sys.stderr)
            width, tall = draw(axes, read_top(path, name), x)
            caption = name.removeprefix("mendac_").replace("switch", "sw")
            text = f"{caption}\n{width:.1f} x {tall:.1f}" if name in LARGE else caption
            axes.text(x + width / 2, -gap / 2, text, ha="center", va="top", fontsize=6)
            x += width + gap
            height = max(height, tall)
        axes.set_xlim(-gap / 2, x - gap / 2)
        axes.set_ylim(-2.5 * gap, height + gap / 2)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_yticks([])
    panes[0].set_title("array and bias block", fontsize=9)
    panes[1].set_title("switch cells (6.4 x 10.2 each) and dump clamp (6.8 x 7.5), enlarged", fontsize=8)
    figure.suptitle("mendac leaf blocks as drawn (sizes in um)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=140)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
