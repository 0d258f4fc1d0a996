"""Linearity module and post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.linearity import LinearityError, analyse, read_sweep  # noqa: E402

POST = ROOT / "benches" / "linearity_post.py"
CASES = ROOT / "tests" / "cases" / "linearity"
CODES = 256
LSB = 200e-9
IZERO = 2e-9


def ideal(codes=CODES, lsb=LSB, izero=IZERO):
    return izero + lsb * np.arange(codes)


def curve_from_dnl(errors, codes=CODES):
    """Build a curve whose DNL is errors at the given codes, with the opposite
    total spread evenly over the other steps so the endpoint LSB stays exact."""
    dnl = np.zeros(codes)
    others = [k for k in range(1, codes) if k not in errors]
    dnl[others] = -sum(errors.values()) / len(others)
    for code, value in errors.items():
        dnl[code] = value
    return IZERO + LSB * (np.arange(codes) + np.cumsum(dnl))


def curve_from_inl(errors, codes=CODES):
    inl = np.zeros(codes)
    for code, value in errors.items():
        inl[code] = value
    return IZERO + LSB * (np.arange(codes) + inl)


def sweep_text(current, codes=None):
    """Format a curve exactly as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    codes = np.arange(len(current)) if codes is None else codes
    lines = [" %-15s %-15s" % ("v-sweep", "i(vsense)")]
    lines += ["% .8e % .8e " % (code, value) for code, value in zip(codes, current)]
    return "\n".join(lines) + "\n"


