#!/usr/bin/env python3
"""Draw the mendac steering switch cells"""

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    DIFF, LI1, LICON, LVTN, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1,
    box, snap, spread, square)

# Every cell is the same size, so that the five abut in one row
WIDTH = 6.44
HEIGHT = 10.15

# Horizontal rails (met2), bottom and top, um
RAILS = {"steer": (0.25, 0.65), "vssa": (0.92, 1.46), "vdda": (4.62, 5.16), "out": (8.25, 8.75), "dump": (9.05, 9.55)}
LINE_STRAP = (9.85, HEIGHT)

# Taps under the rails, short of the sides by more than the n-well's enclosure of 0.18 um
PTAP = (0.98, 1.40)
NTAP = (4.68, 5.10)
TAP_INSET = 0.20

# Driver rows: bottom edge of the diffusion
NROW = 1.72
PROW = 3.52

# Driver gate band: pads (level A) and the dn track above them (level B)
PAD_LICON = (2.77, 2.94)
DN_TRACK = (3.19, 3.36)

# Implant bands, nwell and the pair's row
NWELL_Y = (3.00, 8.10)
IMPLANTS = ((PSDM, 0.70, 1.56), (NSDM, 1.56, 3.04), (PSDM, 3.04, 4.50), (NSDM, 4.50, 5.50), (PSDM, 5.50, 7.90))
PAIR_ROW = 6.05

# Pair gate straps below the row: gout on the upper, gdump on the lower
GOUT_LICON = (PAIR_ROW - 0.405, PAIR_ROW - 0.235)
GDUMP_LICON = (PAIR_ROW - 0.745, PAIR_ROW - 0.575)

# Contacted source or drain: licon, 0.06 um to the diffusion's edge and to the gate
SD_WIDTH = 0.29
PAIR_LENGTH = 0.35
PAIR_PITCH = PAIR_LENGTH + SD_WIDTH
FINGER_MAX = 1.68
UNIT_WIDTH = 0.42
WEIGHTS = (16, 8, 4, 2, 1)

# Driver gate columns: steer, d, dn (gdump driver), dn (buffer), dp (gout driver)
C1, C2, C3, C4, C5 = 0.85, 1.49, 2.85, 4.17, 5.49


def label(cell, name, layer, x, y):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def contact_column(cell, x, y0, y1, mcon=False):
    """Licons up a source or drain from y0 to y1 (the diffusion), li1 over them.

    Returns the li1's extent, or with mcon the extent that met1 must cover."""
    centres = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    for y in centres:
        square(cell, LICON, x, y, 0.17)
    low, high = centres[0] - 0.165, centres[-1] + 0.165
    box(cell, LI1, x - 0.085, low, x + 0.085, high)
    if not mcon:
        return low, high
    cuts = spread(low, high, 0.17, 0.36)
    for y in cuts:
        square(cell, MCON, x, y, 0.17)
    return cuts[0] - 0.145, cuts[-1] + 0.145


