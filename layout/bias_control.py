#!/usr/bin/env python3
"""Draw the control half of the mendac bias block"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bias_mirror import SHARED  # noqa: E402
from kit import (  # noqa: E402
    CAPM, DIFF, LI1, LICON, MCON, MET1, MET2, MET2_LABEL, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2,
    VIA3, box, snap)


# Device strip, um: contact column, gate gap, diffusion end to the first column's centre
CONTACT = 0.17
GATE_GAP = 0.055
END = 0.145
CONTACT_PITCH = 0.36
IMPLANT = 0.125

# The gate pad sits left of the diffusion, on a poly bar along the channel side
PAD_OFFSET = 0.35
BAR = (0.13, 0.48)
PAD_Y = 0.32
DEVICE_GAP = 0.70

# Channel of met2 tracks between the NMOS and PMOS rows
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.14
SLOT_START = 2.0

# Substrate ring of p-tap on vssa, its bottom side the NMOS rail
RING_WIDTH = 0.60
RING_BOTTOM = 1.2
RING_CONTACT_PITCH = 0.50

# Rows, um: the NMOS row's diffusion top and the PMOS row's diffusion bottom face the channel
ROW_TO_RAIL = 0.5
ROW_TO_CHANNEL = 0.80

# vbp kick diode: 220 fingers of 0.89 um at L = 8, as the schematic's copies, in 22 strips of ten with an n-tap
# strip across the middle. Wider fingers lose less width at their edges than the units do, which set the kick's
# current 20% high in the extracted block.
KICK_DIODE = dict(width=0.89, length=8.0, fingers=10, strips=22, pitch=2.2)
KICK_DIODE_X = 3.0
KICK_TAP = 1.6

# Pins on the bottom edge shared with the mirror half, at the mirror's x (um); no device here touches iref
SHARED_PINS = {net: x for net, x in SHARED.items() if net != "iref"}
TOP_PINS = ("en_a", "kick", "half_a", "steer")
STUB_WIDTH = 0.30
KEEP_OUT = (3.0, 43.0, 1.0)
POWER_STUB_WIDTH = 2.0
RISER_WIDTH = 0.40

# Devices: name, type, finger W, L, fingers, drain, gate, source, slot, drain on the left.
# A slot starts where the longer row of the last one ended; within it each row is packed left to right in
# table order. Slots pair gates whose stubs may cross the channel at one x, which the check below confirms.
DEVICES = [
    # enable inverters and keeper
    ("xien_n", "n", 1.0, 0.15, 1, "pd_i", "en_a", "vssa", 0, False),
    ("xien_p", "p", 2.0, 0.35, 1, "pd_i", "en_a", "vdda", 0, False),
    ("xipd_n", "n", 0.42, 0.15, 1, "en_i", "pd_i", "vssa", 1, False),
    ("xipd_p", "p", 0.84, 0.35, 1, "en_i", "pd_i", "vdda", 1, False),
    ("xkeep", "n", 0.42, 4.0, 1, "en_a", "pd_i", "vssa", 2, False),
    ("xmpkr", "p", 2.0, 2.0, 1, "nkp", "nkp", "vdda", 2, False),
    ("xclkp", "p", 0.42, 0.15, 1, "nkp", "en_i", "vdda", 2, False),

    # kick gated by the enable
    ("xkkna", "n", 0.84, 0.15, 1, "kickb", "kick", "nkk", 3, False),
    ("xkkpa", "p", 0.84, 0.35, 1, "kickb", "kick", "vdda", 3, False),
    ("xkknb", "n", 0.84, 0.15, 1, "nkk", "en_i", "vssa", 4, True),
    ("xkkpb", "p", 0.84, 0.35, 1, "kickb", "en_i", "vdda", 4, False),
    ("xkki_n", "n", 0.42, 0.15, 1, "kick_i", "kickb", "vssa", 5, False),
    ("xkki_p", "p", 0.84, 0.35, 1, "kick_i", "kickb", "vdda", 5, False),

    # range gated by the enable
    ("xhgna", "n", 0.84, 0.15, 1, "halfg", "half_a", "nhg", 6, False),
    ("xhgpa", "p", 0.84, 0.35, 1, "halfg", "half_a", "vdda", 6, False),
    ("xhgnb", "n", 0.84, 0.15, 1, "nhg", "en_a", "vssa", 7, True),
    ("xhgpb", "p", 0.84, 0.35, 1, "halfg", "en_a", "vdda", 7, False),
    ("xhi_n", "n", 0.42, 0.15, 1, "half_i", "halfg", "vssa", 8, False),
    ("xhi_p", "p", 0.84, 0.35, 1, "half_i", "halfg", "vdda", 8, False),
    ("xkfna", "n", 0.84, 0.15, 1, "nkfb", "kick_i", "nkfn", 36, False),
    ("xkfpa", "p", 0.84, 0.35, 1, "nkfb", "kick_i", "vdda", 36, False),
    ("xkfnb", "n", 0.84, 0.15, 1, "nkfn", "halfg", "vssa", 37, True),
    ("xkfpb", "p", 0.84, 0.35, 1, "nkfb", "halfg", "vdda", 37, False),
    ("xkfi_n", "n", 0.42, 0.15, 1, "kickf", "nkfb", "vssa", 38, False),
    ("xkfi_p", "p", 0.84, 0.35, 1, "kickf", "nkfb", "vdda", 38, False),

    # steering gates
    ("xsgna", "n", 0.84, 0.15, 1, "kickg", "kick", "nsg", 9, False),
    ("xsgpa", "p", 0.84, 0.35, 1, "kickg", "kick", "vdda", 9, False),
    ("xsgnb", "n", 0.84, 0.15, 1, "nsg", "en_a", "vssa", 10, True),
    ("xsgpb", "p", 0.84, 0.35, 1, "kickg", "en_a", "vdda", 10, False),
    ("xstna", "n", 0.84, 0.15, 1, "steerb", "en_a", "nst1", 11, False),
    ("xstpa", "p", 0.84, 0.35, 1, "steerb", "en_a", "vdda", 11, False),
    ("xstnb", "n", 0.84, 0.15, 1, "nst1", "en_i", "nst2", 12, True),
    ("xstpb", "p", 0.84, 0.35, 1, "steerb", "en_i", "vdda", 12, False),
    ("xstnc", "n", 0.84, 0.15, 1, "nst2", "kickg", "vssa", 13, True),
    ("xstpc", "p", 0.84, 0.35, 1, "steerb", "kickg", "vdda", 13, False),

    # rise delay and steering NOR
    ("xsdan", "n", 0.42, 2.0, 1, "steerd1", "steerb", "vssa", 14, False),
    ("xsdap", "p", 0.42, 2.0, 1, "steerd1", "steerb", "vdda", 14, False),
    ("xsdbn", "n", 0.42, 2.0, 1, "steerd2", "steerd1", "vssa", 15, False),
    ("xsdbp", "p", 0.42, 2.0, 1, "steerd2", "steerd1", "vdda", 15, False),
    ("xsona", "n", 1.0, 0.15, 1, "steer", "steerb", "vssa", 16, False),
    ("xsopa", "p", 2.0, 0.35, 2, "nso", "steerb", "vdda", 16, True),
    ("xsonb", "n", 1.0, 0.15, 1, "steer", "steerd2", "vssa", 17, False),
    ("xsopb", "p", 2.0, 0.35, 2, "steer", "steerd2", "nso", 17, False),

    # vbc delay
    ("xdls", "n", 0.42, 0.15, 1, "ndl", "pd_i", "ndm", 18, False),
    ("xdlp", "p", 0.84, 0.35, 1, "ndl", "pd_i", "vdda", 18, False),
    ("xdan", "n", 0.42, 0.15, 1, "ndlb", "ndl", "vssa", 19, False),
    ("xdap", "p", 0.84, 0.35, 1, "ndlb", "ndl", "vdda", 19, False),
    ("xdbn", "n", 0.42, 0.15, 1, "vbcg", "ndlb", "vssa", 20, False),
    ("xdbp", "p", 0.84, 0.35, 1, "vbcg", "ndlb", "vdda", 20, False),
    ("xdcn", "n", 0.42, 0.15, 1, "vbcgb", "vbcg", "vssa", 21, False),
    ("xdcp", "p", 0.84, 0.35, 1, "vbcgb", "vbcg", "vdda", 21, False),

    # kick reference's mirror and its clamps
    ("xmpkm", "p", 2.0, 2.0, 1, "nks", "nkp", "vdda", 22, False),
    ("xclks", "n", 0.42, 0.15, 1, "nks", "pd_i", "vssa", 22, False),
    ("xmnkd", "n", 1.0, 0.5, 1, "nks", "nks", "vssa", 22, False),

    # vbp and vbc kick switches and clamps
    ("xtkpn", "n", 2.0, 0.15, 1, "kd", "kick_i", "vbp", 23, False),
    ("xclkd", "p", 0.42, 2.0, 1, "kd", "kick_i", "vdda", 23, False),
    ("xtkcn", "n", 1.0, 0.15, 1, "kc", "kick_i", "vbc", 24, False),
    ("xclkc", "p", 0.42, 2.0, 1, "kc", "kick_i", "vdda", 24, False),

    # kick sinks, W = 1 fingers as xmnkd's, and their switches
    ("xmpkc", "p", 2.0, 3.0, 5, "kc", "kc", "vdda", 25, False),
    ("xmnkc", "n", 1.0, 0.5, 20, "nkc", "nks", "vssa", 25, False),
    ("xswkc", "n", 1.0, 0.15, 1, "vbc", "kick_i", "nkc", 26, False),
    ("xtkpp", "p", 2.0, 0.15, 1, "kd", "kickb", "vbp", 27, False),
    ("xtkcp", "p", 1.0, 0.15, 1, "kc", "kickb", "vbc", 28, False),
    ("xmnks", "n", 1.0, 0.5, 18, "nkv", "nks", "vssa", 29, False),
    ("xswkv", "n", 2.0, 0.15, 1, "vbp", "kick_i", "nkv", 30, False),
    ("xmnkf", "n", 1.0, 0.5, 19, "nkf", "nks", "vssa", 31, False),
    ("xswkf", "n", 2.0, 0.15, 1, "vbp", "kickf", "nkf", 32, False),

    # power-down clamps and the vbc diode
    ("xclbc", "p", 0.42, 0.5, 1, "vbc", "vbcg", "vdda", 33, False),
    ("xclbp", "p", 1.0, 0.15, 1, "vbp", "en_i", "vdda", 34, False),
    ("xmpc", "p", 2.0, 3.0, 1, "vbc", "vbc", "vdda", 35, False),
]

# Tracks from the NMOS row up; nets in one entry share a track and must not overlap
TRACKS = [
    ("nkk", "nhg", "nsg", "nst1", "nkv", "nkc"), ("nst2", "nkf"), ("nkfn",), ("kickf",), ("nkfb",),
    ("en_i",), ("pd_i",), ("vbcg",), ("vbcgb",), ("halfg",), ("half_i", "ndm"), ("nkp",), ("vbp",), ("vbc",),
    ("ndl",), ("en_a",), ("kick",), ("half_a",), ("kickb",), ("kick_i",), ("kickg", "steerd1", "nso", "ndlb"),
    ("steerb", "nks"), ("steerd2", "kd"), ("steer",), ("vssa", "kc"),
]

# MIMs, side in um: xcbc and xcdl over the left part, clear of the risers, xcbp over the right
CBC_SIDE, CDL_SIDE, CBP_SIDE = 25.0, 8.0, 40.0
MIM_ENCLOSURE = 0.14
MIM_CLEARANCE = 1.34
PLATE_GAP = 1.30
VIA3_PITCH = 0.50

# The vbp and vbc risers take their MIM's top plate in met4 at these heights; xcdl's comes down to an
# island on the ndl track between the half_i and nkp risers
VBP_LANDING = 20.0
VBC_LANDING = 30.0
NDL_ISLAND_X = 30.5


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.20)
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, MET3, x - 0.20, y - 0.185, x + 0.20, y + 0.185)


def power_stack(cell, x, y):
    """met1 up to met3, for the MIM plates on vdda."""
    square(cell, VIA1, x, y, 0.15)
    square(cell, VIA2, x, y, 0.20)
    square(cell, MET2, x, y, 0.40)


def via3_array(cell, x0, y0, x1, y1):
    """via3 cuts on a VIA3_PITCH grid inside a box, with met4 over them."""
    columns = max(1, int((x1 - x0 - 0.2) / VIA3_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 0.2) / VIA3_PITCH) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * VIA3_PITCH / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * VIA3_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, VIA3, left + i * VIA3_PITCH, bottom + j * VIA3_PITCH, 0.20)
    box(cell, MET4, left - 0.165, bottom - 0.165, left + (columns - 1) * VIA3_PITCH + 0.165,
        bottom + (rows - 1) * VIA3_PITCH + 0.165)


def contact_row(cell, x0, y0, x1, y1, pitch=RING_CONTACT_PITCH):
    """licon and mcon along a tap strip, clear of its ends."""
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    count = int((stop - start - 0.4) / pitch)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        along = first + k * pitch
        point = (along, middle) if horizontal else (middle, along)
        square(cell, LICON, *point, 0.17)
        square(cell, MCON, *point, 0.17)


def tap_strip(cell, implant, x0, y0, x1, y1, contacts=None):
    """A tap under li1 and met1; contacts is the (y0, y1) part that gets contacts, where strips overlap."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    box(cell, LI1, x0, y0, x1, y1)
    box(cell, MET1, x0, y0, x1, y1)
    low, high = contacts or (y0, y1)
    contact_row(cell, x0, low, x1, high)


