#!/usr/bin/env python3
"""Draw the mendac dump clamp"""

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    DIFF, LI1, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, POLY, PSDM, TAP, VIA1, box, snap, spread,
    square)

# Diode nfet: two fingers of 5 um, L 2 um, sources outside and the shared drain in the middle
FINGER = 5.0
LENGTH = 2.0
SD_WIDTH = 0.29

# Substrate ring of p-tap, and its gap to the device
RING_WIDTH = 0.42
RING_GAP = 0.40
CONTACT_PITCH = 0.50

# Gate strap above the diffusion: poly, its licons, and the npc over them
STRAP_GAP = 0.13
STRAP_HEIGHT = 0.40


def substrate_ring(cell, x0, y0, x1, y1):
    """A p-tap ring on vssa, with li1 and met1 over it, whose inner edge is the given box."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1))
    for side in sides:
        box(cell, TAP, *side)
        box(cell, PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        box(cell, LI1, *side)
        box(cell, MET1, *side)

        # Contact along the side's length, clear of the corners
        horizontal = side[2] - side[0] > side[3] - side[1]
        start, stop = (side[0], side[2]) if horizontal else (side[1], side[3])
        middle = (side[1] + side[3]) / 2 if horizontal else (side[0] + side[2]) / 2
        for along in spread(start + RING_WIDTH, stop - RING_WIDTH, 0.17, CONTACT_PITCH):
            point = (along, middle) if horizontal else (middle, along)
            square(cell, LICON, *point, 0.17)
            square(cell, MCON, *point, 0.17)
    return outer


def draw():
    library = gdstk.Library("mendac", unit=1e-6, precision=5e-9)
    cell = gdstk.Cell("mendac_dump")
    library.add(cell)

    # Draw the diffusion and the two gates
    left = RING_WIDTH + RING_GAP
    bottom = RING_WIDTH + RING_GAP + 0.05
    right = left + 3 * SD_WIDTH + 2 * LENGTH
    top = bottom + FINGER
    box(cell, DIFF, left, bottom, right, top)
    box(cell, NSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    gates = [left + SD_WIDTH + LENGTH / 2, left + 2 * SD_WIDTH + 1.5 * LENGTH]
    strap = (top + STRAP_GAP, top + STRAP_GAP + STRAP_HEIGHT)
    for x in gates:
        box(cell, POLY, x - LENGTH / 2, bottom - 0.13, x + LENGTH / 2, strap[1])

    # Strap the gates together above the diffusion and contact the strap
    box(cell, POLY, gates[0], strap[0], gates[1], strap[1])
    licon_y = sum(strap) / 2
    drain = (left + right) / 2
    for x in spread(gates[0] - 0.60, gates[1] + 0.60, 0.17, 0.50):
        square(cell, LICON, x, licon_y, 0.17)
    box(cell, LI1, gates[0] - 0.765, licon_y - 0.085, gates[1] + 0.765, licon_y + 0.085)
    box(cell, NPC, gates[0] - 0.785, licon_y - 0.185, gates[1] + 0.785, licon_y + 0.185)

    # Contact the sources and the drain; sources run to the ring, the drain to the gate strap
    ring_inner = (left - RING_GAP, bottom - RING_GAP - 0.05, right + RING_GAP, strap[1] + RING_GAP)
    centres = spread(bottom + 0.06, top - 0.06, 0.17, 0.34)
    low, high = centres[0] - 0.165, centres[-1] + 0.165
    for x in (left + SD_WIDTH / 2, drain, right - SD_WIDTH / 2):
        for y in centres:
            square(cell, LICON, x, y, 0.17)
        if x == drain:
            box(cell, LI1, x - 0.085, low, x + 0.085, licon_y + 0.085)
        else:
            box(cell, LI1, x - 0.085, ring_inner[1] - 0.10, x + 0.085, high)

    # Stitch the drain to met1, and take it out over the ring on met2
    cuts = spread(low, high, 0.17, 0.36)
    for y in cuts:
        square(cell, MCON, drain, y, 0.17)
    square(cell, MCON, drain, licon_y, 0.17)
    box(cell, MET1, drain - 0.13, cuts[0] - 0.145, drain + 0.13, licon_y + 0.17)
    square(cell, VIA1, drain, licon_y, 0.15)
    outer = substrate_ring(cell, *ring_inner)
    box(cell, MET2, drain - 0.20, licon_y - 0.16, drain + 0.20, outer[3])

    # Label both ports
    cell.add(gdstk.Label("dump", (snap(drain), snap(outer[3] - RING_WIDTH / 2)), layer=MET2_LABEL[0],
                         texttype=MET2_LABEL[1]))
    cell.add(gdstk.Label("vssa", (snap((outer[0] + outer[2]) / 2), snap(outer[1] + RING_WIDTH / 2)),
                         layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    return library, cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/mendac_dump.gds")
    args = parser.parse_args()

    # Draw and report the size
    library, cell = draw()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um", file=sys.stderr)


if __name__ == "__main__":
    main()
