"""Placement check of the bias block's matched row"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
CHECK = LAYOUT / "check_bias_row.py"
CASES = ROOT / "tests" / "cases" / "bias_row"
PATCH = ROOT / "tests" / "faults" / "bias_leg_one_side.patch"
ENV = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

sys.path.insert(0, str(LAYOUT))
from check_bias_row import Strip, judge  # noqa: E402

# Draw mendac_bias with the scripts in argv[1], and with the row in argv[3] when it is given
DRAW = """
import sys
sys.path.insert(0, sys.argv[1])
import bias_mirror
import draw_bias
if len(sys.argv) > 3:
    bias_mirror.ROW = sys.argv[3].split()
library, _ = draw_bias.draw()
library.write_gds(sys.argv[2])
"""

# Faults of each case, on the committed pitch of 17.2 um
OFF = "centroid off the reference's centre by"
CASE_FAULTS = {
    "a_left.row": {
        f"group at slots 1, 2, 3, 4: {OFF} -43.000 um in x and +0.000 um in y",
        f"group at slots 6, 7, 8, 9: {OFF} +43.000 um in x and +0.000 um in y",
    },
    "swap_left.row": {
        f"group at slots 1, 3, 7, 8: {OFF} -4.300 um in x and +0.000 um in y",
        f"group at slots 2, 4, 6, 9: {OFF} +4.300 um in x and +0.000 um in y",
    },
    "swap_right.row": {
        f"group at slots 1, 4, 6, 8: {OFF} -4.300 um in x and +0.000 um in y",
        f"group at slots 2, 3, 7, 9: {OFF} +4.300 um in x and +0.000 um in y",
    },
    "a_made_b.row": {
        "group at slots 1, 4, 6: 3 strips, not 4",
        f"group at slots 1, 4, 6: {OFF} -22.933 um in x and +0.000 um in y",
        "group at slots 2, 3, 7, 8, 9: 5 strips, not 4",
        f"group at slots 2, 3, 7, 8, 9: {OFF} +13.760 um in x and +0.000 um in y",
    },
    "reference_moved.row": {
        "reference in slot 6, not the centre slot 5",
        f"group at slots 1, 4, 5, 9: {OFF} -21.500 um in x and +0.000 um in y",
        f"group at slots 2, 3, 7, 8: {OFF} -17.200 um in x and +0.000 um in y",
    },
    "dummy_inside.row": {
        "no dummy at the left end: slot 0 has its drain off the substrate",
        "slot 1: drain on the substrate, a dummy inside the row",
        f"group at slots 0, 4, 6, 9: {OFF} -4.300 um in x and +0.000 um in y",
    },
}


def read_row(case):
    lines = [line for line in (CASES / case).read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert len(lines) == 1
    return lines[0]


def draw(gds, row=None, layout=LAYOUT):
    command = [sys.executable, "-c", DRAW, str(layout), str(gds)] + ([row] if row else [])
    result = subprocess.run(command, capture_output=True, text=True, env=ENV, timeout=300)
    assert result.returncode == 0, result.stderr


def check(gds):
    result = subprocess.run([sys.executable, CHECK, gds], capture_output=True, text=True, env=ENV, timeout=300)
    print(result.stderr, end="")
    faults = {line.split("FAIL: ", 1)[1] for line in result.stdout.splitlines() if "FAIL: " in line}
    return result.returncode, faults, result.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("drawn") / "mendac_bias.gds"
    draw(gds)
    return gds


def test_drawn_row_passes(drawn):
    status, faults, out = check(drawn)
    assert status == 0 and not faults
    assert out.splitlines()[-1].startswith("check_bias_row: PASS: 11 strips")


@pytest.mark.parametrize("case", sorted(CASE_FAULTS))
def test_rearranged_row_fails(tmp_path, case):
    gds = tmp_path / "mendac_bias.gds"
    draw(gds, read_row(case))
    status, faults, out = check(gds)
    assert status != 0 and "PASS" not in out
    assert faults == CASE_FAULTS[case]


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "layout"
    shutil.copytree(LAYOUT, copy, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "mendac_bias.gds"
    draw(gds, layout=copy)
    status, faults, _ = check(gds)
    assert status != 0
    assert faults == CASE_FAULTS["a_left.row"]


def test_missing_gds_fails(tmp_path):
    status, faults, out = check(tmp_path / "absent.gds")
    assert status != 0 and faults and "PASS" not in out


@pytest.mark.parametrize("damage", ["text", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, drawn, damage):
    gds = tmp_path / "garbled.gds"
    data = drawn.read_bytes()
    gds.write_bytes({"text": b"not a GDS stream\n" * 40, "truncated": data[: len(data) // 2], "empty": b""}[damage])
    status, faults, out = check(gds)
    assert status != 0 and faults and "PASS" not in out


@pytest.mark.parametrize("name, expected", [
    ("mendac_array", "no top cell mendac_bias"),
    ("mendac_bias", "0 strips of mendac_bias_nunit, not 11"),
])
def test_gds_without_the_row_fails(tmp_path, name, expected):
    library = gdstk.Library("case")
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    gds = tmp_path / "other.gds"
    library.write_gds(gds)
    status, faults, _ = check(gds)
    assert status != 0
    assert any(expected in fault for fault in faults)


def rewrite(drawn, gds, change):
    """The drawn GDS with its mirror cell and the list of that cell's strip references passed through change."""
    library = gdstk.read_gds(drawn)
    cells = {cell.name: cell for cell in library.cells}
    top, mirror = cells["mendac_bias"], cells["mendac_bias_mirror"]
    row = [reference for reference in mirror.references if reference.cell.name == "mendac_bias_nunit"]
    mirror.remove(*row)
    change(top, mirror, row)
    library.write_gds(gds)


