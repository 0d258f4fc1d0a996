"""Verilog-A model, its Python equations and the model bench's arithmetic"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import both_ranges, cell_parameters, probed_core, range_figures, weight_errors  # noqa: E402
from tools.model import (CELLS, CODES, HALF, WEIGHTS, ModelError, draw_cells, half_range,  # noqa: E402
                         lines_on, named_half, read_parameters, read_table, transfer, unit_sigma)
from tools.spread import Range, measure, record, rows, spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
VREF = 0.8
LINE_PORTS = [f"th{k}" for k in range(1, 16)] + ["b0", "b1", "b2", "b3"]


def unequal_parameters():
    """Cell currents that all differ, in both ranges, so a swapped line, a dropped cell or a swapped range shows.
    The half range is not half the full range, so a factor of 2 in place of its parameters shows too."""
    parameters = {f"i_{name}": 200e-9 * WEIGHTS[name] * (1 + 0.01 * index) for index, name in enumerate(CELLS)}
    parameters.update(i_spare=190e-9, gout=4e-9, izero=1.5e-9, vref=VREF)
    parameters.update({f"h_{name}": 90e-9 * WEIGHTS[name] * (1 - 0.013 * index) for index, name in enumerate(CELLS)})
    parameters.update(h_spare=97e-9, h_gout=0.7e-9, h_izero=0.6e-9)
    return parameters


def seed_parameters():
    """One seed's cell currents in both ranges, drawn apart, with the half range at 100 nA and a wider sigma."""
    parameters = draw_cells(np.random.default_rng(1), 200e-9, 0.015)
    parameters.update(named_half(draw_cells(np.random.default_rng(2), 100e-9, 0.02)))
    parameters.update(i_spare=201e-9, gout=3.4e-9, izero=1.9e-11, h_spare=99e-9, h_gout=0.75e-9, h_izero=2.3e-11,
                      vref=VREF)
    return parameters


def selected(parameters, half):
    """The parameters of one range under the full range's names."""
    return half_range(parameters) if half else parameters


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    path = tmp_path_factory.mktemp("osdi") / "mendac.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "mendac.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


