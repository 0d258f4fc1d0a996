"""mendac output model in Python, and the sweep tables of the model bench"""

import math
from pathlib import Path

import numpy as np

# The 19 cells in the model's order, and their weights in units
CELLS = [f"th{k}" for k in range(1, 16)] + ["b0", "b1", "b2", "b3"]
WEIGHTS = {**{f"th{k}": 16 for k in range(1, 16)}, "b0": 1, "b1": 2, "b2": 4, "b3": 8}
CODES = 256

# The half range's parameters, and the full range's names that transfer() reads them under
HALF = {**{f"h_{name}": f"i_{name}" for name in CELLS + ["spare"]}, "h_gout": "gout", "h_izero": "izero"}


class ModelError(ValueError):
    """A parameter set or sweep table that the model cannot use."""


def lines_on(code):
    """Return the set of cells that a code turns on: th1..th(code >> 4) and the set bits of code & 15."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    cells = {f"th{k}" for k in range(1, (code >> 4) + 1)}
    cells |= {f"b{bit}" for bit in range(4) if code >> bit & 1}
    return cells


def half_range(parameters):
    """The half range's parameters (h_th1 ... h_izero) under the full range's names, with vref."""
    missing = [name for name in HALF if name not in parameters]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)} of the half range")
    selected = {full: parameters[half] for half, full in HALF.items()}
    if "vref" in parameters:
        selected["vref"] = parameters["vref"]
    return selected


def named_half(parameters):
    """A set taken in the half range, renamed from the full range's names to the h_ names; vref keeps its name."""
    names = {full: half for half, full in HALF.items()}
    return {names.get(name, name): value for name, value in parameters.items()}


def transfer(parameters, vout=None, half=False):
    """Output current of every code: izero plus the cells on, each with its share of the output conductance.

    vout is the output voltage of each code (default: vref, where the cell currents were taken). With half set,
    the h_ parameters give the currents.
    """
    if half:
        parameters = half_range(parameters)
    missing = [f"i_{name}" for name in CELLS if f"i_{name}" not in parameters]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    full = sum(parameters[f"i_{name}"] for name in CELLS)
    vref = parameters.get("vref", 0.8)
    vout = np.full(CODES, vref) if vout is None else np.asarray(vout, dtype=float)
    current = np.empty(CODES)
    for code in range(CODES):
        on = sum(parameters[f"i_{name}"] for name in lines_on(code))
        current[code] = parameters.get("izero", 0.0) + on * (
            1.0 - parameters.get("gout", 0.0) / full * (vout[code] - vref))
    return current


def draw_cells(rng, unit_current, unit_sigma):
    """Draw the 19 cell currents from independent units of relative spread unit_sigma."""
    parameters = {}
    for name in CELLS:
        units = unit_current * (1.0 + unit_sigma * rng.standard_normal(WEIGHTS[name]))
        parameters[f"i_{name}"] = float(units.sum())
    return parameters


def unit_sigma(measured):
    """Pooled relative spread of one unit, from the unary cells of every parameter set, each about its set's mean."""
    deviations = []
    for parameters in measured:
        unary = np.array([parameters[f"i_th{k}"] for k in range(1, 16)])
        deviations.extend(unary / unary.mean() - 1.0)
    deviations = np.array(deviations)
    # Each set's mean takes one degree of freedom of its 15 cells
    freedom = deviations.size - len(measured)
    return float(np.sqrt(np.sum(deviations ** 2) / freedom) * np.sqrt(WEIGHTS["th1"]))


def read_parameters(path):
    """Read 'name value' lines, as the model bench writes them."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} is not finite")
        parameters[fields[0]] = value
    return parameters


def read_table(path, rows, columns):
    """Read an ngspice wrdata table with a header and one scale; return rows x columns of vectors."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != rows + 1:
        raise ModelError(f"{path}: expected a header and {rows} rows, got {len(lines)} lines")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise ModelError(f"{path}:{number}: expected {columns + 1} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: a value is not finite")
        table.append(values)
    return np.array(table)
