#!/usr/bin/env python3
"""Draw the mendac unit-source array"""

import argparse
import os
import re
import sys

import gdstk
import numpy as np
import scipy.sparse
import scipy.sparse.linalg

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    DIFF, DIFF_LABEL, LI1, LICON, MCON, MET1, MET1_LABEL, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2,
    box, square)
from make_array import LINES, PLACEMENT, SIZE, read_placement  # noqa: E402

# Pitch of the units, um
PITCH_X = 11.80
PITCH_Y = 7.15

# Unit strip: source contact, source gate, mid (no contact), cascode gate, drain contact
DIFF_X = (0.30, 11.13)
DIFF_Y = (1.73, 2.73)
SOURCE_GATE_X = (0.59, 9.59)
CASCODE_GATE_X = (9.84, 10.84)
GATE_OVERHANG = 0.13

# Gate pads and the row lines, in li1 under the plate in the band below the strip
VBP_PAD = (4.905, 0.14, 5.275, 0.31)
VBP_LINE_Y = (0.48, 0.72)
VBC_LINE_Y = (0.89, 1.13)
VBC_PAD = (10.155, 1.30, 10.525, 1.47)

# Drain escape: the met1 stub runs in a notch of the vdda plate, 0.28 um clear of the plate's wide metal. The
# notch is 0.86 um wide, because Magic flags the plate's floor under it when its two 0.28 um halos come closer than
# 0.28 um (met1.3a).
STUB_X = (11.255, 11.515)
DRAIN_MCON_Y = (2.145, 2.315)
NOTCH = (PITCH_X - 0.86, 1.15, PITCH_X, PITCH_Y - 0.15)

# Track channel over the plate: 16 tracks of met2 on a 0.34 um pitch
TRACK_FIRST = 1.59
TRACK_PITCH = 0.34
TRACK_WIDTH = 0.14

# Trunks (met1) right of the array, and the bias buses (met1) left of it
TRUNK_GAP = 0.50
TRUNK_PITCH = 0.48
TRUNK_WIDTH = 0.26
VBP_BUS_X = (-0.70, -0.40)
VBC_BUS_X = (-1.40, -1.10)

RING = SIZE + 2

# Substrate ring of p-tap, um
RING_GAP = 0.5
RING_WIDTH = 0.60
CONTACT_PITCH = 0.50

# Units whose mid node carries a label, for probes on the extracted array
PROBED = ((0, 0), (SIZE - 1, SIZE - 1))


def unit_cell():
    """The unit: source and cascode on one p+ strip, an n-tap above the source, and the vdda plate."""
    cell = gdstk.Cell("mendac_unit")
    box(cell, NWELL, 0, 0, PITCH_X, PITCH_Y)

    # Draw the strip and its gates
    box(cell, DIFF, DIFF_X[0], DIFF_Y[0], DIFF_X[1], DIFF_Y[1])
    box(cell, PSDM, DIFF_X[0] - 0.125, DIFF_Y[0] - 0.125, DIFF_X[1] + 0.125, DIFF_Y[1] + 0.125)
    for gate in (SOURCE_GATE_X, CASCODE_GATE_X):
        box(cell, POLY, gate[0], DIFF_Y[0] - GATE_OVERHANG, gate[1], DIFF_Y[1] + GATE_OVERHANG)

    # Draw the n-tap above the source contact, 0.27 um off the strip
    tap = (0.24, DIFF_Y[1] + 0.27, 0.65, DIFF_Y[1] + 0.68)
    box(cell, TAP, *tap)
    box(cell, NSDM, tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)

    # Contact the source and the tap, and tie both to the plate
    contact_x = (0.36, 0.53)
    for y in (1.86, 2.43, tap[1] + 0.12):
        box(cell, LICON, contact_x[0], y, contact_x[1], y + 0.17)
    box(cell, LI1, contact_x[0], DIFF_Y[0] + 0.05, contact_x[1], tap[1] + 0.37)
    for y in (1.86, 2.87):
        box(cell, MCON, contact_x[0], y, contact_x[1], y + 0.17)

    # Cover both gates with li1 on vdda, so that the drain stubs and tracks above see no gate through the notch
    box(cell, LI1, contact_x[0], VBC_PAD[3] + 0.17, 10.73, DIFF_Y[1] + GATE_OVERHANG)

    # Contact the drain and bring it right to the stub
    for y in (1.86, 2.43):
        box(cell, LICON, 10.90, y, 11.07, y + 0.17)
    box(cell, LI1, 10.90, DIFF_Y[0] + 0.05, 11.07, DIFF_Y[1] - 0.05)
    box(cell, LI1, 10.90, DRAIN_MCON_Y[0], 11.47, DRAIN_MCON_Y[1])
    box(cell, MCON, 11.30, DRAIN_MCON_Y[0], 11.47, DRAIN_MCON_Y[1])
    box(cell, MET1, STUB_X[0], DRAIN_MCON_Y[0] - 0.06, STUB_X[1], DRAIN_MCON_Y[1] + 0.06)

    # Draw the gate necks down to their poly contacts
    for pad in (VBP_PAD, VBC_PAD):
        x0, y0, x1, y1 = pad
        box(cell, POLY, x0, y0 - 0.08, x1, DIFF_Y[0] - GATE_OVERHANG)
        box(cell, LICON, x0 + 0.10, y0, x1 - 0.10, y1)
        box(cell, NPC, x0, y0 - 0.10, x1, y1 + 0.10)
        box(cell, LI1, *pad)

    # Draw the vdda plate around the drain notch
    plate = gdstk.boolean(gdstk.rectangle((0, 0), (PITCH_X, PITCH_Y)),
                          gdstk.rectangle(NOTCH[:2], NOTCH[2:]), "not", layer=MET1[0], datatype=MET1[1])
    cell.add(*plate)

    # Strap the plate to the met3 mesh in the bridge band
    box(cell, MET2, 2.415, 0.14, 3.135, 0.51)
    square(cell, VIA1, 2.575, 0.325, 0.15)
    square(cell, VIA2, 2.95, 0.325, 0.20)
    box(cell, MET3, 2.75, 0, 3.15, PITCH_Y)
    return cell