def via1(cell, x, y, metal1=True):
    """A via1 with a met1 landing 0.26 um wide; met2 is the rail's."""
    square(cell, VIA1, x, y, 0.15)
    if metal1:
        box(cell, MET1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def tap_strip(cell, y0, y1, x0, x1):
    """A tap strip across the width, with licons along it and li1 over them."""
    box(cell, TAP, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    for x in spread(x0 + 0.20, x1 - 0.20, 0.17, 0.50):
        square(cell, LICON, x, middle, 0.17)
    box(cell, LI1, 0, middle - 0.125, WIDTH, middle + 0.125)
    return middle


def driver_cell():
    """The input NAND, the buffer and the two gate drivers, between the vssa and vdda taps."""
    cell = gdstk.Cell("mendac_swdrive")
    ptap = tap_strip(cell, *PTAP, TAP_INSET, WIDTH - TAP_INSET)
    ntap = tap_strip(cell, *NTAP, TAP_INSET, WIDTH - TAP_INSET)

    # Draw the diffusion islands: nfet row W 0.84 (the buffer's 0.42), pfet row W 0.84 (the drivers' 0.42)
    n_top, p_top = NROW + 0.84, PROW + 0.84
    islands = (
        (C1 - 0.46, C2 + 0.495, NROW, n_top),
        (C3 - 0.585, C3 + 0.585, NROW, n_top),
        (C4 - 0.46, C4 + 0.46, NROW, NROW + 0.42),
        (C5 - 0.585, C5 + 0.585, NROW, n_top),
        (C1 - 0.46, C2 + 0.46, PROW, p_top),
        (C3 - 0.585, C3 + 0.585, PROW, PROW + 0.42),
        (C4 - 0.46, C4 + 0.46, PROW, p_top),
        (C5 - 0.585, C5 + 0.585, PROW, PROW + 0.42),
    )
    for x0, x1, y0, y1 in islands:
        box(cell, DIFF, x0, y0, x1, y1)

    # Draw the gates: nfet part up to the pads, pfet part from the pads up
    pad_bottom = PAD_LICON[0] - 0.08
    for x, n_length, p_length, p_width in ((C1, 0.15, 0.35, 0.84), (C2, 0.15, 0.35, 0.84), (C3, 0.15, 0.60, 0.42),
                                           (C4, 0.15, 0.35, 0.84), (C5, 0.15, 0.60, 0.42)):
        box(cell, POLY, x - n_length / 2, NROW - 0.13, x + n_length / 2, pad_bottom)
        box(cell, POLY, x - p_length / 2, pad_bottom, x + p_length / 2, PROW + p_width + 0.13)

    # Join the gd and buffer gates (both dn) under the gdump output
    box(cell, POLY, C3, pad_bottom, C4, PAD_LICON[1] + 0.08)

    # Contact the gates that take a signal: steer, d, dn and dp
    for x in (C1, C2, C3, C5):
        box(cell, LICON, x - 0.085, PAD_LICON[0], x + 0.085, PAD_LICON[1])
    box(cell, NPC, C1 - 0.30, PAD_LICON[0] - 0.105, C5 + 0.40, PAD_LICON[1] + 0.105)
    for x in (C1, C2):
        box(cell, LI1, x - 0.085, pad_bottom, x + 0.085, PAD_LICON[1] + 0.08)
        box(cell, MCON, x - 0.085, PAD_LICON[0], x + 0.085, PAD_LICON[1])

    # Contact the sources and drains: supplies run to the taps, outputs join across the band
    for x, top in ((C1 - 0.315, n_top), (C3 - 0.44, n_top), (C4 - 0.315, NROW + 0.42), (C5 - 0.44, n_top)):
        low, _ = contact_column(cell, x, NROW, top)
        box(cell, LI1, x - 0.085, ptap, x + 0.085, low)
    for x, top in ((C1 - 0.315, p_top), (C2 + 0.315, p_top), (C3 - 0.44, PROW + 0.42), (C4 - 0.315, p_top),
                   (C5 - 0.44, PROW + 0.42)):
        _, high = contact_column(cell, x, PROW, top)
        box(cell, LI1, x - 0.085, high, x + 0.085, ntap)
    for x, n_y1, p_y1 in ((C3 + 0.44, n_top, PROW + 0.42), (C4 + 0.315, NROW + 0.42, p_top),
                          (C5 + 0.44, n_top, PROW + 0.42)):
        low, _ = contact_column(cell, x, NROW, n_y1)
        _, high = contact_column(cell, x, PROW, p_y1, mcon=x != C4 + 0.315)
        box(cell, LI1, x - 0.085, low, x + 0.085, high)

    # Join the NAND's dn (nfet drain, pfet drain between the gates) to the dn pads on level B
    # The nfet drain sits 0.35 um right of the d gate, not 0.315 um, so that its li1 clears the d pad by 0.17 um.
    dn_nfet, dn_pfet = C2 + 0.35, (C1 + C2) / 2
    contact_column(cell, dn_nfet, NROW, n_top)
    box(cell, LI1, dn_nfet - 0.085, NROW + 0.10, dn_nfet + 0.085, DN_TRACK[1])
    low, _ = contact_column(cell, dn_pfet, PROW, p_top)
    box(cell, LI1, dn_pfet - 0.085, DN_TRACK[0], dn_pfet + 0.085, low)
    box(cell, LI1, dn_pfet - 0.085, DN_TRACK[0], C3 + 0.085, DN_TRACK[1])
    box(cell, LI1, C3 - 0.085, pad_bottom, C3 + 0.085, DN_TRACK[1])

    # Bring dp from the buffer's output to the go driver's pad on level A
    box(cell, LI1, C4 + 0.315 - 0.085, PAD_LICON[0], C5 + 0.165, PAD_LICON[1])

    # Strap both taps to their rails, clear of the risers
    for x in (C3 - 0.44, C4 - 0.315, C5 - 0.44):
        square(cell, MCON, x, ptap, 0.17)
        via1(cell, x, ptap)
    for x in (C1 - 0.315, C2 + 0.315, C3 - 0.44, C4 - 0.315, C5 - 0.44):
        square(cell, MCON, x, ntap, 0.17)
        via1(cell, x, ntap)

    # Bring steer up from its rail and d up from the bottom edge to their pads
    steer_y = sum(RAILS["steer"]) / 2
    via1(cell, C1, steer_y)
    box(cell, MET1, C1 - 0.13, steer_y - 0.16, C1 + 0.13, PAD_LICON[1] + 0.06)
    box(cell, MET1, C2 - 0.13, 0, C2 + 0.13, PAD_LICON[1] + 0.06)
    return cell


def pair_fingers(weight):
    """Finger width and the source-drain sequence of the pair, ABBA about the middle for two or more fingers."""
    total = UNIT_WIDTH * weight
    count = max(1, round(total / FINGER_MAX))
    width = total / count
    if count == 1:
        return width, ["out", "line", "dump"]
    sequence = ["out"]
    for _ in range(count // 2):
        sequence += ["line", "dump", "line", "out"]
    return width, sequence


def gate_of(left, right):
    return "gout" if "out" in (left, right) else "gdump"


def switch_cell(weight, driver):
    """The driver, and above it the lvt steering pair with its straps, rails and pins."""
    cell = gdstk.Cell(f"mendac_switch{weight}")
    cell.add(gdstk.Reference(driver))
    for layer, y0, y1 in IMPLANTS:
        box(cell, layer, 0, y0, WIDTH, y1)
    box(cell, NWELL, 0, NWELL_Y[0], WIDTH, NWELL_Y[1])

    # Place the row, centred
    finger, sequence = pair_fingers(weight)
    gates = len(sequence) - 1
    span = gates * PAIR_LENGTH + len(sequence) * SD_WIDTH
    left = (WIDTH - span) / 2
    top = PAIR_ROW + finger
    box(cell, DIFF, left, PAIR_ROW, left + span, top)
    box(cell, LVTN, left - 0.18, PAIR_ROW - 0.18, left + span + 0.18, top + 0.18)
    sd_x = [left + SD_WIDTH / 2 + PAIR_PITCH * k for k in range(len(sequence))]

    # Draw the gates down to their straps
    straps = {"gout": [], "gdump": []}
    for k in range(gates):
        x = sd_x[k] + PAIR_PITCH / 2
        net = gate_of(sequence[k], sequence[k + 1])
        licon = GOUT_LICON if net == "gout" else GDUMP_LICON
        box(cell, POLY, x - PAIR_LENGTH / 2, licon[0] - 0.05, x + PAIR_LENGTH / 2, top + 0.13)
        box(cell, LICON, x - 0.085, licon[0], x + 0.085, licon[1])
        straps[net].append(x)
    box(cell, NPC, sd_x[0], GDUMP_LICON[0] - 0.10, sd_x[-1], GOUT_LICON[1] + 0.10)

    # Join each strap in li1 to its riser from the driver
    for net, licon, riser in (("gout", GOUT_LICON, C5 + 0.44), ("gdump", GDUMP_LICON, C3 + 0.44)):
        x0 = min(straps[net] + [riser]) - 0.165
        x1 = max(straps[net] + [riser]) + 0.165
        box(cell, LI1, x0, licon[0], x1, licon[1])
        box(cell, MCON, riser - 0.085, licon[0], riser + 0.085, licon[1])
        box(cell, MET1, riser - 0.13, PROW + 0.065, riser + 0.13, licon[1] + 0.06)

    # Contact the sources and drains and run them up to their rails, line to its strap at the top
    lines = []
    for x, net in zip(sd_x, sequence):
        low, _ = contact_column(cell, x, PAIR_ROW, top, mcon=True)
        if net == "line":
            box(cell, MET1, x - 0.13, low, x + 0.13, HEIGHT)
            lines.append(x)
            continue
        rail = sum(RAILS[net]) / 2
        box(cell, MET1, x - 0.13, low, x + 0.13, rail + 0.16)
        via1(cell, x, rail, metal1=False)
    box(cell, MET1, min(lines) - 0.60, LINE_STRAP[0], max(lines) + 0.60, LINE_STRAP[1])

    # Run the rails across the cell and label every port
    for name, (y0, y1) in RAILS.items():
        box(cell, MET2, 0, y0, WIDTH, y1)
        label(cell, name, MET2_LABEL, 0.30, (y0 + y1) / 2)
    label(cell, "line", MET1_LABEL, sum(lines) / len(lines), sum(LINE_STRAP) / 2)
    label(cell, "d", MET1_LABEL, C2, 0.10)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights", nargs="*", type=int, default=list(WEIGHTS))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Draw the driver once and each weight around it
    driver = driver_cell()
    for weight in args.weights:
        if weight not in WEIGHTS:
            sys.exit(f"draw_switch: no cell of weight {weight}")
        library = gdstk.Library("mendac", unit=1e-6, precision=5e-9)
        top = switch_cell(weight, driver)
        library.add(driver, top)
        path = os.path.join(args.out, f"{top.name}.gds")
        library.write_gds(path)
        finger, sequence = pair_fingers(weight)
        fingers = (len(sequence) - 1) // 2
        print(f"wrote {path}: {WIDTH:.2f} x {HEIGHT:.2f} um, pair of {fingers} x {finger:.2f} um a side",
              file=sys.stderr)


if __name__ == "__main__":
    main()
