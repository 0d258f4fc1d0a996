#!/usr/bin/env python3
"""Placement check of the drawn mendac array"""

import argparse
import sys

import gdstk
import numpy as np

from make_array import COUNTS, LINES, SIZE

TOP = "mendac_array"
MET1, VIA1, MET2 = (68, 20), (68, 44), (69, 20)
LABELS = {(68, 5): MET1, (68, 16): MET1, (69, 5): MET2, (69, 16): MET2}
UNARY = [name for name in LINES if name.startswith("u")]
BINARY = [name for name in LINES if name not in UNARY]


class PlacementError(Exception):
    pass


def cell_of(line):
    """The 16 cells of the Latin square: each unary line, and the binary group as one."""
    return "binary" if line in BINARY else line


def read_top(path, name=TOP):
    try:
        library = gdstk.read_gds(path)
    except Exception as problem:  # gdstk raises several kinds on a damaged file
        raise PlacementError(f"{path}: not a readable GDS ({problem})") from problem
    tops = [cell for cell in library.top_level() if cell.name == name]
    if not tops:
        raise PlacementError(f"{path}: no top cell {name}")
    return tops[0]


class Pieces:
    """The merged shapes of one layer, with their bounding boxes for a quick look-up."""

    def __init__(self, cell, layer):
        shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
        self.polygons = gdstk.boolean(shapes, [], "or") if shapes else []
        self.boxes = np.array([np.ravel(polygon.bounding_box()) for polygon in self.polygons]).reshape(-1, 4)

    def __len__(self):
        return len(self.polygons)

    def owner(self, point):
        """Index of the piece that holds point, or None."""
        x, y = point
        near = (self.boxes[:, 0] <= x) & (x <= self.boxes[:, 2]) & (self.boxes[:, 1] <= y) & (y <= self.boxes[:, 3])
        for index in np.flatnonzero(near):
            if self.polygons[index].contain(point):
                return int(index)
        return None


def unit_slots(top):
    """{(row, column): drain point} of every unit, row 0 at the top and column 0 at the left of the square."""
    references = [reference for reference in top.references if not isinstance(reference.cell, str)]
    if not references:
        raise PlacementError(f"{TOP} places no unit cell")
    unit = references[0].cell
    pads = sorted(unit.get_polygons(layer=MET1[0], datatype=MET1[1]), key=lambda polygon: polygon.area())
    if len(pads) < 2:
        raise PlacementError(f"{unit.name} has no drain pad beside its plate")
    (x0, y0), (x1, y1) = pads[0].bounding_box()
    drain = ((x0 + x1) / 2, (y0 + y1) / 2)
    origins = [reference.origin for reference in references if reference.cell is unit]
    xs, ys = sorted({round(x, 3) for x, _ in origins}), sorted({round(y, 3) for _, y in origins}, reverse=True)
    if len(xs) != SIZE + 2 or len(ys) != SIZE + 2 or len(origins) != (SIZE + 2) ** 2:
        raise PlacementError(f"expected an 18 x 18 grid of {unit.name} with the dummy ring, found {len(origins)} "
                             f"units on {len(ys)} rows and {len(xs)} columns")
    slots = {}
    for x, y in origins:
        slots[(ys.index(round(y, 3)) - 1, xs.index(round(x, 3)) - 1)] = (x + drain[0], y + drain[1])
    return slots


def wired_lines(top):
    """{(row, column): set of port labels on the unit's drain net}, traced through met1, via1 and met2."""
    slots = unit_slots(top)
    flat = top.copy(TOP + "_flat").flatten()
    metal1, metal2 = Pieces(flat, MET1), Pieces(flat, MET2)
    print(f"  {len(metal1)} met1 and {len(metal2)} met2 pieces", file=sys.stderr)

    # Join met1 and met2 pieces through each via1
    parent = list(range(len(metal1) + len(metal2)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for via in flat.get_polygons(layer=VIA1[0], datatype=VIA1[1]):
        (x0, y0), (x1, y1) = via.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        lower, upper = metal1.owner(centre), metal2.owner(centre)
        if lower is not None and upper is not None:
            parent[find(lower)] = find(len(metal1) + upper)

    # Name each net by the port labels on it
    names = {}
    for label in top.labels:
        layer = LABELS.get((label.layer, label.texttype))
        pieces, offset = (metal1, 0) if layer == MET1 else (metal2, len(metal1))
        if layer is None:
            continue
        index = pieces.owner(label.origin)
        if index is None:
            raise PlacementError(f"label {label.text} at {label.origin} lies on no metal")
        names.setdefault(find(offset + index), set()).add(label.text)

    wired = {}
    for slot, point in slots.items():
        index = metal1.owner(point)
        wired[slot] = set() if index is None else names.get(find(index), set())
    return wired


def check(wired):
    """Faults of the placement, each naming its row, column or cell; empty when it holds."""
    faults = []
    lines = {}
    for (row, column), names in sorted(wired.items()):
        ring = row in (-1, SIZE) or column in (-1, SIZE)
        if ring:
            if names != {"vdda"}:
                faults.append(f"dummy at row {row}, column {column}: drain on {sorted(names) or 'no port'}, not vdda")
            continue
        ports = names & set(COUNTS)
        if len(ports) != 1 or names - ports:
            faults.append(f"unit at row {row}, column {column}: drain on {sorted(names) or 'no port'}, not one cell line")
        else:
            lines[(row, column)] = ports.pop()

    # Count the units of each line
    for name, count in COUNTS.items():
        found = sum(1 for line in lines.values() if line == name)
        if found != count:
            faults.append(f"cell line {name}: {found} units, not {count}")

    # Hold one unit of each cell in every row and column
    for axis, index in (("row", 0), ("column", 1)):
        for position in range(SIZE):
            cells = [cell_of(line) for slot, line in lines.items() if slot[index] == position]
            for cell in UNARY + ["binary"]:
                if cells.count(cell) != 1:
                    faults.append(f"{axis} {position}: {cells.count(cell)} units of cell {cell}, not 1")

    # Keep each binary cell on slots mirrored about the centre; b0 and the spare share one pair
    for group in (["b3"], ["b2"], ["b1"], ["b0", "spare"]):
        slots = {slot for slot, line in lines.items() if line in group}
        mirrored = {(SIZE - 1 - row, SIZE - 1 - column) for row, column in slots}
        if slots != mirrored:
            faults.append(f"cell {'+'.join(group)}: slots {sorted(slots - mirrored)} have no mirrored partner")
    if lines and not faults and len(lines) != SIZE * SIZE:
        faults.append(f"only {len(lines)} of {SIZE * SIZE} units are wired")
    return faults


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/mendac_array.gds")
    args = parser.parse_args()
    try:
        print(f"reading {args.gds}", file=sys.stderr)
        top = read_top(args.gds)
        print("tracing each drain to its port", file=sys.stderr)
        wired = wired_lines(top)
    except (PlacementError, OSError) as problem:
        print(f"check_placement: FAIL: {problem}")
        return 1
    print(f"checking {len(wired)} slots", file=sys.stderr)
    faults = check(wired)
    for fault in faults:
        print(f"check_placement: FAIL: {fault}")
    if not faults:
        print("check_placement: PASS: 256 units on 20 lines, one of each cell in every row and column, binary cells "
              "point-symmetric, dummy ring on vdda")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
