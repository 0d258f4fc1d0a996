#!/usr/bin/env python3
"""Unit-source array of mendac: Latin-square placement, its table and its SPICE netlist."""

import argparse
import itertools
import sys

import numpy as np

SIZE = 16
BINARY = 15
SEED = 1
STEPS = 20000
PLACEMENT = "layout/mendac_array.placement"
NETLIST = "spice/mendac_array.spice"
LINES = [f"u{k}" for k in range(1, 16)] + ["b3", "b2", "b1", "b0", "spare"]
COUNTS = {**{f"u{k}": 16 for k in range(1, 16)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "spare": 1}

# Diffusion of the drawn unit (layout/draw_array.py), um
WIDTH = 1.0
END_DIFFUSION = 0.29
MID_DIFFUSION = 0.25


def xor_square():
    rows = np.arange(SIZE)[:, None]
    cols = np.arange(SIZE)[None, :]
    return rows ^ cols


def centred():
    return np.indices((SIZE, SIZE)) - (SIZE - 1) / 2


def moments(square, power_x=1, power_y=1):
    """Sum of x^px * y^py over each symbol's slots, about the array centre."""
    y, x = centred()
    weights = (x ** power_x * y ** power_y).ravel()
    return np.bincount(square.ravel(), weights=weights, minlength=SIZE)


def cost(square):
    """Worst xy moment first, then the spread of the fourth-order cross terms."""
    quartic = [moments(square, 3, 1), moments(square, 1, 3), moments(square, 2, 2)]
    spread = sum(np.sum((term - term.mean()) ** 2) for term in quartic)
    return np.max(np.abs(moments(square))), spread


def mirrored_permutation(generator):
    """A row or column order that maps slot k and slot 15 - k onto a mirrored pair."""
    order = np.empty(SIZE, dtype=int)
    for k, pair in enumerate(generator.permutation(SIZE // 2)):
        first = pair if generator.random() < 0.5 else SIZE - 1 - pair
        order[k], order[SIZE - 1 - k] = first, SIZE - 1 - first
    return order


def mirrored_move(order, generator):
    order = order.copy()
    i, j = generator.choice(SIZE // 2, 2, replace=False)
    if generator.random() < 0.3:
        order[i], order[SIZE - 1 - i] = order[SIZE - 1 - i], order[i]
    else:
        order[[i, j]] = order[[j, i]]
        order[[SIZE - 1 - i, SIZE - 1 - j]] = order[[SIZE - 1 - j, SIZE - 1 - i]]
    return order


def search(steps=STEPS, seed=SEED):
    """Anneal the row and column order of the XOR square.

    Every symbol of r ^ c is point-symmetric about the centre, and orders that keep mirrored pairs together keep
    it so, so the binary group may take any symbol."""
    generator = np.random.default_rng(seed)
    base = xor_square()
    rows, cols = mirrored_permutation(generator), mirrored_permutation(generator)
    current = cost(base[rows][:, cols])
    best = (current, rows, cols)
    for step in range(steps):
        temperature = 20.0 * (1 - step / steps) + 0.01
        new_rows, new_cols = rows, cols
        if generator.random() < 0.5:
            new_rows = mirrored_move(rows, generator)
        else:
            new_cols = mirrored_move(cols, generator)
        trial = cost(base[new_rows][:, new_cols])
        delta = (trial[0] - current[0]) + 1e-6 * (trial[1] - current[1])
        if delta <= 0 or generator.random() < np.exp(-delta / temperature):
            rows, cols, current = new_rows, new_cols, trial
            if current < best[0]:
                best = (current, rows, cols)
    (worst, _), rows, cols = best
    return base[rows][:, cols], worst


def point_symmetric(square, symbol):
    return np.array_equal(square == symbol, np.rot90(square == symbol, 2))


def binary_lines(square):
    """Share the binary group's mirrored slot pairs among b3, b2, b1 and b0 with the spare.

    Each choice of 4, 2, 1 and 1 pairs is tried, and the one with the smallest worst xy moment of a binary cell wins."""
    if not point_symmetric(square, BINARY):
        raise SystemExit("make_array: the binary group is not point-symmetric")
    slots = [tuple(int(k) for k in slot) for slot in np.argwhere(square == BINARY)]
    pairs = sorted({min(slot, (SIZE - 1 - slot[0], SIZE - 1 - slot[1])) for slot in slots})
    centre = (SIZE - 1) / 2

    def moment(slot):
        return (slot[1] - centre) * (slot[0] - centre)

    best = None
    every = set(range(len(pairs)))
    for b3 in itertools.combinations(sorted(every), 4):
        for b2 in itertools.combinations(sorted(every - set(b3)), 2):
            for b1 in sorted(every - set(b3) - set(b2)):
                (last,) = every - set(b3) - set(b2) - {b1}
                pair = pairs[last]
                mate = (SIZE - 1 - pair[0], SIZE - 1 - pair[1])
                worst = max(abs(sum(2 * moment(pairs[k]) for k in b3)), abs(sum(2 * moment(pairs[k]) for k in b2)),
                            abs(2 * moment(pairs[b1])), abs(moment(pair)))
                if best is None or worst < best[0]:
                    best = (worst, b3, b2, b1, pair, mate)
    _, b3, b2, b1, pair, mate = best
    lines = {}
    for name, chosen in (("b3", b3), ("b2", b2), ("b1", [b1])):
        for k in chosen:
            slot = pairs[k]
            lines[slot] = lines[(SIZE - 1 - slot[0], SIZE - 1 - slot[1])] = name
    lines[pair], lines[mate] = "b0", "spare"
    return lines


def line_map(square):
    binary = binary_lines(square)
    return [[binary[(r, c)] if square[r, c] == BINARY else f"u{square[r, c] + 1}" for c in range(SIZE)]
            for r in range(SIZE)]


def unit_moments(lines):
    """xy moment of each cell line, in slot^2."""
    centre = (SIZE - 1) / 2
    result = dict.fromkeys(LINES, 0.0)
    for r, row in enumerate(lines):
        for c, name in enumerate(row):
            result[name] += (c - centre) * (r - centre)
    return result


def table(lines, worst):
    width = max(len(name) for name in LINES) + 1
    out = ["# Generated by layout/make_array.py; edit the generator, not this file.",
           "# mendac unit-source array: the cell line of every slot, as drawn",
           "# Row 0 is the top row and column 0 the left column. Each cell owns one unit in every row and column.",
           f"# Worst xy moment of a cell {worst:.1f} slot^2."]
    out += ["".join(name.ljust(width) for name in row).rstrip() for row in lines]
    return "\n".join(out) + "\n"


def read_placement(path=PLACEMENT):
    """The 16 x 16 line names of a placement table. Raises ValueError on a malformed table."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(rows) != SIZE or any(len(row) != SIZE for row in rows):
        raise ValueError(f"{path}: expected {SIZE} rows of {SIZE} names")
    counts = {name: sum(row.count(name) for row in rows) for name in LINES}
    if counts != COUNTS or sum(counts.values()) != SIZE * SIZE:
        raise ValueError(f"{path}: wrong unit counts {counts}")
    return rows


def device_line(name, drain, gate, source, length, drain_side, source_side):
    """One pfet_01v8 of the unit, with the area and perimeter of each side's diffusion as Magic extracts them."""
    return (f"{name} {drain} {gate} {source} vdda sky130_fd_pr__pfet_01v8 w={WIDTH:g} l={length:g} "
            f"ad={drain_side[0]:.4g} as={source_side[0]:.4g} pd={drain_side[1]:.4g} ps={source_side[1]:.4g}")


def netlist(lines, worst):
    # The perimeter counts the gate edge, and the mid node's diffusion is split between its two devices
    outer = (END_DIFFUSION * WIDTH, 2 * (END_DIFFUSION + WIDTH))
    half = (MID_DIFFUSION * WIDTH / 2, MID_DIFFUSION + WIDTH)
    out = ["* mendac unit-source array",
           "* Generated by layout/make_array.py from layout/mendac_array.placement; edit the generator, not this file.",
           f"* Placement is a 16 x 16 Latin square, worst xy moment {worst:.1f} slot^2.",
           "",
           "* unit source and cascode on one strip, mid without a contact",
           "* mid is a port only to give every unit's inner node a name at the array level, for probes",
           ".subckt mendac_unit vdda vbp vbc line mid",
           "* W 1, L 9: 9 um2 of gate for a 1.55% current sigma at gm/ID 8, vdsat near 0.2 V",
           device_line("xsrc", "mid", "vbp", "vdda", 9, half, outer),
           "* weak inversion, so 0.15 V of vdsat; gm*ro near 200 puts a unit above 10 GOhm",
           device_line("xcas", "line", "vbc", "mid", 1, outer, half),
           ".ends",
           "",
           "* vssa reaches only the substrate ring, which has no device",
           ".subckt mendac_array vdda vssa vbp vbc " + " ".join(LINES),
           "",
           "* units, row by row as placed"]
    for r in range(SIZE):
        for c in range(SIZE):
            out.append(f"xu{r}_{c} vdda vbp vbc {lines[r][c]} xu{r}_{c}_mid mendac_unit")
    out += ["", "* dummy ring: the unit with every port on vdda, so that LVS keeps it as the drawing does"]
    for index in range(4 * (SIZE + 1)):
        out.append(f"xd{index} vdda vdda vdda vdda xd{index}_mid mendac_unit")
    out += [".ends", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--placement", default=PLACEMENT)
    parser.add_argument("--out", default=NETLIST)
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args()

    # Search the square
    print(f"annealing {args.steps} row and column moves of the XOR square, seed {SEED}", file=sys.stderr)
    square, worst = search(args.steps)
    print(f"worst xy moment of a cell {worst:.1f} slot^2", file=sys.stderr)

    # Write the table, then the netlist from it
    with open(args.placement, "w") as handle:
        handle.write(table(line_map(square), worst))
    lines = read_placement(args.placement)
    for name, value in unit_moments(lines).items():
        if name.startswith("b") or name == "spare":
            print(f"  {name:5s} xy moment {value:6.1f} slot^2", file=sys.stderr)
    with open(args.out, "w") as handle:
        handle.write(netlist(lines, worst))
    print(f"wrote {args.placement} and {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
