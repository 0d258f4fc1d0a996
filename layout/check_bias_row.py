#!/usr/bin/env python3
"""Placement check of the bias block's matched row"""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass

import gdstk
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_placement import Pieces, PlacementError, read_top  # noqa: E402
from kit import DIFF, LICON, POLY, PSDM, TAP  # noqa: E402

TOP = "mendac_bias"
STRIP = "mendac_bias_nunit"
COUNT = 11
GROUP = 4
CENTROID_LIMIT = 0.01
TOLERANCE = 0.001

# Conductors from li1 up, each with the cut that joins it to the one above
CONDUCTORS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]
CUTS = [(67, 44), (68, 44), (69, 44), (70, 44)]


@dataclass
class Strip:
    """One placed strip: centre of its diffusion, orientation, the nets of its two end contacts and of its gate."""
    x: float
    y: float
    orientation: tuple
    ends: tuple
    gate: object


def transform(reference, offset):
    """The 3 x 3 matrix that takes a point of the referenced cell into its parent."""
    flip = np.diag([1.0, -1.0 if reference.x_reflection else 1.0, 1.0])
    angle = reference.rotation
    turn = np.array([[np.cos(angle), -np.sin(angle), 0], [np.sin(angle), np.cos(angle), 0], [0, 0, 1]])
    scale = np.diag([reference.magnification, reference.magnification, 1.0])
    shift = np.eye(3)
    shift[:2, 2] = np.add(reference.origin, offset)
    return shift @ turn @ scale @ flip


def placements(cell, name, outer=np.eye(3)):
    """Matrices that place every instance of the cell called name anywhere below cell."""
    found = []
    for reference in cell.references:
        if isinstance(reference.cell, str):
            continue
        offsets = reference.repetition.offsets if reference.repetition.size else [(0.0, 0.0)]
        for offset in offsets:
            matrix = outer @ transform(reference, offset)
            if reference.cell.name == name:
                found.append(matrix)
            else:
                found += placements(reference.cell, name, matrix)
    return found


def apply(matrix, point):
    x, y, _ = matrix @ (point[0], point[1], 1.0)
    return float(x), float(y)


def terminals(unit):
    """Centre of the strip's diffusion, one licon of each end row, and the gate contact, in the unit's own frame."""
    diffusions = unit.get_polygons(layer=DIFF[0], datatype=DIFF[1])
    if len(diffusions) != 1:
        raise PlacementError(f"{unit.name} holds {len(diffusions)} diffusions, not one strip")
    (x0, y0), (x1, y1) = diffusions[0].bounding_box()
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    poly = gdstk.boolean(unit.get_polygons(layer=POLY[0], datatype=POLY[1]), [], "or")

    # Split the licons into diffusion contacts and the gate contact
    ends, gates = [], []
    for licon in unit.get_polygons(layer=LICON[0], datatype=LICON[1]):
        (a, b), (c, d) = licon.bounding_box()
        point = ((a + c) / 2, (b + d) / 2)
        if diffusions[0].contain(point):
            ends.append(point)
        elif any(piece.contain(point) for piece in poly):
            gates.append(point)
    rows = sorted({round(y, 3) for _, y in ends})
    if len(rows) < 2 or not gates:
        raise PlacementError(f"{unit.name}: no contact at both ends of the strip and on its gate")
    low = min((point for point in ends if round(point[1], 3) == rows[0]), key=lambda point: point[0])
    high = min((point for point in ends if round(point[1], 3) == rows[-1]), key=lambda point: point[0])
    return centre, low, high, gates[0]


def trace(top):
    """The placed strips, left to right, with their contacts' nets, and the substrate's net."""
    matrices = placements(top, STRIP)
    print(f"  {len(matrices)} instances of {STRIP}", file=sys.stderr)
    if not matrices:
        return [], None
    unit = next(cell for cell in top.dependencies(True) if cell.name == STRIP)
    centre, low, high, gate = terminals(unit)

    # Merge each conductor, and join the pieces through every cut
    flat = top.copy(TOP + "_flat").flatten()
    layers = [Pieces(flat, layer) for layer in CONDUCTORS]
    starts = np.cumsum([0] + [len(pieces) for pieces in layers]).tolist()
    substrate = starts[-1]
    parent = list(range(substrate + 1))
    print("  " + ", ".join(f"{len(pieces)} pieces on {layer[0]}/{layer[1]}"
                           for pieces, layer in zip(layers, CONDUCTORS)), file=sys.stderr)

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def centres(shapes):
        for shape in shapes:
            (x0, y0), (x1, y1) = shape.bounding_box()
            yield (x0 + x1) / 2, (y0 + y1) / 2

    for level, cut in enumerate(CUTS):
        for point in centres(flat.get_polygons(layer=cut[0], datatype=cut[1])):
            lower, upper = layers[level].owner(point), layers[level + 1].owner(point)
            if lower is not None and upper is not None:
                parent[find(starts[level] + lower)] = find(starts[level + 1] + upper)

    # Join every li1 piece that contacts a p-tap to the substrate
    tap = flat.get_polygons(layer=TAP[0], datatype=TAP[1])
    implant = flat.get_polygons(layer=PSDM[0], datatype=PSDM[1])
    scratch = gdstk.Cell("ptap")
    scratch.add(*gdstk.boolean(tap, implant, "and", layer=0, datatype=0))
    ptap = Pieces(scratch, (0, 0))
    taps = 0
    for point in centres(flat.get_polygons(layer=LICON[0], datatype=LICON[1])):
        if ptap.owner(point) is not None:
            piece = layers[0].owner(point)
            if piece is not None:
                parent[find(piece)] = find(substrate)
                taps += 1
    print(f"  {taps} p-tap contacts on the substrate", file=sys.stderr)

    def net(point):
        piece = layers[0].owner(point)
        return None if piece is None else find(piece)

    strips = []
    for matrix in matrices:
        x, y = apply(matrix, centre)
        orientation = tuple(np.round(matrix[:2, :2], 6).ravel().tolist())
        ends = (net(apply(matrix, low)), net(apply(matrix, high)))
        strips.append(Strip(x, y, orientation, ends, net(apply(matrix, gate))))
    strips.sort(key=lambda strip: (strip.x, strip.y))
    return strips, find(substrate)