def strip_length(length, fingers):
    return 2 * END + fingers * (CONTACT + 2 * GATE_GAP + length)


def mos(cell, kind, width, length, fingers, columns, gate, x0, edge, side, rail):
    """One strip of fingers. side is +1 when the channel lies above the strip, -1 below. Columns on the supply
    run away from the channel to the rail at y = rail; the rest are returned as (net, x, y) for stubs."""
    power = "vssa" if kind == "n" else "vdda"
    pitch = CONTACT + 2 * GATE_GAP + length
    right = x0 + strip_length(length, fingers)

    def at(distance):
        return edge + side * distance

    # Draw the diffusion and its implant
    box(cell, DIFF, x0, at(-width), right, edge)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, x0 - IMPLANT, at(-width - IMPLANT), right + IMPLANT, at(IMPLANT))

    # Draw the gates and the bar that joins them to the pad
    pad_x = x0 - PAD_OFFSET
    last = x0 + END + CONTACT / 2 + GATE_GAP + (fingers - 1) * pitch + length
    for k in range(fingers):
        gate_x = x0 + END + CONTACT / 2 + GATE_GAP + k * pitch
        box(cell, POLY, gate_x, at(-width - 0.13), gate_x + length, at(BAR[0]))
    box(cell, POLY, pad_x - 0.165, at(BAR[0]), last, at(BAR[1]))

    # Contact the pad
    pad_y = at(PAD_Y)
    square(cell, LICON, pad_x, pad_y, CONTACT)
    square(cell, NPC, pad_x, pad_y, CONTACT + 0.20)
    box(cell, LI1, pad_x - 0.085, pad_y - 0.175, pad_x + 0.085, pad_y + 0.175)
    square(cell, MCON, pad_x, pad_y, CONTACT)
    box(cell, MET1, pad_x - 0.13, pad_y - 0.145, pad_x + 0.13, pad_y + 0.145)
    terminals = [(gate, pad_x, pad_y)]

    # Contact every column and run it to the rail or hand it to the channel
    count = max(1, int((width - 0.12 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    middle = at(-width / 2)
    centres = [middle + (k - (count - 1) / 2) * CONTACT_PITCH for k in range(count)]
    low, high = min(centres), max(centres)
    for k in range(fingers + 1):
        x = x0 + END + k * pitch
        net = columns[k % 2]
        for y in centres:
            square(cell, LICON, x, y, CONTACT)
            square(cell, MCON, x, y, CONTACT)
        box(cell, LI1, x - 0.085, low - 0.165, x + 0.085, high + 0.165)
        near = high + 0.145 if side > 0 else low - 0.145
        far = low - 0.145 if side > 0 else high + 0.145
        if net == power:
            box(cell, MET1, x - 0.13, near, x + 0.13, rail)
        else:
            box(cell, MET1, x - 0.13, far, x + 0.13, near)
            terminals.append((net, x, near))
    return terminals, right


class Stub:
    """A vertical met1 piece in the channel, for the crossing check."""

    def __init__(self, net, x, y0, y1):
        self.net, self.x, self.y0, self.y1 = net, x, min(y0, y1), max(y0, y1)

    def clashes(self, other):
        if self.net == other.net:
            return False
        gap_x = abs(self.x - other.x) - 0.26
        gap_y = max(self.y0 - other.y1, other.y0 - self.y1)
        return gap_x < 0.14 and gap_y < 0.14


class Frame:
    """Heights of the rows, the channel and the rails, from the table."""

    def __init__(self):
        self.rail_top = RING_BOTTOM + RING_WIDTH
        nmos_height = max(device[2] for device in DEVICES if device[1] == "n")
        pmos_height = max(device[2] for device in DEVICES if device[1] == "p")
        self.nmos_edge = self.rail_top + ROW_TO_RAIL + nmos_height
        channel = self.nmos_edge + ROW_TO_CHANNEL
        self.track_y = {net: channel + TRACK_PITCH * row for row, nets in enumerate(TRACKS) for net in nets}
        self.pmos_edge = channel + TRACK_PITCH * (len(TRACKS) - 1) + ROW_TO_CHANNEL
        self.rail_low = self.pmos_edge + pmos_height + ROW_TO_RAIL
        self.rail_high = self.rail_low + 0.5
        stack = (KICK_DIODE["strips"] - 1) * KICK_DIODE["pitch"] + KICK_TAP + KICK_DIODE["width"]
        self.diode_top = self.rail_high + ROW_TO_RAIL + stack
        self.bus = (self.diode_top + 0.60, self.diode_top + 1.10)
        self.strip = (self.bus[1] + 0.40, self.bus[1] + 0.90)
        self.top_edge = self.strip[1] + 0.30 + 0.50 + RING_WIDTH + IMPLANT


def place_slots():
    """x of every device, and the right end of the rows."""
    places, x = {}, SLOT_START
    for slot in sorted({device[8] for device in DEVICES}):
        ends = []
        for kind in ("n", "p"):
            cursor = x
            for name, this, width, length, fingers, drain, gate, source, group, flipped in DEVICES:
                if this == kind and group == slot:
                    places[name] = cursor
                    cursor += strip_length(length, fingers) + DEVICE_GAP
            ends.append(cursor)
        x = max(ends)
    return places, x - DEVICE_GAP


def draw_rows(cell, frame):
    """The table's devices; returns their channel terminals as (net, x, y, direction) and the rows' right end."""
    places, right = place_slots()
    terminals = []
    for name, kind, width, length, fingers, drain, gate, source, slot, flipped in DEVICES:
        columns = (drain, source) if flipped else (source, drain)
        if kind == "n":
            found, _ = mos(cell, kind, width, length, fingers, columns, gate, places[name], frame.nmos_edge, 1,
                           RING_BOTTOM + 0.3)
            terminals += [(net, x, y, "up") for net, x, y in found]
        else:
            found, _ = mos(cell, kind, width, length, fingers, columns, gate, places[name], frame.pmos_edge, -1,
                           frame.rail_low + 0.3)
            terminals += [(net, x, y, "down") for net, x, y in found]
    return terminals, right


def kick_strip_edges(frame):
    """Top edge of each strip of the kick diode, from the top down, with the n-tap gap after the first half."""
    half = KICK_DIODE["strips"] // 2
    return [frame.diode_top - k * KICK_DIODE["pitch"] - (KICK_TAP if k >= half else 0)
            for k in range(KICK_DIODE["strips"])]


def draw_kick_diode(cell, frame):
    """xmpka above the PMOS rail, its bars and drains on the kd bus; returns its right end."""
    pitch = CONTACT + 2 * GATE_GAP + KICK_DIODE["length"]
    for edge in kick_strip_edges(frame):
        found, right = mos(cell, "p", KICK_DIODE["width"], KICK_DIODE["length"], KICK_DIODE["fingers"],
                           ("vdda", "kd"), "kd", KICK_DIODE_X, edge, 1, frame.rail_low + 0.3)
        for net, x, y in found:
            box(cell, MET1, x - 0.13, y, x + 0.13, frame.bus[1])

        # Contact the bar over every gate as well, so the gate is not fed along 80 um of poly
        y = edge + PAD_Y
        for k in range(KICK_DIODE["fingers"]):
            x = KICK_DIODE_X + END + CONTACT / 2 + GATE_GAP + k * pitch + KICK_DIODE["length"] / 2
            square(cell, LICON, x, y, CONTACT)
            square(cell, NPC, x, y, CONTACT + 0.20)
            box(cell, LI1, x - 0.175, y - 0.085, x + 0.175, y + 0.085)
            square(cell, MCON, x, y, CONTACT)
            box(cell, MET1, x - 0.145, y - 0.13, x + 0.145, frame.bus[1])

    # Tie the well across the middle with an n-tap under the columns, contacted up only on the vdda columns
    half = KICK_DIODE["strips"] // 2
    low = kick_strip_edges(frame)[half] + BAR[1] + 0.45
    high = low + KICK_TAP - 0.9
    box(cell, TAP, KICK_DIODE_X, low, right, high)
    box(cell, NSDM, KICK_DIODE_X - IMPLANT, low - IMPLANT, right + IMPLANT, high + IMPLANT)
    box(cell, LI1, KICK_DIODE_X, low, right, high)
    for k in range(0, KICK_DIODE["fingers"] + 1, 2):
        x = KICK_DIODE_X + END + k * pitch
        square(cell, LICON, x, (low + high) / 2, CONTACT)
        square(cell, MCON, x, (low + high) / 2, CONTACT)
    return right


def draw_taps(cell, frame, supply_right, right_edge):
    """The n-well and its vdda taps, and the vssa ring of p-tap around everything."""
    # Tie the n-well with the PMOS rail, a column left of the diode and a strip over the kd bus
    tap_left = KICK_DIODE_X - 1.5
    rail, strip = (frame.rail_low, frame.rail_high), frame.strip
    tap_strip(cell, NSDM, tap_left, rail[0], supply_right, rail[1])
    tap_strip(cell, NSDM, tap_left, strip[0], supply_right, strip[1])
    tap_strip(cell, NSDM, tap_left, rail[0], tap_left + 0.6, strip[1], contacts=(rail[1] + 0.5, strip[0] - 0.5))
    box(cell, NWELL, tap_left - 0.20, frame.pmos_edge - 0.60, supply_right + 0.30, strip[1] + 0.30)

    # Ring the cell with p-tap, its bottom side the NMOS rail
    top = frame.top_edge - IMPLANT
    inner = (IMPLANT + RING_WIDTH, right_edge - IMPLANT - RING_WIDTH, top - RING_WIDTH)
    for side in ((IMPLANT, RING_BOTTOM, right_edge - IMPLANT, frame.rail_top),
                 (IMPLANT, inner[2], right_edge - IMPLANT, top),
                 (IMPLANT, frame.rail_top, inner[0], inner[2]),
                 (inner[1], frame.rail_top, right_edge - IMPLANT, inner[2])):
        tap_strip(cell, PSDM, *side)
    return inner[2]


def draw_shared_pins(cell, frame):
    """Stubs on the bottom edge; the signals rise in met3 to their tracks. Returns the pins and riser tops."""
    pins, tops, terminals = {}, {}, []
    for net, x in SHARED_PINS.items():
        pins[net] = (x, 0.0)

        # Drop vssa onto the ring, and lift vdda in met3 to the xcbc plate
        if net == "vssa":
            box(cell, MET2, x - POWER_STUB_WIDTH / 2, 0, x + POWER_STUB_WIDTH / 2, frame.rail_top)
            for k in range(4):
                square(cell, VIA1, x - 0.6 + 0.4 * k, (RING_BOTTOM + frame.rail_top) / 2, 0.15)
            continue
        if net == "vdda":
            box(cell, MET2, x - POWER_STUB_WIDTH / 2, 0, x + POWER_STUB_WIDTH / 2, 1.435)
            for k in range(5):
                square(cell, VIA2, x - 0.8 + 0.4 * k, 1.25, 0.20)
            continue

        # Rise to the track; vbp and vbc go on up to take their MIM's met4
        box(cell, MET2, x - STUB_WIDTH / 2, 0, x + STUB_WIDTH / 2, 1.435)
        square(cell, VIA2, x, 1.25, 0.20)
        tops[net] = {"vbp": VBP_LANDING + 0.3, "vbc": VBC_LANDING + 0.3}.get(net, frame.track_y[net] + 0.185)
        box(cell, MET3, x - RISER_WIDTH / 2, 1.085, x + RISER_WIDTH / 2, tops[net])
        via2(cell, x, frame.track_y[net])
        terminals.append((net, x, None, "span"))
    return pins, tops, terminals


def draw_mims(cell, frame, riser_tops):
    """xcbc and xcdl above the risers on the left, xcbp on the right; returns their channel terminals."""
    ndl_y = frame.track_y["ndl"]
    low_risers = [top for net, top in riser_tops.items() if net not in ("vbp", "vbc")]
    bottom = max(low_risers + [ndl_y + 0.25]) + MIM_CLEARANCE
    cbc = (1.0 + MIM_ENCLOSURE, bottom)
    cdl = (cbc[0] + CBC_SIDE + 2 * MIM_ENCLOSURE + PLATE_GAP, bottom)
    cbp = (max(SHARED_PINS["vbc"] + RISER_WIDTH / 2 + PLATE_GAP, KEEP_OUT[1]) + MIM_ENCLOSURE,
           KEEP_OUT[2] + MIM_ENCLOSURE)
    assert cdl[0] + CDL_SIDE + MIM_CLEARANCE < SHARED_PINS["vbp"] - RISER_WIDTH / 2, "xcdl crowds the vbp riser"

    # Draw the capm and the plates. No via2 may sit under a capm, so the vdda plates run on past it to the
    # n-tap strip and take their vias there.
    assert sum(frame.strip) / 2 - 0.20 > cbp[1] + CBP_SIDE, "xcbp reaches over its plate's vias"
    for (x, y), side in ((cbc, CBC_SIDE), (cdl, CDL_SIDE), (cbp, CBP_SIDE)):
        box(cell, CAPM, x, y, x + side, y + side)
    for (x, y), side in ((cbc, CBC_SIDE), (cbp, CBP_SIDE)):
        box(cell, MET3, x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x + side + MIM_ENCLOSURE, frame.strip[1])
        for k in range(int(side / 2)):
            power_stack(cell, x + 1.0 + 2 * k, sum(frame.strip) / 2)
    box(cell, MET3, *(v - MIM_ENCLOSURE for v in cdl), cdl[0] + CDL_SIDE + MIM_ENCLOSURE + 1.0,
        cdl[1] + CDL_SIDE + MIM_ENCLOSURE)
    box(cell, MET3, SHARED_PINS["vdda"] - POWER_STUB_WIDTH / 2, 1.085,
        SHARED_PINS["vdda"] + POWER_STUB_WIDTH / 2, cbc[1])

    # Join the xcdl plate to a vssa track, which reaches the ring on the left
    vssa_x = cdl[0] + CDL_SIDE + MIM_ENCLOSURE + 0.55
    assert frame.track_y["vssa"] > cdl[1] + 0.1, "the vssa track lies below the xcdl plate"
    via2(cell, vssa_x, frame.track_y["vssa"])
    terminals = [("vssa", vssa_x, None, "span"), ("vssa", IMPLANT + RING_WIDTH / 2, None, "via1")]

    # Bring the top plates out in met4: xcbc to the vbc riser, xcbp to the vbp riser, xcdl down to an island
    vbc_x, vbp_x = SHARED_PINS["vbc"], SHARED_PINS["vbp"]
    via3_array(cell, cbc[0] + CBC_SIDE - 1.2, VBC_LANDING - 0.3, cbc[0] + CBC_SIDE - 0.14, VBC_LANDING + 0.3)
    box(cell, MET4, cbc[0] + CBC_SIDE - 1.2, VBC_LANDING - 0.3, vbc_x + 0.3, VBC_LANDING + 0.3)
    square(cell, VIA3, vbc_x, VBC_LANDING, 0.20)
    via3_array(cell, cbp[0] + 0.14, VBP_LANDING - 0.3, cbp[0] + 1.2, VBP_LANDING + 0.3)
    box(cell, MET4, vbp_x - 0.3, VBP_LANDING - 0.3, cbp[0] + 1.2, VBP_LANDING + 0.3)
    square(cell, VIA3, vbp_x, VBP_LANDING, 0.20)
    via3_array(cell, NDL_ISLAND_X - 0.3, cdl[1] + 0.14, NDL_ISLAND_X + 0.3, cdl[1] + 1.2)
    box(cell, MET4, NDL_ISLAND_X - 0.3, ndl_y - 0.3, NDL_ISLAND_X + 0.3, cdl[1] + 1.2)
    via2(cell, NDL_ISLAND_X, ndl_y)
    box(cell, MET3, NDL_ISLAND_X - 0.25, ndl_y - 0.25, NDL_ISLAND_X + 0.25, ndl_y + 0.25)
    square(cell, VIA3, NDL_ISLAND_X, ndl_y, 0.20)
    terminals.append(("ndl", NDL_ISLAND_X, None, "span"))
    return terminals


def draw_channel(cell, frame, terminals, stubs):
    """Stub every terminal to its net's track and draw the tracks; returns the track spans."""
    spans, vias = {}, {}
    for net, x, y, kind in terminals:
        centre = frame.track_y[net]
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        if kind in ("up", "down"):
            end = centre + 0.16 if kind == "up" else centre - 0.16
            box(cell, MET1, x - 0.13, y, x + 0.13, end)
            stubs.append(Stub(net, x, y - 0.145 if kind == "up" else y + 0.145, end))

        # Share the via of a stub of the same net that lands beside this one
        if kind != "span":
            near = [other for other in vias.get(net, []) if abs(other - x) < 0.5]
            if near:
                box(cell, MET1, min(x, near[0]) - 0.13, centre - 0.16, max(x, near[0]) + 0.13, centre + 0.16)
            else:
                via1(cell, x, centre)
                vias.setdefault(net, []).append(x)
    for net, (low, high) in spans.items():
        y = frame.track_y[net]
        box(cell, MET2, low - 0.16, y - TRACK_WIDTH / 2, high + 0.16, y + TRACK_WIDTH / 2)
    return spans


def check_channel(stubs, spans):
    """Two nets must not meet in met1 where their stubs pass, nor on a shared track."""
    problems = [f"{a.net} and {b.net} cross at x = {a.x:.2f}"
                for i, a in enumerate(stubs) for b in stubs[i + 1:] if a.clashes(b)]
    for nets in TRACKS:
        ordered = sorted(spans[net] + (net,) for net in nets if net in spans)
        for (_, high, one), (low, _, two) in zip(ordered, ordered[1:]):
            if low - high < 1.0:
                problems.append(f"{one} and {two} overlap on their shared track")
    tracked = {net for nets in TRACKS for net in nets}
    problems += [f"{net} has a track but no terminal" for net in sorted(tracked - set(spans))]
    problems += [f"{net} has no track" for net in sorted(set(spans) - tracked)]
    if problems:
        raise RuntimeError("layout conflicts in the channel:\n  " + "\n  ".join(problems))


def control_cell():
    cell = gdstk.Cell("mendac_bias_control")
    frame = Frame()

    # Draw the rows, the kick diode and the lanes right of both
    terminals, rows_right = draw_rows(cell, frame)
    body_right = max(rows_right, draw_kick_diode(cell, frame))
    kd_lane = body_right + 1.0
    lanes = {net: kd_lane + 0.6 * (k + 1) for k, net in enumerate(TOP_PINS)}
    box(cell, MET1, KICK_DIODE_X - 0.48, frame.bus[0], kd_lane + 0.13, frame.bus[1])
    terminals.append(("kd", kd_lane, frame.bus[0], "down"))

    # Tie the wells and ring the cell
    right_edge = lanes[TOP_PINS[-1]] + 0.13 + 0.50 + RING_WIDTH + IMPLANT
    ring_top = draw_taps(cell, frame, kd_lane - 0.6, right_edge)

    # Bring the shared nets to the bottom edge and place the MIMs clear of their risers
    pins, riser_tops, found = draw_shared_pins(cell, frame)
    terminals += found + draw_mims(cell, frame, riser_tops)

    # Run each top port's lane up to the top edge
    stubs = []
    via_top = ring_top - 0.50
    for net, x in lanes.items():
        box(cell, MET1, x - 0.13, frame.track_y[net], x + 0.13, via_top)
        via1(cell, x, via_top)
        box(cell, MET2, x - STUB_WIDTH / 2, via_top, x + STUB_WIDTH / 2, frame.top_edge)
        pins[net] = (x, frame.top_edge)
        terminals.append((net, x, None, "via1"))
        stubs.append(Stub(net, x, frame.track_y[net] - 0.16, via_top + 0.16))

    # Wire the channel and check it
    spans = draw_channel(cell, frame, terminals, stubs)
    check_channel(stubs, spans)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, f"cell does not start at the origin: {x0}, {y0}"
    assert abs(y1 - snap(frame.top_edge)) < 1e-6, f"top edge {y1} is not the pins' {frame.top_edge}"
    return cell, {net: (snap(x), snap(y)) for net, (x, y) in pins.items()}


def main():
    cell, pins = control_cell()

    # Label every pin in a test top
    top = gdstk.Cell("mendac_bias_control_test")
    top.add(gdstk.Reference(cell))
    for net, (x, y) in pins.items():
        inside = 0.2 if y == 0 else -0.2
        top.add(gdstk.Label(net, (x, y + inside), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # Write the test top
    library = gdstk.Library("mendac", unit=1e-6, precision=1e-9)
    library.add(cell, top)
    out = "build/try_control/mendac_bias_control.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)

    # Report the size and the pins
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.3f} x {y1 - y0:.3f} um", file=sys.stderr)
    for net, (x, y) in pins.items():
        print(f"  {net:7s} {x:7.3f} {y:7.3f}", file=sys.stderr)


if __name__ == "__main__":
    main()