def origin(row, column):
    """Lower-left corner of slot (row, column); row -1 and column -1 are the dummy ring."""
    return (column + 1) * PITCH_X, (SIZE - row) * PITCH_Y


def track_y(row, track):
    return origin(row, 0)[1] + TRACK_FIRST + TRACK_PITCH * track


def trunk_x(line):
    return RING * PITCH_X + TRUNK_GAP + TRUNK_PITCH * LINES.index(line)


def track_of(name):
    """Unary line uN takes track N - 1; the binary group's line in a row takes track 15."""
    return int(name[1:]) - 1 if name.startswith("u") else SIZE - 1


def via1(cell, x, y):
    """A via1 from a vertical met1 wire to a horizontal met2 track."""
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def drain_to_track(top, row, column, track):
    """The one piece that differs from unit to unit: the drain stub down or up to the line's track."""
    x, y = origin(row, column)
    centre = track_y(row, track)
    pad_low, pad_high = y + DRAIN_MCON_Y[0] - 0.06, y + DRAIN_MCON_Y[1] + 0.06
    box(top, MET1, x + STUB_X[0], min(pad_low, centre - 0.16), x + STUB_X[1], max(pad_high, centre + 0.16))
    via1(top, x + (STUB_X[0] + STUB_X[1]) / 2, centre)
    return x + STUB_X[0] - 0.03


def tie_dummy(top, row, column):
    """The gate pads of a dummy go up to the plate, and its drain stub down to the notch's floor."""
    x, y = origin(row, column)
    for x0, y0, x1, y1 in (VBP_PAD, VBC_PAD):
        box(top, MCON, x + (x0 + x1) / 2 - 0.085, y + y0, x + (x0 + x1) / 2 + 0.085, y1 + y)
    box(top, MET1, x + STUB_X[0], y + NOTCH[1], x + STUB_X[1], y + DRAIN_MCON_Y[1] + 0.06)