def slots(indices):
    return ", ".join(str(k) for k in indices)


def judge(strips, substrate):
    """Faults of the row, and a summary of it when there are none."""
    if len(strips) != COUNT:
        return [f"{len(strips)} strips of {STRIP}, not {COUNT}"], ""
    faults = []

    # Hold the strips on one row, at one pitch and in one orientation
    ys = [strip.y for strip in strips]
    if max(ys) - min(ys) > TOLERANCE:
        faults.append(f"strips not on one row: centres at y {', '.join(f'{y:.3f}' for y in ys)} um")
    steps = np.diff([strip.x for strip in strips])
    if steps.max() - steps.min() > TOLERANCE:
        faults.append(f"strips not at one pitch: steps of {', '.join(f'{step:.3f}' for step in steps)} um")
    turned = [k for k, strip in enumerate(strips) if strip.orientation != strips[0].orientation]
    if turned:
        faults.append(f"strips not of one orientation: slots {slots(turned)} differ from slot 0")

    # Find each strip's source on the substrate; a strip with both ends there is a dummy
    drains, dummies = {}, []
    for k, strip in enumerate(strips):
        grounded = [net == substrate for net in strip.ends]
        if all(grounded):
            dummies.append(k)
        elif any(grounded):
            drains[k] = strip.ends[grounded.index(False)]
        else:
            faults.append(f"slot {k}: neither end on the substrate, so no source")
    for k, side in ((0, "left"), (COUNT - 1, "right")):
        if k not in dummies:
            faults.append(f"no dummy at the {side} end: slot {k} has its drain off the substrate")
    for k in dummies:
        if 0 < k < COUNT - 1:
            faults.append(f"slot {k}: drain on the substrate, a dummy inside the row")
    if not drains:
        return faults + ["no matched strip between the dummies"], ""

    # Take the gate net of most matched strips as the row's, and its diode as the reference
    gate, _ = Counter(strips[k].gate for k in drains).most_common(1)[0]
    astray = [k for k in drains if strips[k].gate != gate or gate is None]
    if astray:
        faults.append(f"slots {slots(astray)}: gate off the row's common gate net")
    references = [k for k, net in drains.items() if net == gate and gate is not None]
    reference = references[0] if len(references) == 1 else None
    if not references:
        faults.append("no reference: no strip has its drain on the row's gate net")
    elif len(references) > 1:
        faults.append(f"{len(references)} strips with the drain on the gate net, not one reference: slots "
                      f"{slots(references)}")
    elif reference != COUNT // 2:
        faults.append(f"reference in slot {reference}, not the centre slot {COUNT // 2}")

    # Group the other strips by drain net, and centre each group on the reference
    groups = {}
    for k, net in drains.items():
        if k not in references:
            groups.setdefault(("open", k) if net is None else net, []).append(k)
    groups = sorted(groups.values())
    if len(groups) != 2:
        faults.append(f"{len(groups)} groups by drain net, not two: " + "; ".join(slots(group) for group in groups))
    for group in groups:
        if len(group) != GROUP:
            faults.append(f"group at slots {slots(group)}: {len(group)} strips, not {GROUP}")
        if reference is not None:
            dx = np.mean([strips[k].x for k in group]) - strips[reference].x
            dy = np.mean([strips[k].y for k in group]) - strips[reference].y
            if np.hypot(dx, dy) > CENTROID_LIMIT:
                # Round before printing, so that a rounding residue never shows as -0.000
                dx, dy = round(dx, 3) + 0.0, round(dy, 3) + 0.0
                faults.append(f"group at slots {slots(group)}: centroid off the reference's centre by {dx:+.3f} um "
                              f"in x and {dy:+.3f} um in y")
    summary = (f"{COUNT} strips at a {steps.mean():.3f} um pitch, dummies at both ends, reference in slot {reference}, "
               f"groups at slots {' and '.join(slots(group) for group in groups)} centred on it within "
               f"{CENTROID_LIMIT} um")
    return faults, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/mendac_bias.gds")
    args = parser.parse_args()
    try:
        print(f"reading {args.gds}", file=sys.stderr)
        top = read_top(args.gds, TOP)
        print(f"tracing the contacts of every {STRIP}", file=sys.stderr)
        strips, substrate = trace(top)
    except (PlacementError, OSError) as problem:
        print(f"check_bias_row: FAIL: {problem}")
        return 1
    print(f"checking {len(strips)} strips", file=sys.stderr)
    faults, summary = judge(strips, substrate)
    for fault in faults:
        print(f"check_bias_row: FAIL: {fault}")
    if not faults:
        print(f"check_bias_row: PASS: {summary}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
