"""Placement check of the drawn array"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAW = ROOT / "layout" / "draw_array.py"
CHECK = ROOT / "layout" / "check_placement.py"
TABLE = ROOT / "layout" / "mendac_array.placement"
CASES = ROOT / "tests" / "cases" / "placement"
ENV = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

# b3 at row 0, column 0 and u12 at row 0, column 1 change places
ROW_SWAP = ((0, 0), (0, 1))
ROW_SWAP_FAULTS = {
    "column 0: 2 units of cell u12, not 1",
    "column 0: 0 units of cell binary, not 1",
    "column 1: 0 units of cell u12, not 1",
    "column 1: 2 units of cell binary, not 1",
    "cell b3: slots [(0, 1), (15, 15)] have no mirrored partner",
}

# b3 at row 0, column 0 and u5 at row 1, column 0 change places
COLUMN_SWAP = ((0, 0), (1, 0))
COLUMN_SWAP_FAULTS = {
    "row 0: 2 units of cell u5, not 1",
    "row 0: 0 units of cell binary, not 1",
    "row 1: 0 units of cell u5, not 1",
    "row 1: 2 units of cell binary, not 1",
    "cell b3: slots [(1, 0), (15, 15)] have no mirrored partner",
}


def swapped(first, second):
    """The committed table with two slots exchanged."""
    lines = TABLE.read_text().splitlines()
    rows = [k for k, line in enumerate(lines) if line.strip() and not line.startswith("#")]
    grid = [lines[k].split() for k in rows]
    (r1, c1), (r2, c2) = first, second
    grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    for k, row in zip(rows, grid):
        lines[k] = "".join(name.ljust(6) for name in row).rstrip()
    low, high = sorted((first, second))
    header = [f"# Case of tests/test_placement.py: layout/mendac_array.placement with the units at (row, column) "
              f"{low} and {high} exchanged"]
    return "\n".join(header + [line for line in lines if not line.startswith("# Generated")]) + "\n"


def draw(table, gds):
    result = subprocess.run([sys.executable, DRAW, "--placement", table, "--out", gds], capture_output=True, text=True,
                            env=ENV)
    assert result.returncode == 0, result.stderr


def check(gds):
    result = subprocess.run([sys.executable, CHECK, gds], capture_output=True, text=True, env=ENV)
    print(result.stderr, end="")
    faults = {line.split("FAIL: ", 1)[1] for line in result.stdout.splitlines() if "FAIL: " in line}
    return result.returncode, faults, result.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("drawn") / "mendac_array.gds"
    draw(TABLE, gds)
    return gds


def test_drawn_array_passes(drawn):
    status, faults, out = check(drawn)
    assert status == 0 and not faults
    assert "PASS" in out


@pytest.mark.parametrize("pair, case, expected", [
    (ROW_SWAP, "swap_row0_b3_u12.placement", ROW_SWAP_FAULTS),
    (ROW_SWAP[::-1], "swap_row0_b3_u12.placement", ROW_SWAP_FAULTS),
    (COLUMN_SWAP, "swap_column0_b3_u5.placement", COLUMN_SWAP_FAULTS),
    (COLUMN_SWAP[::-1], "swap_column0_b3_u5.placement", COLUMN_SWAP_FAULTS),
])
def test_swapped_units_fail(tmp_path, pair, case, expected):
    assert swapped(*pair) == (CASES / case).read_text()
    gds = tmp_path / "swapped.gds"
    draw(CASES / case, gds)
    status, faults, _ = check(gds)
    assert status != 0
    assert faults == expected


def test_missing_gds_fails(tmp_path):
    status, faults, _ = check(tmp_path / "absent.gds")
    assert status != 0 and faults


@pytest.mark.parametrize("damage", ["text", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, drawn, damage):
    gds = tmp_path / "garbled.gds"
    data = drawn.read_bytes()
    gds.write_bytes({"text": b"not a GDS stream\n" * 40, "truncated": data[: len(data) // 2], "empty": b""}[damage])
    status, faults, _ = check(gds)
    assert status != 0 and faults
