"""Verilog-A model, its Python equations and the model bench's arithmetic"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import cell_parameters, probed_core, weight_errors  # noqa: E402
from tools.model import (CELLS, CODES, WEIGHTS, ModelError, draw_cells,  # noqa: E402
                         lines_on, read_parameters, read_table, transfer, unit_sigma)
from tools.spread import rows, spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
VREF = 0.8
LINE_PORTS = [f"th{k}" for k in range(1, 16)] + ["b0", "b1", "b2", "b3"]


def unequal_parameters():
    """Cell currents that all differ, so a swapped line or a dropped cell shows."""
    parameters = {f"i_{name}": 200e-9 * WEIGHTS[name] * (1 + 0.01 * index) for index, name in enumerate(CELLS)}
    parameters.update(i_spare=190e-9, gout=4e-9, izero=1.5e-9, vref=VREF)
    return parameters


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    path = tmp_path_factory.mktemp("osdi") / "mendac.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "mendac.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


def run_model(folder, osdi, parameters, body, vectors):
    """Run the model with its lines driven by B sources from v(code), v(sel) and v(mode); return the table."""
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
        "vout out 0 {vout}".replace("{vout}", str(parameters["vref"])),
        "ven en_a 0 1.8",
        "vcode code 0 0",
        "vsel sel 0 0",
        "vmode mode 0 0",
        *drive,
        "ndut vdda 0 out en_a " + " ".join(LINE_PORTS) + " mendac_model",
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


def test_model_gives_back_the_cell_currents(osdi, tmp_path):
    parameters = unequal_parameters()
    table = run_model(tmp_path, osdi, parameters, "alter vmode dc = 1\ndc vsel 0 19 1", ["i(vout)"])

    # The model sources its current into out, so it enters vout at its positive node
    current = table[:, 1]
    assert current[0] == pytest.approx(parameters["izero"], rel=1e-7)
    for index, name in enumerate(CELLS, start=1):
        assert current[index] - current[0] == pytest.approx(parameters[f"i_{name}"], rel=1e-7), name


def test_model_output_conductance_and_power_down(osdi, tmp_path):
    parameters = unequal_parameters()
    full = sum(parameters[f"i_{name}"] for name in CELLS)
    body = "alter vcode dc = 255\ndc vout 0.3 1.3 0.5"
    current = run_model(tmp_path, osdi, parameters, body, ["i(vout)"])[:, 1]

    # Current falls by gout for every volt above vref
    expected = parameters["izero"] + full - parameters["gout"] * (np.array([0.3, 0.8, 1.3]) - VREF)
    assert current == pytest.approx(expected, rel=1e-7)

    parameters_down = dict(parameters)
    body = "alter vcode dc = 255\nalter ven dc = 0\nop"
    down = run_model(tmp_path, osdi, parameters_down, body, ["i(vout)"])[0, 1]
    assert down == pytest.approx(parameters["izero"], abs=1e-15)


def test_equations_match_the_model_on_one_seed(osdi, tmp_path):
    parameters = draw_cells(np.random.default_rng(1), 200e-9, 0.015)
    parameters.update(gout=0.0, izero=0.0, vref=VREF)
    current = run_model(tmp_path, osdi, parameters, "dc vcode 0 255 1", ["i(vout)"])[:, 1]
    assert current.size == CODES
    assert current == pytest.approx(transfer(parameters), rel=1e-7, abs=1e-15)


def test_transfer_conductance_sign():
    parameters = unequal_parameters()
    full = sum(parameters[f"i_{name}"] for name in CELLS)
    high = transfer(parameters, vout=np.full(CODES, VREF + 0.5))
    assert high[255] == pytest.approx(parameters["izero"] + full - 0.5 * parameters["gout"], rel=1e-12)
    assert high[0] == pytest.approx(parameters["izero"])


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


def test_weight_errors_find_a_short_cell():
    parameters = {f"i_{name}": 200e-9 * WEIGHTS[name] for name in CELLS}
    assert max(abs(value) for value in weight_errors(parameters).values()) == pytest.approx(0, abs=1e-9)
    parameters["i_b3"] = 7 * 200e-9
    errors = weight_errors(parameters)
    # One unit short of 255 moves the LSB by 1/255, so b3 reads 7 * 255/254 - 8
    assert errors["b3"] == pytest.approx(7 * 255 / 254 - 8)
    assert errors["th1"] == pytest.approx(16 * 255 / 254 - 16)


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
