#!/usr/bin/env python3
"""Draw the mendac bias block"""

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bias_control import control_cell  # noqa: E402
from bias_mirror import SHARED, mirror_cell  # noqa: E402
from kit import MET2, MET2_LABEL, box  # noqa: E402


# Nets that cross from the mirror's top edge to the control's bottom edge, at the mirror's x (um) in both cells
CROSSING = SHARED
SUPPLIES = ("vssa", "vdda")
GAP = 3.0

# Ports of the block: the pin of each half that brings it to the block's edge
MIRROR_PORTS = {"iref": "iref:bottom", "vbp": "vbp:right", "vbc": "vbc:right"}
CONTROL_PORTS = {"en_a": "en_a", "kick": "kick", "half_a": "half_a", "steer": "steer"}


def label(cell, name, point, inward):
    """A met2 label just inside the stub that ends at point, so that it sits on the metal."""
    x, y = point[0] + inward[0] * 0.10, point[1] + inward[1] * 0.10
    cell.add(gdstk.Label(name, (x, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))


def inward_of(point, bounds):
    """The unit step from a pin on a cell's edge into the cell."""
    (x0, y0), (x1, y1) = bounds
    steps = {(1, 0): abs(point[0] - x0), (-1, 0): abs(point[0] - x1), (0, 1): abs(point[1] - y0),
             (0, -1): abs(point[1] - y1)}
    return min(steps, key=steps.get)


def draw():
    library = gdstk.Library("mendac", unit=1e-6, precision=5e-9)
    mirror, mirror_pins = mirror_cell()
    control, control_pins = control_cell()
    top = gdstk.Cell("mendac_bias")

    # Stack the control half over the mirror half, both from x = 0
    (_, mirror_y0), (_, mirror_y1) = mirror.bounding_box()
    (_, control_y0), _ = control.bounding_box()
    mirror_shift = -mirror_y0
    mirror_top = mirror_y1 - mirror_y0
    control_shift = mirror_top + GAP - control_y0
    top.add(gdstk.Reference(mirror, (0, mirror_shift)), gdstk.Reference(control, (0, control_shift)))

    # Join the crossing nets with straight met2
    for net, x in CROSSING.items():
        if net not in control_pins:
            continue
        for pins in (mirror_pins, control_pins):
            if abs(pins[net][0] - x) > 1e-6:
                raise SystemExit(f"draw_bias: pin {net} at x = {pins[net][0]}, not {x}")
        half = 1.0 if net in SUPPLIES else 0.15
        box(top, MET2, x - half, mirror_top, x + half, mirror_top + GAP)

    # Label the ports on their stubs
    for cell, pins, shift, names in ((mirror, mirror_pins, mirror_shift, MIRROR_PORTS),
                                     (control, control_pins, control_shift, CONTROL_PORTS)):
        bounds = cell.bounding_box()
        for name, pin in names.items():
            x, y = pins[pin]
            label(top, name, (x, y + shift), inward_of((x, y), bounds))
    for name in SUPPLIES:
        label(top, name, (CROSSING[name], mirror_top + GAP / 2), (0, 0))

    library.add(top, *top.dependencies(True))
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/mendac_bias.gds")
    args = parser.parse_args()

    # Draw both halves and join them
    library, top = draw()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2",
          file=sys.stderr)


if __name__ == "__main__":
    main()
