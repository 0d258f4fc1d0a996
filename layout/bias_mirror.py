#!/usr/bin/env python3
"""Draw the mirror half of the mendac bias block"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw_array import (  # noqa: E402
    DRAIN_MCON_Y, NOTCH, PITCH_X, PITCH_Y, STUB_X, TRACK_FIRST, TRACK_PITCH, TRACK_WIDTH,
    VBC_BUS_X, VBC_LINE_Y, VBC_PAD, VBP_BUS_X, VBP_LINE_Y, VBP_PAD, unit_cell, via1)
from kit import (  # noqa: E402
    DIFF, LI1, LICON, LVTN, MCON, MET1, MET2, MET2_LABEL, NPC, NSDM, POLY, PSDM, TAP, VIA1, box, square)

# Matched row, left to right. Both halves and the reference share the centroid, and half a sits at offsets 1 and 4
# from the reference while half b sits at 2 and 3, so a quadratic gradient splits the two halves least.
ROW = ["xmd1", "xma1", "xmb1", "xmb2", "xma2", "xmr", "xma3", "xmb3", "xmb4", "xma4", "xmd2"]
ROW_NETS = {"xmd": ("vssa", "vssa"), "xma": ("iref", "n8ca"), "xmb": ("iref", "n8cb"), "xmr": ("iref", "iref")}

# Strip geometry, um
END = 0.29
MID = 0.50
BAR = (-0.63, -0.13)
GATE_TAIL = 0.13
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36

# Slots of the row
SLOT_DIFF = 0.90
ROW_X = 1.50
ROW_PITCH = 17.20
ROW_END = ROW_X + len(ROW) * ROW_PITCH
NUNIT_W = 16.0

# Substrate ring and tap rows
RING_TAP = 0.60
RING_IMPLANT = 0.125
TAP_GAP = 0.27
TAP_ROW = 0.50

# Bands from the bottom up: ring, row, channel A, tap row, long NMOS and switches, tap row, channel B
ROW_DIFF_Y = RING_IMPLANT + RING_TAP + TAP_GAP
TRACK_W = 0.26
CHANNEL_A = {"vssa": 19.55, "n8ca": 20.05, "n8cb": 20.55, "iref": 21.05}
CHANNEL_A_TOP = 21.30
LOW_TAP_Y = 21.55
BAND_Y = LOW_TAP_Y + TAP_ROW + TAP_GAP
HIGH_TAP_Y = 39.20
CHANNEL_B_Y = 40.30
CHANNEL_B_PITCH = 0.50
CHANNEL_B = ["n8ca", "n8cb", "n8s", "nk0", "nc", "en_i", "pd_i", "vbcg", "vbcgb", "halfg", "half_i", "nkp", "ndm",
             "vbc", "vbp", "vdda"]

# Long NMOS above the row: name, W, L, source, drain, riser x in the strip
# The drain risers sit between the pins above, which come down to channel B at a 3 um pitch.
LONG = [("xdmc", 3.5, 16, "vbcgb", "vbcgb", 0.6),
        ("xdmy", 11.5, 16, "pd_i", "pd_i", 2.8),
        ("xdmx1", 16, 16, "pd_i", "pd_i", 1.5),
        ("xdmx2", 16, 16, "pd_i", "pd_i", 4.2),
        ("xmnk", 16, 16, "vssa", "nk0", 1.4),
        ("xmnc", 16, 4, "vssa", "nc", 1.2),
        ("xdln", 1, 8, "vssa", "ndm", 0.5)]
LONG_X = 3.50

# Switches: name, W, source, gate, drain
SWITCHES = [("xsw8a", 2, "n8ca", "en_i", "vbp"),
            ("xsw8b", 2, "n8cb", "en_i", "n8s"),
            ("xsh8f", 2, "n8s", "halfg", "vbp"),
            ("xsh8h", 2, "n8s", "half_i", "vdda"),
            ("xswc", 1, "nc", "vbcg", "vbc"),
            ("xswk", 1, "nk0", "en_i", "nkp")]
SWITCH_X = 97.0
SWITCH_PITCH = 4.0

# Risers of the row's two leg tracks, right of the row
N8_RISER_X = {"n8cb": ROW_END + 0.60, "n8ca": ROW_END + 1.20}

# vbp stack, with room on its left for the risers and its own bias buses
STACK_COLUMNS = 8
STACK_ROWS = 5
STACK_X = ROW_END + 3.30
STACK_Y = RING_IMPLANT + RING_TAP + 0.625
STACK_TRACK = 1
JOG_X = STACK_X - 2.0
IREF_X = 1.13

# Pins to the control half
SHARED = {"vssa": 5, "vdda": 8, "iref": 11, "en_i": 14, "pd_i": 17, "vbcg": 20, "vbcgb": 23, "halfg": 26,
          "half_i": 29, "nkp": 32, "ndm": 35, "vbp": 38, "vbc": 41}
WIDE = {"vssa": 2.0, "vdda": 2.0}
STUB = 0.30
CLEAR = 1.0


def via_up(cell, x, y):
    """A via1 from a horizontal met1 strap or track to a vertical met2 riser."""
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def rise(cell, x, y, track):
    """A met2 riser from a met1 strap at y up to a met1 track of channel B."""
    via_up(cell, x, y)
    box(cell, MET2, x - 0.13, y, x + 0.13, track + 0.16)
    square(cell, VIA1, x, track, 0.15)


def contact_row(cell, x0, x1, y):
    """Licons, li1, mcons and a met1 strap across a strip end; y is the licon's centre."""
    count = int((x1 - x0 - 0.37) / CONTACT_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
    for k in range(count):
        square(cell, LICON, start + k * CONTACT_PITCH, y, 0.17)
    li_x = (start - 0.085 - 0.08, start + (count - 1) * CONTACT_PITCH + 0.085 + 0.08)
    box(cell, LI1, li_x[0], y - 0.085, li_x[1], y + 0.085)
    count = int((li_x[1] - li_x[0] - 0.17) / MCON_PITCH) + 1
    start = sum(li_x) / 2 - (count - 1) * MCON_PITCH / 2
    for k in range(count):
        square(cell, MCON, start + k * MCON_PITCH, y, 0.17)
    strap = (start - 0.085 - 0.06, start + (count - 1) * MCON_PITCH + 0.085 + 0.06)
    box(cell, MET1, strap[0], y - 0.115, strap[1], y + 0.115)
    return strap


def strip(cell, x, y, width, lengths, lvt=(), gate_end="top"):
    """An NMOS strip from (x, y): gates of the given lengths from the bottom up, contacts at both ends.

    The gates join in a poly bar on the left, which is contacted at one end. Returns the contact rows' centres,
    their met1 straps and the gate contact."""
    height = 2 * END + sum(lengths) + MID * (len(lengths) - 1)
    box(cell, DIFF, x, y, x + width, y + height)
    box(cell, NSDM, x - 0.125, y - 0.125, x + width + 0.125, y + height + 0.125)

    # Draw the gates and the bar that joins them
    gates, bottom = [], y + END
    for k, length in enumerate(lengths):
        box(cell, POLY, x + BAR[0], bottom, x + width + GATE_TAIL, bottom + length)
        if k in lvt:
            box(cell, LVTN, x - 0.25, bottom - 0.25, x + width + 0.25, y + height + 0.25)
        gates.append((bottom, bottom + length))
        bottom += length + MID
    if gate_end == "top":
        centre = max(gates[-1][1] - 0.25, sum(gates[-1]) / 2)
    else:
        centre = min(gates[0][0] + 0.25, sum(gates[0]) / 2)
    box(cell, POLY, x + BAR[0], min(gates[0][0], centre - 0.25), x + BAR[1], max(gates[-1][1], centre + 0.25))

    # Contact the bar
    gate_x = x + sum(BAR) / 2
    square(cell, LICON, gate_x, centre, 0.17)
    square(cell, NPC, gate_x, centre, 0.37)
    box(cell, LI1, gate_x - 0.125, centre - 0.165, gate_x + 0.125, centre + 0.165)
    square(cell, MCON, gate_x, centre, 0.17)
    box(cell, MET1, gate_x - 0.13, centre - 0.16, gate_x + 0.13, centre + 0.16)

    # Contact both ends
    low, high = y + 0.145, y + height - 0.145
    straps = (contact_row(cell, x, x + width, low), contact_row(cell, x, x + width, high))
    return {"low": low, "high": high, "straps": straps, "gate": (gate_x, centre), "top": y + height}


def nunit_cell():
    """A matched unit in its slot: strip, risers of gate and drain up through channel A, source li1 to the ring."""
    cell = gdstk.Cell("mendac_bias_nunit")
    x = SLOT_DIFF
    unit = strip(cell, x, ROW_DIFF_Y, NUNIT_W, [16, 1], lvt=(1,), gate_end="top")
    box(cell, LI1, x, RING_IMPLANT + 0.30, x + NUNIT_W, unit["low"] + 0.085)
    gate_x, gate_y = unit["gate"]
    box(cell, MET1, gate_x - 0.13, gate_y, gate_x + 0.13, CHANNEL_A_TOP)
    drain_x = x + NUNIT_W / 2
    box(cell, MET1, drain_x - 0.13, unit["high"], drain_x + 0.13, CHANNEL_A_TOP)
    return cell, gate_x, drain_x


def tap_row(cell, x0, y0, x1, y1, metal):
    """A p-tap bar on vssa with licons along it, and mcons and met1 if metal."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM, x0 - RING_IMPLANT, y0 - RING_IMPLANT, x1 + RING_IMPLANT, y1 + RING_IMPLANT)
    box(cell, LI1, x0, y0, x1, y1)
    if metal:
        box(cell, MET1, x0, y0, x1, y1)
    horizontal = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    count = int((stop - start - 0.6) / 0.5)
    for k in range(count):
        along = round((start + 0.3 + 0.5 * (k + 0.5) + (stop - start - 0.6 - 0.5 * count) / 2) / 0.005) * 0.005
        point = (along, middle) if horizontal else (middle, along)
        square(cell, LICON, *point, 0.17)
        if metal:
            square(cell, MCON, *point, 0.17)


def stack_origin(row, column):
    """Lower-left corner of a stack slot; row -1 and column -1 belong to the dummy ring."""
    return STACK_X + (column + 1) * PITCH_X, STACK_Y + (STACK_ROWS - row) * PITCH_Y


def draw_stack(cell, punit):
    """The vbp stack, placed and wired as the array places and wires its units. Returns the buses' top ends."""
    track = TRACK_FIRST + TRACK_PITCH * STACK_TRACK
    for row in range(-1, STACK_ROWS + 1):
        for column in range(-1, STACK_COLUMNS + 1):
            x, y = stack_origin(row, column)
            cell.add(gdstk.Reference(punit, (x, y)))
            if row in (-1, STACK_ROWS) or column in (-1, STACK_COLUMNS):
                for x0, y0, x1, y1 in (VBP_PAD, VBC_PAD):
                    box(cell, MCON, x + (x0 + x1) / 2 - 0.085, y + y0, x + (x0 + x1) / 2 + 0.085, y + y1)
                box(cell, MET1, x + STUB_X[0], y + NOTCH[1], x + STUB_X[1], y + DRAIN_MCON_Y[1] + 0.06)

    # Run the gate lines along each row, join the pads, and take each drain down to the row's track
    right = STACK_X + (STACK_COLUMNS + 2) * PITCH_X - 0.30
    vbp_bus, vbc_bus = STACK_X + sum(VBP_BUS_X) / 2, STACK_X + sum(VBC_BUS_X) / 2
    for row in range(STACK_ROWS):
        _, y = stack_origin(row, 0)
        box(cell, LI1, STACK_X + VBP_BUS_X[0], y + VBP_LINE_Y[0], right, y + VBP_LINE_Y[1])
        box(cell, LI1, STACK_X + VBC_BUS_X[0], y + VBC_LINE_Y[0], right, y + VBC_LINE_Y[1])
        square(cell, MCON, vbp_bus, y + sum(VBP_LINE_Y) / 2, 0.17)
        square(cell, MCON, vbc_bus, y + sum(VBC_LINE_Y) / 2, 0.17)
        for column in range(STACK_COLUMNS):
            x, _ = stack_origin(row, column)
            box(cell, LI1, x + VBP_PAD[0], y + VBP_PAD[3], x + VBP_PAD[2], y + VBP_LINE_Y[0])
            box(cell, LI1, x + VBC_PAD[0], y + VBC_LINE_Y[1], x + VBC_PAD[2], y + VBC_PAD[1])
            stub = x + sum(STUB_X) / 2
            box(cell, MET1, x + STUB_X[0], min(y + DRAIN_MCON_Y[0] - 0.06, y + track - 0.16),
                x + STUB_X[1], max(y + DRAIN_MCON_Y[1] + 0.06, y + track + 0.16))
            via1(cell, stub, y + track)
        box(cell, MET2, vbp_bus - 0.16, y + track - TRACK_WIDTH / 2, stub + 0.16, y + track + TRACK_WIDTH / 2)
        via1(cell, vbp_bus, y + track)
    bottom = stack_origin(STACK_ROWS - 1, 0)[1] + VBP_LINE_Y[0] - 0.10
    return bottom, vbp_bus, vbc_bus


def mirror_cell():
    """The mirror half of mendac_bias. Returns the cell and its pins: net -> (x, y) of the stub's end on the edge.

    The shared nets end on the top edge. The block's own ports have their edge in the key: vbp:right, vbc:right
    and iref:bottom."""
    cell = gdstk.Cell("mendac_bias_mirror")
    tracks = {net: CHANNEL_B_Y + CHANNEL_B_PITCH * k for k, net in enumerate(CHANNEL_B)}
    risers, ends = [], []

    # Place the matched row
    nunit, gate_x, drain_x = nunit_cell()
    row_risers = []
    for k, name in enumerate(ROW):
        x = ROW_X + k * ROW_PITCH
        cell.add(gdstk.Reference(nunit, (x, 0)))
        gate_net, drain_net = ROW_NETS[name[:3]]
        via1(cell, x + gate_x, CHANNEL_A[gate_net])
        via1(cell, x + drain_x, CHANNEL_A[drain_net])
        row_risers += [x + gate_x, x + drain_x]

    # Draw channel A, with the two leg tracks carried on to their risers
    left = {"vssa": RING_IMPLANT + RING_TAP / 2 - 0.16, "iref": IREF_X - 0.16}
    for net, y in CHANNEL_A.items():
        end = N8_RISER_X[net] + 0.13 if net in N8_RISER_X else ROW_END
        box(cell, MET2, left.get(net, ROW_X), y - TRACK_W / 2, end, y + TRACK_W / 2)
    via1(cell, RING_IMPLANT + RING_TAP / 2, CHANNEL_A["vssa"])
    for net, x in N8_RISER_X.items():
        box(cell, MET2, x - 0.13, CHANNEL_A[net] - TRACK_W / 2, x + 0.13, tracks[net] + 0.16)
        square(cell, VIA1, x, tracks[net], 0.15)
        box(cell, MET1, x - 0.16, tracks[net] - 0.13, x + 0.16, tracks[net] + 0.13)
        risers.append((x, 0.26, CHANNEL_A[net], tracks[net], net))

    # Take iref down the left side to the bottom edge
    via1(cell, IREF_X, CHANNEL_A["iref"])
    box(cell, MET1, IREF_X - 0.13, 1.10 - 0.16, IREF_X + 0.13, CHANNEL_A["iref"] + 0.16)
    via1(cell, IREF_X, 1.10)
    box(cell, MET2, IREF_X - STUB / 2, 0, IREF_X + STUB / 2, 1.10 + 0.13)

    # Place the long NMOS, gates down to iref in channel A and drains up to channel B
    gate_risers, x = [], LONG_X
    for name, width, length, source, drain, riser in LONG:
        diff_x = x + SLOT_DIFF
        device = strip(cell, diff_x, BAND_Y, width, [length], gate_end="bottom")
        bar_x, gate_y = device["gate"]
        box(cell, MET1, bar_x - 0.13, CHANNEL_A["iref"] - 0.16, bar_x + 0.13, gate_y)
        via1(cell, bar_x, CHANNEL_A["iref"])
        gate_risers.append(bar_x)
        if source == drain:
            join = diff_x + width + 0.30
            for (_, strap_end), y in zip(device["straps"], (device["low"], device["high"])):
                box(cell, MET1, strap_end - 0.1, y - 0.115, join + 0.26, y + 0.115)
            box(cell, MET1, join, device["low"] - 0.115, join + 0.26, device["high"] + 0.115)
            x = diff_x + width + 0.90
        else:
            box(cell, LI1, diff_x, LOW_TAP_Y + TAP_ROW / 2, diff_x + width, device["low"] + 0.085)
            x = diff_x + width + 0.30
        riser_x = diff_x + riser
        rise(cell, riser_x, device["high"], tracks[drain])
        risers.append((riser_x, 0.26, device["high"], tracks[drain], drain))

    # Check that the gate risers from above miss the row's risers in channel A
    for bar_x in gate_risers:
        assert all(abs(bar_x - x) > 0.40 for x in row_risers), f"gate riser at x {bar_x} meets the row's"

    # Place the switches, every terminal up to channel B
    for k, (name, width, source, gate, drain) in enumerate(SWITCHES):
        slot = SWITCH_X + k * SWITCH_PITCH
        diff_x = slot + SLOT_DIFF
        device = strip(cell, diff_x, BAND_Y, width, [0.15], gate_end="bottom")
        terminals = [(device["gate"][0], device["gate"][1], gate), (diff_x + 0.25, device["low"], source),
                     (diff_x + width - 0.25, device["high"], drain)]
        for riser_x, y, net in terminals:
            rise(cell, riser_x, y, tracks[net])
            risers.append((riser_x, 0.26, y, tracks[net], net))

    # Place the vbp stack and bring its buses up to the crossing lines
    punit = unit_cell()
    punit.name = "mendac_bias_punit"
    bus_bottom, vbp_bus, vbc_bus = draw_stack(cell, punit)
    for net, bus in (("vbp", vbp_bus), ("vbc", vbc_bus)):
        box(cell, MET1, bus - 0.15, bus_bottom, bus + 0.15, tracks[net] + 0.16)
        via1(cell, bus, tracks[net])
        ends.append((JOG_X, net))
        via_up(cell, JOG_X, tracks[net])

    # Tie vdda to the stack's plate along the top dummy row
    vdda_y = tracks["vdda"]
    ends.append((JOG_X, "vdda"))
    via_up(cell, JOG_X, vdda_y)
    last = stack_origin(-1, STACK_COLUMNS)[0] + 6.0
    box(cell, MET2, JOG_X - 0.13, vdda_y - 0.13, last + 0.16, vdda_y + 0.13)
    for column in range(-1, STACK_COLUMNS + 1):
        x = stack_origin(-1, column)[0] + 6.0
        square(cell, VIA1, x, vdda_y, 0.15)

    # Draw the substrate ring and the two tap rows
    stack_right = STACK_X + (STACK_COLUMNS + 2) * PITCH_X
    stack_top = STACK_Y + (STACK_ROWS + 2) * PITCH_Y
    inner = RING_IMPLANT + RING_TAP
    right = stack_right + 0.5
    top = stack_top + 0.5
    tap_row(cell, RING_IMPLANT, RING_IMPLANT, right + RING_TAP, inner, True)
    tap_row(cell, RING_IMPLANT, top, right + RING_TAP, top + RING_TAP, True)
    tap_row(cell, RING_IMPLANT, inner, inner, top, True)
    tap_row(cell, right, inner, right + RING_TAP, top, True)
    for y in (LOW_TAP_Y, HIGH_TAP_Y):
        tap_row(cell, inner - 0.3, y, ROW_END + 0.2, y + TAP_ROW, False)
    width = round(right + RING_TAP + RING_IMPLANT, 3)
    height = round(top + RING_TAP + RING_IMPLANT + CLEAR, 3)

    # Draw channel B and bring every shared net to the top edge
    pins = {}
    for net, x in SHARED.items():
        half = WIDE.get(net, STUB) / 2
        pins[net] = (x, height)
        if net == "vssa":
            box(cell, MET2, x - half, top, x + half, height)
            risers.append((x, 2 * half, top, height, net))
            for k in range(4):
                square(cell, VIA1, x - 0.75 + 0.5 * k, top + RING_TAP / 2, 0.15)
            continue
        bottom = CHANNEL_A["iref"] - 0.13 if net == "iref" else tracks[net] - 0.16
        box(cell, MET2, x - half, bottom, x + half, height)
        risers.append((x, 2 * half, bottom, height, net))
        if net != "iref":
            ends.append((x - half + 0.2 if net in WIDE else x, net))
            for k in range(4 if net in WIDE else 1):
                square(cell, VIA1, x - 0.75 * (net in WIDE) + 0.5 * k, tracks[net], 0.15)
    for net, y in tracks.items():
        xs = [x for x, _, _, _, n in risers if n == net] + [x for x, n in ends if n == net]
        box(cell, MET1, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)

    # Check that risers of different nets keep 0.14 um of met2 between them
    for k, (x0, width0, low0, high0, net0) in enumerate(risers):
        for x1, width1, low1, high1, net1 in risers[k + 1:]:
            near = abs(x0 - x1) < (width0 + width1) / 2 + 0.14
            if net0 != net1 and near and low0 < high1 + 0.2 and low1 < high0 + 0.2:
                raise AssertionError(f"risers of {net0} and {net1} at x {x0} and {x1} overlap")

    # Bring vbp and vbc out to the right edge over the top dummy row
    for net in ("vbp", "vbc"):
        y = tracks[net]
        box(cell, MET2, JOG_X - 0.13, y - STUB / 2, width, y + STUB / 2)
        pins[f"{net}:right"] = (width, y)
    pins["iref:bottom"] = (IREF_X, 0.0)
    return cell, pins


def main():
    out = "build/try_mirror/mendac_bias_mirror.gds"
    cell, pins = mirror_cell()

    # Wrap the cell in a test top with every pin labelled on met2
    cell.name = "mendac_bias_mirror_core"
    top = gdstk.Cell("mendac_bias_mirror")
    top.add(gdstk.Reference(cell))
    for key, (x, y) in pins.items():
        net, _, edge = key.partition(":")
        inside = {"": (0, -0.1), "right": (-0.1, 0), "bottom": (0, 0.1)}[edge]
        top.add(gdstk.Label(net, (x + inside[0], y + inside[1]), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    library = gdstk.Library("mendac_bias_mirror", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)

    # Report the size and the pins
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.3f} x {y1 - y0:.3f} um from ({x0:.3f}, {y0:.3f})", file=sys.stderr)
    for key, (x, y) in pins.items():
        print(f"  {key:12s} {x:8.3f} {y:8.3f}", file=sys.stderr)


if __name__ == "__main__":
    main()