def test_strips_listed_out_of_order_pass(tmp_path, drawn):
    gds = tmp_path / "shuffled.gds"
    rewrite(drawn, gds, lambda top, mirror, row: mirror.add(*[row[k] for k in (3, 9, 0, 6, 10, 1, 7, 4, 2, 8, 5)]))
    status, faults, _ = check(gds)
    assert status == 0 and not faults


# Each of these turns the mirror half away from the control half, so that no metal of the two overlaps
@pytest.mark.parametrize("rotation, reflection", [(180, False), (0, True), (180, True)])
def test_turned_block_passes(tmp_path, drawn, rotation, reflection):
    def turn(top, mirror, row):
        mirror.add(*row)
        placed = [reference for reference in top.references if reference.cell is mirror][0]
        placed.rotation = rotation * 3.141592653589793 / 180
        placed.x_reflection = reflection

    gds = tmp_path / "turned.gds"
    rewrite(drawn, gds, turn)
    status, faults, _ = check(gds)
    assert status == 0 and not faults


def test_mirrored_strip_fails(tmp_path, drawn):
    def flip(top, mirror, row):
        unit = row[7].cell
        (x0, _), (x1, _) = unit.get_polygons(layer=65, datatype=20)[0].bounding_box()
        x, y = row[7].origin
        row[7] = gdstk.Reference(unit, (x + x0 + x1, y), rotation=3.141592653589793, x_reflection=True)
        mirror.add(*row)

    gds = tmp_path / "mirrored.gds"
    rewrite(drawn, gds, flip)
    status, faults, _ = check(gds)
    assert status != 0
    assert "strips not of one orientation: slots 7 differ from slot 0" in faults


def strips(pattern, pitch=17.2):
    """A row from letters: d dummy, r reference, a and b the two groups. S is the substrate and G the gate net."""
    nets = {"d": (("S", "S"), "S"), "r": (("S", "G"), "G"), "a": (("S", "A"), "G"), "b": (("S", "B"), "G")}
    return [Strip(k * pitch, 0.0, (1, 0, 0, 1), *nets[letter]) for k, letter in enumerate(pattern)]


def test_judge_known_row():
    faults, summary = judge(strips("dabbarabbad"), "S")
    assert faults == []
    assert "groups at slots 1, 4, 6, 9 and 2, 3, 7, 8" in summary and "reference in slot 5" in summary


def test_judge_count():
    faults, _ = judge(strips("dabbarabbd"), "S")
    assert faults == ["10 strips of mendac_bias_nunit, not 11"]


@pytest.mark.parametrize("shift, centroid", [(0.02, None), (0.08, "+0.020"), (-0.08, "-0.020")])
def test_judge_pitch_and_centroid_limit(shift, centroid):
    row = strips("dabbarabbad")
    row[9].x += shift
    faults, _ = judge(row, "S")
    assert faults[0].startswith("strips not at one pitch: steps of ")
    expected = [] if centroid is None else [f"group at slots 1, 4, 6, 9: {OFF} {centroid} um in x and +0.000 um in y"]
    assert faults[1:] == expected


def test_judge_off_row():
    row = strips("dabbarabbad")
    row[3].y = 0.5
    faults, _ = judge(row, "S")
    assert faults[0].startswith("strips not on one row: centres at y ")


def test_judge_orientation():
    row = strips("dabbarabbad")
    row[7].orientation = (-1, 0, 0, 1)
    faults, _ = judge(row, "S")
    assert faults == ["strips not of one orientation: slots 7 differ from slot 0"]


@pytest.mark.parametrize("pattern, expected", [
    ("dabbarabbaa", "no dummy at the right end: slot 10 has its drain off the substrate"),
    ("aabbarabbad", "no dummy at the left end: slot 0 has its drain off the substrate"),
])
def test_judge_dummy_missing(pattern, expected):
    faults, _ = judge(strips(pattern), "S")
    assert expected in faults


def test_judge_two_references():
    faults, _ = judge(strips("dabbarrbbad"), "S")
    assert "2 strips with the drain on the gate net, not one reference: slots 5, 6" in faults


def test_judge_open_source():
    row = strips("dabbarabbad")
    row[4].ends = (None, "A")
    faults, _ = judge(row, "S")
    assert "slot 4: neither end on the substrate, so no source" in faults