def run_model(folder, osdi, parameters, body, vectors, half=False):
    """Run the model with its lines driven by B sources from v(code), v(sel) and v(mode), and half_a at 0 or
    1.8 V; return the table."""
    values = " ".join(f"{name}={value:.12e}" for name, value in parameters.items())
    drive = []
    for index, line in enumerate(LINE_PORTS, start=1):
        if line.startswith("th"):
            code_level = f"(v(code) > {16 * index - 0.5} ? 1.8 : 0)"
        else:
            weight = WEIGHTS[line]
            code_level = f"(floor((v(code) + 0.25)/{weight}) - 2*floor((v(code) + 0.25)/{2 * weight}))*1.8"
        drive.append(f"b{line} {line} 0 v=v(mode) > 0.5 ? (abs(v(sel) - {index}) < 0.25 ? 1.8 : 0) : {code_level}")
    deck = "\n".join([
        "* model test",
        f".model mendac_model mendac {values}",
        "vdda vdda 0 1.8",
        f"vout out 0 {parameters.get('vref', VREF)}",
        "ven en_a 0 1.8",
        f"vhalf half_a 0 {1.8 if half else 0}",
        "vcode code 0 0",
        "vsel sel 0 0",
        "vmode mode 0 0",
        *drive,
        "ndut vdda 0 out en_a half_a " + " ".join(LINE_PORTS) + " mendac_model",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        body,
        "wrdata result.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ])
    (folder / "model.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(folder / "result.dat", skiprows=1, ndmin=2)


def test_lines_on_known_codes():
    assert lines_on(0) == set()
    assert lines_on(0x35) == {"th1", "th2", "th3", "b0", "b2"}
    assert lines_on(255) == set(CELLS)
    with pytest.raises(ModelError):
        lines_on(256)


@pytest.mark.parametrize("half", [False, True])
def test_model_gives_back_the_cell_currents(osdi, tmp_path, half):
    parameters = unequal_parameters()
    expected = selected(parameters, half)
    table = run_model(tmp_path, osdi, parameters, "alter vmode dc = 1\ndc vsel 0 19 1", ["i(vout)"], half=half)

    # The model sources its current into out, so it enters vout at its positive node
    current = table[:, 1]
    assert current[0] == pytest.approx(expected["izero"], rel=1e-7)
    for index, name in enumerate(CELLS, start=1):
        assert current[index] - current[0] == pytest.approx(expected[f"i_{name}"], rel=1e-7), name


@pytest.mark.parametrize("half", [False, True])
def test_model_output_conductance_and_power_down(osdi, tmp_path, half):
    parameters = unequal_parameters()
    expected = selected(parameters, half)
    full = sum(expected[f"i_{name}"] for name in CELLS)
    body = "alter vcode dc = 255\ndc vout 0.3 1.3 0.5"
    current = run_model(tmp_path, osdi, parameters, body, ["i(vout)"], half=half)[:, 1]

    # Current falls by gout for every volt above vref
    assert current == pytest.approx(expected["izero"] + full - expected["gout"] * (np.array([0.3, 0.8, 1.3]) - VREF),
                                    rel=1e-7)

    body = "alter vcode dc = 255\nalter ven dc = 0\nop"
    down = run_model(tmp_path, osdi, parameters, body, ["i(vout)"], half=half)[0, 1]
    assert down == pytest.approx(expected["izero"], abs=1e-15)


@pytest.mark.parametrize("half", [False, True])
def test_model_supply_current_holds_every_cell_and_the_spare(osdi, tmp_path, half):
    parameters = unequal_parameters()
    expected = selected(parameters, half)
    total = expected["izero"] + sum(expected[f"i_{name}"] for name in CELLS) + expected["i_spare"]
    table = run_model(tmp_path, osdi, parameters, "dc vcode 0 255 255", ["i(vdda)"], half=half)

    # Supply current leaves vdda at its positive node, at code 0 and at code 255 alike
    assert -table[:, 1] == pytest.approx([total, total], rel=1e-7)


def test_model_defaults_halve_in_the_half_range(osdi, tmp_path):
    body = "alter vmode dc = 1\ndc vsel 0 19 1"
    full = run_model(tmp_path, osdi, {}, body, ["i(vout)"])[1:, 1]
    half = run_model(tmp_path, osdi, {}, body, ["i(vout)"], half=True)[1:, 1]
    assert half / full == pytest.approx(np.full(len(CELLS), 0.5), rel=1e-9)
    assert full[-1] == pytest.approx(200e-9 * WEIGHTS["b3"], rel=1e-9)


@pytest.mark.parametrize("half", [False, True])
def test_equations_match_the_model_on_one_seed(osdi, tmp_path, half):
    parameters = seed_parameters()
    current = run_model(tmp_path, osdi, parameters, "dc vcode 0 255 1", ["i(vout)"], half=half)[:, 1]
    assert current.size == CODES
    assert current == pytest.approx(transfer(parameters, half=half), rel=1e-7, abs=1e-15)

    # The other range's equations are far off, so a swapped select fails above
    assert np.max(np.abs(current - transfer(parameters, half=not half))) > 10e-6


def test_transfer_conductance_sign():
    parameters = unequal_parameters()
    full = sum(parameters[f"i_{name}"] for name in CELLS)
    high = transfer(parameters, vout=np.full(CODES, VREF + 0.5))
    assert high[255] == pytest.approx(parameters["izero"] + full - 0.5 * parameters["gout"], rel=1e-12)
    assert high[0] == pytest.approx(parameters["izero"])


def test_half_range_renames_the_h_parameters():
    parameters = unequal_parameters()
    half = half_range(parameters)
    assert half["i_th1"] == parameters["h_th1"] and half["i_b3"] == parameters["h_b3"]
    assert half["i_spare"] == parameters["h_spare"]
    assert (half["gout"], half["izero"], half["vref"]) == (parameters["h_gout"], parameters["h_izero"], VREF)
    assert not any(name.startswith("h_") for name in half)
    assert half_range(named_half(half)) == half

    # Code 255 in the half range is h_izero and the sum of the h_ cells, at vref
    expected = parameters["h_izero"] + sum(parameters[f"h_{name}"] for name in CELLS)
    assert transfer(parameters, half=True)[255] == pytest.approx(expected, rel=1e-12)
    assert transfer(parameters)[255] != pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("missing", ["h_th7", "h_b0", "h_spare", "h_gout", "h_izero"])
def test_missing_half_parameter_fails(missing):
    parameters = unequal_parameters()
    del parameters[missing]
    with pytest.raises(ModelError, match=missing):
        half_range(parameters)
    with pytest.raises(ModelError, match=missing):
        transfer(parameters, half=True)
    # The full range does not read the half range's parameters
    transfer(parameters)


def test_half_names_cover_every_full_name():
    assert sorted(HALF.values()) == sorted([f"i_{name}" for name in CELLS] + ["i_spare", "gout", "izero"])


def test_draw_cells_spread():
    rng = np.random.default_rng(7)
    unary = np.array([[draw_cells(rng, 1.0, 0.02)[f"i_th{k}"] for k in range(1, 16)] for _ in range(400)])
    # A cell of 16 units spreads by sigma * 4 in absolute terms
    assert np.std(unary) == pytest.approx(0.02 * 4, rel=0.1)
    assert np.mean(unary) == pytest.approx(16, rel=0.01)


def test_cell_parameters_from_tables():
    onehot = read_table(CASES / "onehot.dat", rows=20, columns=2)
    forced = read_table(CASES / "gout.dat", rows=2, columns=1)
    parameters = cell_parameters(onehot, forced)
    assert parameters["izero"] == pytest.approx(2e-9)
    assert parameters["i_th1"] == pytest.approx(3.2e-6)
    assert parameters["i_b3"] == pytest.approx(1.4e-6)
    assert parameters["i_b0"] == pytest.approx(0.2e-6)
    assert parameters["i_spare"] == pytest.approx(0.21e-6)
    # 51.0 uA at 0.2 V and 50.996 uA at 1.0 V: 5 nS, positive because the current falls
    assert parameters["gout"] == pytest.approx(5e-9)


def half_tables():
    return (read_table(CASES / "onehot.dat", rows=20, columns=2), read_table(CASES / "gout.dat", rows=2, columns=1),
            read_table(CASES / "half_onehot.dat", rows=20, columns=2),
            read_table(CASES / "half_gout.dat", rows=2, columns=1))


def test_both_ranges_from_tables():
    parameters = both_ranges(*half_tables())
    assert parameters["i_th1"] == pytest.approx(3.2e-6)
    assert parameters["gout"] == pytest.approx(5e-9)
    assert parameters["h_izero"] == pytest.approx(1e-9)
    assert parameters["h_th1"] == pytest.approx(1.6e-6)
    assert parameters["h_th15"] == pytest.approx(1.6e-6)
    assert parameters["h_b0"] == pytest.approx(0.1e-6)
    assert parameters["h_b3"] == pytest.approx(0.82e-6)
    assert parameters["h_spare"] == pytest.approx(0.105e-6)
    # 25.5 uA at 0.2 V and 25.4992 uA at 1.0 V: 1 nS
    assert parameters["h_gout"] == pytest.approx(1e-9)
    assert parameters["vref"] == VREF
    assert not any(name.startswith("h_") and name not in HALF for name in parameters)


def test_range_figures_of_both_ranges():
    figures = dict(range_figures(both_ranges(*half_tables())))
    assert figures["unit_na"] == pytest.approx(200)
    # 25.52 uA over 255 codes: the long b3 of 820 nA reads 8.19 LSB of the half range's own fit
    assert figures["half_unit_na"] == pytest.approx(100)
    assert figures["half_b3_lsb"] == pytest.approx(0.82 / (25.52 / 255))
    assert figures["half_weight_worst_line"] == CELLS.index("b3") + 1
    assert figures["half_weight_err_lsb"] == pytest.approx(figures["half_b3_lsb"] - 8, rel=1e-3)
    assert figures["half_spare_na"] == pytest.approx(105)
    assert figures["half_izero_na"] == pytest.approx(1)
    assert figures["half_gout_ns"] == pytest.approx(1)
    assert figures["half_ratio"] == pytest.approx(25.52 / 50.8)
    # Today's figures keep their names and come first
    names = [name for name, _ in range_figures(both_ranges(*half_tables()))]
    assert names[:10] == ["weight_err_lsb", "weight_worst_line", "b3_lsb", "b2_lsb", "b1_lsb", "b0_lsb", "unit_na",
                          "spare_na", "izero_na", "gout_ns"]


def test_missing_half_table_fails(monkeypatch, tmp_path):
    import benches.model as bench

    def run_deck(folder, name, body):
        for case in ("onehot.dat", "gout.dat"):
            (folder / case).write_text((CASES / case).read_text())
        return []

    monkeypatch.setattr(bench, "run_deck", run_deck)
    with pytest.raises(ModelError, match="half_onehot"):
        bench.take_cells(tmp_path, "header", "netlist")


def test_cells_control_takes_the_half_range_at_the_logic_supply():
    control = (ROOT / "benches" / "model" / "cells.ctl").read_text()
    assert ".csparam logic_high = {vddd}" in control
    full, half = control.split("alter vhalf dc = logic_high")
    assert "wrdata onehot.dat" in full and "wrdata gout.dat" in full
    assert "wrdata half_onehot.dat" in half and "wrdata half_gout.dat" in half


def test_weight_errors_find_a_short_cell():
    parameters = {f"i_{name}": 200e-9 * WEIGHTS[name] for name in CELLS}
    assert max(abs(value) for value in weight_errors(parameters).values()) == pytest.approx(0, abs=1e-9)
    parameters["i_b3"] = 7 * 200e-9
    errors = weight_errors(parameters)
    # One unit short of 255 moves the LSB by 1/255, so b3 reads 7 * 255/254 - 8
    assert errors["b3"] == pytest.approx(7 * 255 / 254 - 8)
    assert errors["th1"] == pytest.approx(16 * 255 / 254 - 16)


def test_unit_sigma_of_the_half_range_reads_the_h_cells():
    parameters = unequal_parameters()
    for k in range(1, 16):
        parameters[f"i_th{k}"] = 3.2e-6 * (1 + (0.01 if k % 2 else -0.01))
        parameters[f"h_th{k}"] = 1.6e-6 * (1 + (0.02 if k % 3 else -0.02))
    full = unit_sigma([parameters])
    half = unit_sigma([half_range(parameters)])
    cells = np.array([parameters[f"h_th{k}"] for k in range(1, 16)])
    assert half == pytest.approx(np.std(cells, ddof=1) / np.mean(cells) * 4)
    assert half == pytest.approx(2 * full, rel=0.1)


def test_unit_sigma_scales_with_cell_size():
    parameters = {f"i_th{k}": 16.0 * (1 + (0.01 if k % 2 else -0.01)) for k in range(1, 16)}
    cells = np.array([parameters[f"i_th{k}"] for k in range(1, 16)])
    expected = np.std(cells, ddof=1) / np.mean(cells) * 4
    assert unit_sigma([parameters]) == pytest.approx(expected)
    # Two sets with the same relative spread about different means pool to that spread
    scaled = {name: value * 1.05 for name, value in parameters.items()}
    assert unit_sigma([parameters, scaled]) == pytest.approx(expected)


def test_probed_core_puts_a_sense_source_on_the_spare():
    text = probed_core((ROOT / "spice" / "mendac_core.spice").read_text())
    assert ".subckt mendac_core_probe " in text
    assert " b0l spare mendac_array\nvspare spare dump 0\n" in text
    with pytest.raises(ModelError):
        probed_core(text)


@pytest.mark.parametrize("case", ["garbled.dat", "short.dat"])
def test_garbled_tables_fail(case):
    with pytest.raises(ModelError):
        read_table(CASES / case, rows=20, columns=2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "none.dat", rows=2, columns=1)


def test_parameters_round_trip_and_garbled(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("i_th1 3.2e-06\ngout 3.3e-09\n")
    assert read_parameters(path) == {"i_th1": 3.2e-6, "gout": 3.3e-9}
    path.write_text("i_th1 three\n")
    with pytest.raises(ModelError):
        read_parameters(path)


def test_spread_of_perfect_units_is_zero():
    dnl, inl = spread(0.0, 5)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)


def test_spread_grows_with_sigma():
    small, _ = spread(0.005, 200)
    large, _ = spread(0.02, 200)
    # The carry of 15 binary units into one 16-unit cell has a sigma near 5.6 units
    assert np.mean(large) == pytest.approx(4 * np.mean(small), rel=0.2)


def test_spread_in_lsb_does_not_hang_on_the_unit_current():
    full_dnl, full_inl = spread(0.02, 50, unit_current=200e-9)
    half_dnl, half_inl = spread(0.02, 50, unit_current=100e-9)
    assert half_dnl == pytest.approx(full_dnl, rel=1e-9)
    assert half_inl == pytest.approx(full_inl, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_rows_count_seeds_over_the_limit(order):
    dnl = np.array([0.1, 0.6, 0.3])[::order]
    inl = np.array([1.2, 0.2, 0.9])[::order]
    _, body = rows(dnl, inl)
    assert body[0][1] == "0.600" and body[0][5] == "1 over 0.5 LSB"
    assert body[1][1] == "1.200" and body[1][5] == "1 over 1.0 LSB"


def fake_sweep(monkeypatch, stops):
    """Make run_deck write sweep tables that stop before the codes in stops, once each."""
    import benches.model as bench

    pending = list(stops)

    def run_deck(folder, name, body):
        start = int(body.split("dc vcode ")[1].split()[0])
        table = body.split("wrdata ")[1].split()[0]
        end = bench.CODES
        if pending and pending[0] >= start:
            end = pending.pop(0)
        rows = [f" {code:.10e}  {1e-9 * (code + 1):.10e}" for code in range(start, end)]
        (folder / table).write_text("\n".join(["v-sweep i(vsense)"] + rows) + "\n")
        return ["Error: Transient op failed"] if end < bench.CODES else []

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return bench


def test_sweep_goes_on_after_a_failed_code(monkeypatch, tmp_path):
    bench = fake_sweep(monkeypatch, [39, 39, 120])
    current = bench.sweep_codes(tmp_path, "header", "netlist")
    assert current == pytest.approx(1e-9 * (np.arange(CODES) + 1))


def test_sweep_fails_where_every_factor_fails(monkeypatch, tmp_path):
    bench = fake_sweep(monkeypatch, [39, 39, 39, 39])
    with pytest.raises(ModelError):
        bench.sweep_codes(tmp_path, "header", "netlist")


def test_partial_table_must_continue_the_codes(tmp_path):
    import benches.model as bench

    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep i(vsense)\n 0.0 1e-9\n 1.0 x\n")
    with pytest.raises(ModelError):
        bench.read_partial(path)


@pytest.mark.parametrize("order", [1, -1])
def test_cell_figures_pick_the_worst_cell_in_both_orders(order):
    from benches.model import cell_figures

    parameters = {f"i_{name}": 200e-9 * WEIGHTS[name] for name in CELLS}
    parameters.update(i_spare=200e-9, izero=0.0, gout=3e-9)
    first, second = ("th3", "th9")[::order]
    parameters[f"i_{first}"] += 0.3 * 200e-9
    parameters[f"i_{second}"] -= 0.4 * 200e-9
    figures = dict(cell_figures(parameters))
    # The LSB moves by -0.1/255 of a unit, which the tolerance covers
    assert figures["weight_err_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["weight_worst_line"] == CELLS.index(second) + 1


def record_sections(text):
    """The page's sections by heading, each as its lines."""
    sections = {}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if lines[index + 1] and set(lines[index + 1]) == {"-"} and len(lines[index + 1]) == len(line):
            sections[line] = []
            current = sections[line]
        elif sections and not set(line) <= {"-"}:
            current.append(line)
    return sections


@pytest.mark.parametrize("order", [1, -1])
def test_record_writes_each_range_with_its_own_rows(tmp_path, order):
    worst = (np.array([0.1, 0.6, 0.3]), np.array([0.2, 0.35, 0.1]))[::order]
    inl = (np.array([1.2, 0.2, 0.9]), np.array([0.4, 0.7, 0.3]))[::order]
    ranges = [Range("full", "Full range", 200e-9, 0.0158, "full samples", worst[0], inl[0]),
              Range("half", "Half range", 100e-9, 0.0203, "half samples", worst[1], inl[1])]
    path = tmp_path / "spread.rst"
    record(path, "python3 tools/spread.py", ranges, 3, None, failures=["model tt mismatch: 1 of 8 runs failed"])
    sections = record_sections(path.read_text())
    assert list(sections) == ["Full range, 200 nA LSB", "Half range, 100 nA LSB"]
    for (heading, lines), spread_range in zip(sections.items(), ranges):
        text = "\n".join(lines)
        assert f"Unit sigma {spread_range.sigma * 100:.3f}% ({spread_range.source})" in text
        dnl_row = next(line for line in lines if line.startswith("abs DNL")).split()
        inl_row = next(line for line in lines if line.startswith("abs INL")).split()
        assert dnl_row[2] == f"{spread_range.dnl.max():.3f}", heading
        assert inl_row[2] == f"{spread_range.inl.max():.3f}", heading
        over = np.sum(spread_range.dnl > 0.5)
        assert (f"DNL failed its limit in {over} seeds" if over else "No seed failed the DNL limit.") in text
    assert "- model tt mismatch: 1 of 8 runs failed" in path.read_text()


def write_sample(folder, sample, parameters):
    path = folder / "spec" / "model" / f"tt_sample_{sample}" / "parameters.txt"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{name} {value:.12e}\n" for name, value in parameters.items()))


def test_measure_reports_samples_without_a_range(tmp_path):
    (tmp_path / "sim.log").write_text("model tt mismatch: 1 of 5 runs failed: see tt_sample_4\n")
    parameters = unequal_parameters()
    full_only = {name: value for name, value in parameters.items() if not name.startswith("h_")}
    for sample in (1, 2, 3):
        write_sample(tmp_path, sample, parameters)
    write_sample(tmp_path, 5, full_only)
    full, half, failures = measure(5, tmp_path, simulate=False)
    assert len(full) == 4 and len(half) == 3
    assert half[0] == pytest.approx(half_range(parameters), rel=1e-11)
    assert failures[0] == "model tt mismatch: 1 of 5 runs failed: see tt_sample_4"
    assert "tt sample 4 has no cell currents" in failures
    assert any(line.startswith("tt sample 5 has no half-range cell currents") for line in failures)


def test_measure_fails_with_too_few_half_ranges(tmp_path):
    (tmp_path / "sim.log").write_text("")
    parameters = unequal_parameters()
    full_only = {name: value for name, value in parameters.items() if not name.startswith("h_")}
    for sample in (1, 2):
        write_sample(tmp_path, sample, parameters)
    for sample in (3, 4):
        write_sample(tmp_path, sample, full_only)
    with pytest.raises(ModelError, match="half-range"):
        measure(4, tmp_path, simulate=False)


def test_measure_fails_without_its_log(tmp_path):
    with pytest.raises(ModelError):
        measure(3, tmp_path, simulate=False)
