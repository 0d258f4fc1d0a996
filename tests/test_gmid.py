"""gm/ID table lookup"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", TOOL)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

VGS = np.round(np.arange(0, 1.8001, 0.01), 4)


def synthetic_rows(device="nfet_01v8", width=5.0, length=1.0, vds=0.9, scale=1.0, gm_id=None):
    # gm/ID falls linearly with VGS and log(ID/W) rises linearly, so the answers are exact
    gm_id = 30 - 15 * VGS if gm_id is None else gm_id
    rows = []
    for k, vgs in enumerate(VGS):
        id_w = scale * 1e-6 * math.exp(2 * vgs)
        rows.append({
            "device": device, "corner": "tt", "temp_c": 27, "w_um": width, "l_um": length,
            "vds_v": vds, "vgs_v": vgs, "id_a": id_w * width, "id_w_a_um": id_w,
            "gm_s": gm_id[k] * id_w * width, "gm_id": gm_id[k], "gds_s": id_w * width / 50,
            "gm_gds": 100 * scale + 50 * vgs, "cgg_f": 2e-15 * width * length,
            "cgg_w_f_um": 2e-15 * length, "ft_hz": 1e9 * scale, "vth_v": 0.5 * scale,
            "vdsat_v": 0.04 + 0.5 * vgs,
        })
    return rows


@pytest.fixture
def tables(tmp_path):
    rows = (
        synthetic_rows(length=1.0)
        + synthetic_rows(length=2.0, scale=2.0)
        + synthetic_rows(length=2.0, vds=0.3, scale=3.0)
        + synthetic_rows(width=1.0, length=2.0, scale=4.0)
    )
    gmid.write_table(gmid.table_path("nfet_01v8", "tt", tmp_path), gmid.TABLE_COLUMNS, rows)
    return tmp_path


def write_text_table(directory, text):
    path = gmid.table_path("nfet_01v8", "tt", directory)
    path.write_text(text)
    return path


# interpolation


def test_lookup_interpolates_between_rows(tables):
    point = gmid.lookup("nfet_01v8", 1, 12.37, directory=tables)
    vgs = (30 - 12.37) / 15
    assert point["vgs_v"] == pytest.approx(vgs, rel=1e-4)
    assert point["id_w_a_um"] == pytest.approx(1e-6 * math.exp(2 * vgs), rel=1e-4)
    assert point["gm_gds"] == pytest.approx(100 + 50 * vgs, rel=1e-4)
    assert point["vdsat_v"] == pytest.approx(0.04 + 0.5 * vgs, rel=1e-4)
    assert point["cgg_w_f_um"] == pytest.approx(2e-15, rel=1e-4)


def test_size_divides_current_by_density(tables):
    width = gmid.size("nfet_01v8", 1, 15, 2e-6, directory=tables)
    assert width == pytest.approx(2e-6 / (1e-6 * math.exp(2.0)), rel=1e-4)


def test_bias_finds_gate_voltage_of_current(tables):
    point = gmid.bias("sky130_fd_pr__nfet_01v8", 1, 2.0, 2.0 * 1e-6 * math.exp(1.234), directory=tables)
    assert point["vgs_v"] == pytest.approx(0.617, rel=1e-4)
    assert point["gm_id"] == pytest.approx(30 - 15 * 0.617, rel=1e-4)
    assert point["w_um"] == 2.0


def test_last_crossing_wins_on_a_bump(tmp_path):
    # gm/ID dips to 12 near 0.4 V and recovers to 14 before falling for good
    shape = np.interp(VGS, [0, 0.4, 0.6, 1.8], [25, 12, 14, 3])
    gmid.write_table(gmid.table_path("nfet_01v8", "tt", tmp_path), gmid.TABLE_COLUMNS,
                     synthetic_rows(gm_id=shape))
    point = gmid.lookup("nfet_01v8", 1, 13, directory=tmp_path)
    assert point["vgs_v"] == pytest.approx(0.6 + 1.2 / 11, rel=1e-4)


def test_out_of_range_gm_id_fails(tables):
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nfet_01v8", 1, 31, directory=tables)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nfet_01v8", 1, 2, directory=tables)


def test_mirror_error_of_linear_output():
    vds = np.round(np.arange(0.05, 1.2001, 0.01), 4)
    curve = {"vds_v": vds, "id_a": 1e-6 * (1 + 0.02 * (vds - 0.6))}
    span, worst = gmid.mirror_error(curve)
    assert span == pytest.approx(0.01, rel=1e-4)
    assert worst == pytest.approx(0.007, rel=1e-4)


# row selection


def test_length_picks_its_own_curve(tables):
    short = gmid.lookup("nfet_01v8", 1, 15, directory=tables)
    long = gmid.lookup("nfet_01v8", 2, 15, directory=tables)
    assert long["id_w_a_um"] == pytest.approx(2 * short["id_w_a_um"], rel=1e-4)
    assert long["l_um"] == 2.0


def test_drain_voltage_picks_its_own_curve(tables):
    point = gmid.lookup("nfet_01v8", 2, 15, vds=0.3, directory=tables)
    assert point["vth_v"] == pytest.approx(1.5)
    assert point["vds_v"] == pytest.approx(0.3)


def test_width_snaps_to_nearest_swept_width(tables):
    assert gmid.lookup("nfet_01v8", 2, 15, directory=tables)["w_um"] == 5.0
    narrow = gmid.lookup("nfet_01v8", 2, 15, width=1.2, directory=tables)
    assert narrow["w_um"] == 1.0
    assert narrow["vth_v"] == pytest.approx(2.0)


def test_missing_length_lists_what_exists(tables):
    with pytest.raises(ValueError, match=r"no L 3, table has 1, 2"):
        gmid.lookup("nfet_01v8", 3, 15, directory=tables)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device"):
        gmid.lookup("nfet_05v0_nokit", 1, 15)


# broken tables


def test_missing_table_names_the_build_command(tmp_path):
    with pytest.raises(gmid.TableError, match="build --corner ss"):
        gmid.lookup("nfet_01v8", 1, 10, corner="ss", directory=tmp_path)


def test_non_numeric_field_fails_with_line(tmp_path):
    header = ",".join(gmid.TABLE_COLUMNS)
    row = "nfet_01v8,tt,27,5,1,0.9,0.5,1e-6,2e-7,1e-5,abc,1e-8,100,1e-14,2e-15,1e8,0.5,0.1"
    write_text_table(tmp_path, f"{header}\n{row}\n")
    with pytest.raises(gmid.TableError, match=r"line 2: gm_id is 'abc'"):
        gmid.load_table("nfet_01v8", directory=tmp_path)


def test_short_row_fails(tmp_path):
    write_text_table(tmp_path, ",".join(gmid.TABLE_COLUMNS) + "\nnfet_01v8,tt,27,5\n")
    with pytest.raises(gmid.TableError, match="line 2: 4 fields"):
        gmid.load_table("nfet_01v8", directory=tmp_path)


def test_missing_column_fails(tmp_path):
    write_text_table(tmp_path, "device,corner,vgs_v\nnfet_01v8,tt,0.5\n")
    with pytest.raises(gmid.TableError, match="header lacks"):
        gmid.load_table("nfet_01v8", directory=tmp_path)


def test_empty_table_fails(tmp_path):
    write_text_table(tmp_path, ",".join(gmid.TABLE_COLUMNS) + "\n")
    with pytest.raises(gmid.TableError, match="no data rows"):
        gmid.load_table("nfet_01v8", directory=tmp_path)


def test_rows_of_another_device_fail(tmp_path):
    gmid.write_table(gmid.table_path("nfet_01v8", "tt", tmp_path), gmid.TABLE_COLUMNS,
                     synthetic_rows(device="pfet_01v8"))
    with pytest.raises(gmid.TableError, match="holds rows of pfet_01v8"):
        gmid.load_table("nfet_01v8", directory=tmp_path)


# deck and raw files


def test_deck_text():
    plan = gmid.sweep_plan()
    deck = gmid.write_deck("ss", 0, plan, Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"))
    lines = deck.splitlines()
    assert lines[1] == ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert ".temp 0" in lines
    assert "set num_threads=1" in lines
    assert "x1 drain g1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "voffset7 gatep g7 dc 0" in lines and plan[6].device == "pfet_01v8"
    assert "@m.x7.msky130_fd_pr__pfet_01v8[gm]" in deck
    assert sum(line.startswith("x") for line in lines) == len(plan) == 21
    assert sum(line.startswith("dc vgate 0 1.8 0.01") for line in lines) == 2
    assert sum(line.startswith("dc vdrain 0.05 1.2 0.01") for line in lines) == 3
    assert "meas dc vgs21_150 find v(gate) when gmid21=15 cross=last" in lines


def test_narrow_pmos_curves_are_planned():
    pairs = {(item.device, item.width, item.length) for item in gmid.sweep_plan()}
    assert {("pfet_01v8", 1.0, 4.0), ("pfet_01v8", 1.0, 8.0), ("pfet_01v8_lvt", 1.0, 4.0)} <= pairs
    assert ("nfet_01v8", 1.0, 8.0) not in pairs


def test_build_without_library_fails(tmp_path):
    library = gmid.library_path(tmp_path, "nokit")
    with pytest.raises(gmid.SimulationError, match="missing"):
        gmid.build("tt", directory=tmp_path / "out", library=library)


def test_read_raw_unwraps_device_vectors(tmp_path):
    path = tmp_path / "small.raw"
    path.write_text(
        "Title: * small\nPlotname: DC transfer characteristic\nFlags: real\n"
        "No. Variables: 3\nNo. Points: 2\nVariables:\n"
        "\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x1.msky130_fd_pr__nfet_01v8[id])\tcurrent\n"
        "\t2\t@m.x1.msky130_fd_pr__nfet_01v8[gm]\tadmittance\n"
        "Values:\n 0\t0.0\n\t1e-9\n\t2e-8\n\n 1\t0.01\n\t2e-9\n\t4e-8\n"
    )
    vectors = gmid.read_raw(path)
    assert list(vectors["@m.x1.msky130_fd_pr__nfet_01v8[id]"]) == [1e-9, 2e-9]
    assert list(vectors["@m.x1.msky130_fd_pr__nfet_01v8[gm]"]) == [2e-8, 4e-8]


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n"
                    "\t1\tv(drain)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n")
    with pytest.raises(gmid.SimulationError, match="expected 4 values, found 2"):
        gmid.read_raw(path)