def run_post(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed output line {line!r}"
        figures[name] = float(value)
    return figures


# Known curves

def test_single_point_spike():
    current = ideal()
    current[128] += 0.4 * LSB
    result = analyse(current)

    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl[128] == pytest.approx(+0.4, abs=1e-9)
    assert result.dnl[129] == pytest.approx(-0.4, abs=1e-9)
    others = np.delete(result.dnl, [128, 129])
    assert np.max(np.abs(others)) < 1e-9
    assert (result.inl_worst_code, result.inl_worst) == (128, pytest.approx(0.4, abs=1e-9))
    assert np.max(np.abs(np.delete(result.inl, 128))) < 1e-9
    assert result.monotonic


def test_long_step_moves_endpoint():
    # Every code from 128 on is 0.4 LSB high, so the endpoint LSB grows by 0.4 / 255
    current = ideal()
    current[128:] += 0.4 * LSB
    result = analyse(current)
    scale = 255 / 255.4

    assert result.lsb == pytest.approx(LSB / scale, rel=1e-12)
    assert (result.dnl_worst_code, result.dnl_worst) == (128, pytest.approx(1.4 * scale - 1, abs=1e-9))
    assert np.delete(result.dnl[1:], 127) == pytest.approx(scale - 1, abs=1e-9)
    assert result.inl[127] == pytest.approx(-0.4 * 127 / 255.4, abs=1e-9)
    assert result.inl[128] == pytest.approx(+0.4 * 127 / 255.4, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bow", [+1.5, -1.5])
def test_gain_offset_and_bow(bow):
    # I[k] = offset + gain k + b k (N-1-k) has INL[k] = b k (N-1-k) / gain and DNL[k] = b (N-2k) / gain
    codes, gain, offset = 129, 150e-9, 1.5e-6
    k = np.arange(codes)
    b = bow * gain / (64 * 64)
    result = analyse(offset + gain * k + b * k * (codes - 1 - k))

    assert result.lsb == pytest.approx(gain, rel=1e-12)
    assert result.inl == pytest.approx(bow * k * (codes - 1 - k) / 4096, abs=1e-9)
    assert result.dnl[1:] == pytest.approx(bow * (codes - 2 * k[1:]) / 4096, abs=1e-9)
    assert (result.inl_worst_code, result.inl_worst) == (64, pytest.approx(bow, abs=1e-9))
    assert result.monotonic


def test_tie_goes_to_lower_code():
    # Binary fractions make both edges of the spike exactly 0.375 LSB
    current = np.arange(CODES, dtype=float)
    current[128] += 0.375
    result = analyse(current)
    assert result.dnl[128] == 0.375 and result.dnl[129] == -0.375
    assert (result.dnl_worst_code, result.dnl_worst) == (128, 0.375)


# Worst code

WORST_CASES = [
    pytest.param(40, +0.3, 200, +0.6, 200, +0.6, id="larger-last"),
    pytest.param(40, +0.6, 200, +0.3, 40, +0.6, id="larger-first"),
    pytest.param(40, +0.5, 200, -0.7, 200, -0.7, id="larger-negative-last"),
    pytest.param(40, -0.7, 200, +0.5, 40, -0.7, id="larger-negative-first"),
]


@pytest.mark.parametrize("code_a, value_a, code_b, value_b, code, value", WORST_CASES)
def test_worst_dnl_code(code_a, value_a, code_b, value_b, code, value):
    result = analyse(curve_from_dnl({code_a: value_a, code_b: value_b}))
    assert result.dnl[code_a] == pytest.approx(value_a, abs=1e-9)
    assert result.dnl[code_b] == pytest.approx(value_b, abs=1e-9)
    assert (result.dnl_worst_code, result.dnl_worst) == (code, pytest.approx(value, abs=1e-9))


@pytest.mark.parametrize("code_a, value_a, code_b, value_b, code, value", WORST_CASES)
def test_worst_inl_code(code_a, value_a, code_b, value_b, code, value):
    result = analyse(curve_from_inl({code_a: value_a, code_b: value_b}))
    assert (result.inl_worst_code, result.inl_worst) == (code, pytest.approx(value, abs=1e-9))


# Falling curve

def test_falling_curve_mirrors_rising_curve():
    # A falling curve is measured in its own signed LSB, so it reads the same as its mirror image
    rising = curve_from_dnl({96: +0.25, 160: -0.15})
    falling = 51e-6 - rising
    up, down = analyse(rising), analyse(falling)

    assert down.lsb == pytest.approx(-up.lsb, rel=1e-12)
    assert down.lsb < 0
    assert down.dnl == pytest.approx(up.dnl, abs=1e-9)
    assert down.inl == pytest.approx(up.inl, abs=1e-9)
    assert (down.dnl_worst_code, down.dnl_worst) == (96, pytest.approx(+0.25, abs=1e-9))
    assert down.inl_worst_code == up.inl_worst_code
    assert down.monotonic


@pytest.mark.parametrize("direction", [+1, -1])
def test_backward_step_is_not_monotonic(direction):
    current = direction * curve_from_dnl({100: -1.2})
    result = analyse(current)
    assert result.dnl[100] == pytest.approx(-1.2, abs=1e-9)
    assert not result.monotonic


# Input errors

def garble(row, text):
    def build(path):
        lines = sweep_text(ideal()).splitlines()
        lines[row] = text
        path.write_text("\n".join(lines) + "\n")
    return build


def swap_codes(path):
    codes = np.arange(CODES)
    codes[[10, 11]] = [11, 10]
    path.write_text(sweep_text(ideal(), codes))


INPUT_ERRORS = [
    pytest.param(None, "sweep file not found", id="missing"),
    pytest.param(lambda path: path.write_text(""), "sweep file is empty", id="empty"),
    pytest.param(lambda path: path.write_text(sweep_text(ideal()[:200])), "200 points, expected 256",
                 id="short"),
    pytest.param(lambda path: path.write_text(sweep_text(ideal()).split("\n", 1)[1]), "expected the header",
                 id="no-header"),
    pytest.param(garble(51, " 5.00000000e+01  abc "), "line 52: non-numeric field", id="non-numeric"),
    pytest.param(garble(51, " 5.00000000e+01  1.00200000e-05  0.0 "), "line 52: expected 2 columns",
                 id="extra-column"),
    pytest.param(garble(51, " 5.00000000e+01 "), "line 52: expected 2 columns", id="missing-column"),
    pytest.param(garble(51, " 5.00000000e+01  nan "), "line 52: NaN", id="nan"),
    pytest.param(swap_codes, "line 12: code 11 where 10 was expected", id="out-of-order"),
    pytest.param(lambda path: path.write_text(sweep_text(np.full(CODES, 3e-6))), "flat curve", id="flat"),
]


@pytest.mark.parametrize("build, message", INPUT_ERRORS)
def test_bad_sweep_file_fails(tmp_path, build, message):
    path = tmp_path / "linearity.dat"
    if build is not None:
        build(path)
    with pytest.raises(LinearityError) as error:
        read_sweep(path, points=CODES)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_flat_curve_fails_without_file():
    with pytest.raises(LinearityError, match="LSB is zero"):
        analyse(np.full(CODES, 3e-6))


def test_post_fails_on_missing_sweep(tmp_path):
    completed = run_post(signoff_dir=tmp_path)
    assert completed.returncode != 0
    assert str(tmp_path / "linearity.dat") in completed.stderr
    assert "not found" in completed.stderr
    assert completed.stdout == ""


def test_post_fails_without_signoff_dir():
    completed = run_post()
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


# End to end

def test_case_file_matches_wrdata_format():
    # The case file was written by ngspice from linearity_case.cir
    current = IZERO + LSB * np.arange(CODES)
    current[96:] += 50e-9
    current[160:] -= 30e-9
    assert (CASES / "linearity.dat").read_text() == sweep_text(current)


def test_post_figures(tmp_path):
    # 2 nA at code 0, 200 nA steps, step 96 is 50 nA long and step 160 is 30 nA short
    csv = tmp_path / "linearity.csv"
    completed = run_post("--csv", str(csv), signoff_dir=CASES)
    assert completed.returncode == 0, completed.stderr
    figures = parse_figures(completed.stdout)

    span = 51020.0
    expected = {
        "dnl_abs_lsb": 250 * 255 / span - 1,
        "inl_abs_lsb": 12750 / span - 96 * 20 / span,
        "dnl_max_lsb": 250 * 255 / span - 1,
        "dnl_min_lsb": 170 * 255 / span - 1,
        "inl_max_lsb": 12750 / span - 96 * 20 / span,
        "inl_min_lsb": -95 * 20 / span,
        "dnl_worst_code": 96,
        "inl_worst_code": 96,
        "lsb_na": span / 255,
        "ifs_ua": 51.022,
        "izero_na": 2.0,
        "monotonic": 1,
    }
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name

    rows = csv.read_text().splitlines()
    assert rows[0] == "code,current,dnl,inl"
    assert len(rows) == CODES + 1
    code, current, dnl, inl = rows[97].split(",")
    assert int(code) == 96
    assert float(current) == pytest.approx(19.252e-6, rel=1e-9)
    assert float(dnl) == pytest.approx(250 * 255 / span - 1, abs=1e-6)
    assert float(inl) == pytest.approx(12750 / span - 96 * 20 / span, abs=1e-6)
