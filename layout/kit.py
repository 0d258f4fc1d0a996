"""SKY130 layers and shapes for the drawing scripts"""

import gdstk

# Kit layers (layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
POLY, LICON, LI1, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
DIFF_LABEL, MET1_LABEL, MET2_LABEL = (65, 6), (68, 5), (69, 5)

GRID = 0.005


def snap(value):
    """The kit's 5 nm grid."""
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high at the pitch, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - pitch * (count - 1) / 2
    return [start + pitch * k for k in range(count)]