def substrate_ring(top):
    """A p-tap ring on vssa, with li1 and met1 over it, 0.5 um outside the drawing.

    Without it the substrate under the trunks is a node that only capacitors reach, which leaves the DC sweep of the
    extracted array near-singular."""
    (x0, y0), (x1, y1) = top.bounding_box()
    x0, y0, x1, y1 = x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1))
    for side in sides:
        box(top, TAP, *side)
        box(top, PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        box(top, LI1, *side)
        box(top, MET1, *side)

        # Contact along the side's length, clear of the corners
        horizontal = side[2] - side[0] > side[3] - side[1]
        start, stop = (side[0], side[2]) if horizontal else (side[1], side[3])
        middle = (side[1] + side[3]) / 2 if horizontal else (side[0] + side[2]) / 2
        count = int((stop - start - 2 * RING_WIDTH) / CONTACT_PITCH)
        for k in range(count):
            along = start + RING_WIDTH + CONTACT_PITCH * (k + 0.5)
            point = (along, middle) if horizontal else (middle, along)
            square(top, LICON, *point, 0.17)
            square(top, MCON, *point, 0.17)
    top.add(gdstk.Label("vssa", ((outer[0] + outer[2]) / 2, (outer[1] + y0) / 2),
                        layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def draw(placement):
    library = gdstk.Library("mendac", unit=1e-6, precision=5e-9)
    unit = unit_cell()
    top = gdstk.Cell("mendac_array")
    library.add(unit, top)

    # Place every slot of the ring and the square
    for row in range(-1, SIZE + 1):
        for column in range(-1, SIZE + 1):
            top.add(gdstk.Reference(unit, origin(row, column)))
            if row in (-1, SIZE) or column in (-1, SIZE):
                tie_dummy(top, row, column)

    # Run the bias lines along each row and join each gate pad to them
    left, right = VBC_BUS_X[0], RING * PITCH_X - 0.30
    for row in range(SIZE):
        _, y = origin(row, 0)
        box(top, LI1, VBP_BUS_X[0], y + VBP_LINE_Y[0], right, y + VBP_LINE_Y[1])
        box(top, LI1, left, y + VBC_LINE_Y[0], right, y + VBC_LINE_Y[1])
        square(top, MCON, sum(VBP_BUS_X) / 2, y + sum(VBP_LINE_Y) / 2, 0.17)
        square(top, MCON, sum(VBC_BUS_X) / 2, y + sum(VBC_LINE_Y) / 2, 0.17)
        for column in range(SIZE):
            x, _ = origin(row, column)
            box(top, LI1, x + VBP_PAD[0], y + VBP_PAD[3], x + VBP_PAD[2], y + VBP_LINE_Y[0])
            box(top, LI1, x + VBC_PAD[0], y + VBC_LINE_Y[1], x + VBC_PAD[2], y + VBC_PAD[1])

    # Wire each drain to its track, and each track to its trunk
    for row in range(SIZE):
        for column, name in enumerate(placement[row]):
            track = track_of(name)
            start = drain_to_track(top, row, column, track)
            centre = track_y(row, track)
            end = trunk_x(name) + TRUNK_WIDTH / 2
            box(top, MET2, start, centre - TRACK_WIDTH / 2, end + 0.16, centre + TRACK_WIDTH / 2)
            via1(top, end, centre)

    # Draw the trunks and bias buses, and label every port
    low, high = 0.0, track_y(0, SIZE - 1) + 0.30
    for line in LINES:
        box(top, MET1, trunk_x(line), low, trunk_x(line) + TRUNK_WIDTH, high)
    for bus in (VBP_BUS_X, VBC_BUS_X):
        box(top, MET1, bus[0], low, bus[1], origin(0, 0)[1] + VBC_LINE_Y[1] + 0.10)
    labels = {"vdda": (1.5, 0.30), "vbp": (sum(VBP_BUS_X) / 2, 0.30), "vbc": (sum(VBC_BUS_X) / 2, 0.30)}
    labels |= {line: (trunk_x(line) + TRUNK_WIDTH / 2, 0.30) for line in LINES}
    for name, point in labels.items():
        top.add(gdstk.Label(name, point, layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # Tie the substrate to vssa with a ring of p-tap around everything drawn
    substrate_ring(top)

    # Name the mid nodes that the power-down bench probes
    for row, column in PROBED:
        x, y = origin(row, column)
        point = (x + (SOURCE_GATE_X[1] + CASCODE_GATE_X[0]) / 2, y + sum(DIFF_Y) / 2)
        top.add(gdstk.Label(f"xu{row}_{column}/mid", point, layer=DIFF_LABEL[0], texttype=DIFF_LABEL[1]))
    return library, top


def sheet_resistances():
    """met1 and met3 sheet resistance (ohm/sq) from Magic's technology file of the kit."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
    with open(path) as handle:
        text = handle.read()
    found = dict(re.findall(r"^\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)", text, re.M))
    return float(found["1"]) / 1000, float(found["3"]) / 1000


def vdda_drop(unit_current=200e-9):
    """Static drop of the vdda mesh, fed at the label's corner, with every unit on: volts, worst unit."""
    met1, met3 = sheet_resistances()
    notch_width, notch_floor = PITCH_X - NOTCH[0], NOTCH[1]
    across = met1 * ((PITCH_X - notch_width) / PITCH_Y + notch_width / notch_floor)
    along = 1 / ((PITCH_X - notch_width) / (met1 * PITCH_Y) + 0.40 / (met3 * PITCH_Y))
    count = RING * RING
    rows, cols, values = [], [], []
    for row in range(RING):
        for column in range(RING):
            node = row * RING + column
            neighbours = [(node + 1, across)] if column < RING - 1 else []
            neighbours += [(node + RING, along)] if row < RING - 1 else []
            for other, resistance in neighbours:
                rows += [node, other, node, other]
                cols += [node, other, other, node]
                values += [1 / resistance, 1 / resistance, -1 / resistance, -1 / resistance]
    conductance = scipy.sparse.csc_matrix((values, (rows, cols)), shape=(count, count))
    load = np.zeros(count)
    for row in range(1, RING - 1):
        load[row * RING + 1: row * RING + RING - 1] = unit_current
    feed = (RING - 1) * RING
    keep = [k for k in range(count) if k != feed]
    drop = np.zeros(count)
    drop[keep] = scipy.sparse.linalg.spsolve(conductance[keep][:, keep], load[keep])
    return drop.max()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--placement", default=PLACEMENT)
    parser.add_argument("--out", default="build/gds/mendac_array.gds")
    args = parser.parse_args()

    # Read the table and draw
    placement = read_placement(args.placement)
    print(f"read {args.placement}", file=sys.stderr)
    library, top = draw(placement)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)

    # Report the size and the vdda drop
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2", file=sys.stderr)
    print(f"vdda drop at 51 uA, fed at one corner: {vdda_drop() * 1e6:.1f} uV", file=sys.stderr)


if __name__ == "__main__":
    main()
