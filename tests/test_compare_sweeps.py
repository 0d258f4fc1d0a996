"""Code-by-code comparison of two linearity sweeps"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.compare_sweeps import compare  # noqa: E402
from tools.linearity import LinearityError  # noqa: E402

SCRIPT = ROOT / "tools" / "compare_sweeps.py"
CODES = 256
LSB = 200e-9


def ideal():
    return 2e-9 + LSB * np.arange(CODES)


def write_sweep(path, current):
    lines = [" %-15s %-15s" % ("v-sweep", "i(vsense)")]
    lines += ["% .8e % .8e " % (code, value) for code, value in enumerate(current)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60)


def test_one_raised_code_shows_in_current_dnl_and_inl():
    other = ideal()
    other[100] += 0.01 * LSB
    difference = compare(ideal(), other)
    assert difference.current == pytest.approx(2e-9, rel=1e-6)
    assert difference.current_code == 100
    # The step into code 100 grows and the step out of it shrinks by the same amount
    assert difference.dnl == pytest.approx(0.01, rel=1e-6)
    assert difference.dnl_code == 100
    assert difference.inl == pytest.approx(0.01, rel=1e-6)
    assert difference.inl_code == 100


def test_lowered_code_gives_negative_differences():
    other = ideal()
    other[40] -= 0.02 * LSB
    difference = compare(ideal(), other)
    assert difference.current == pytest.approx(-4e-9, rel=1e-6)
    assert difference.inl == pytest.approx(-0.02, rel=1e-6)


def test_sweeps_of_other_lengths_fail():
    with pytest.raises(LinearityError):
        compare(ideal(), ideal()[:-1])


def test_script_passes_within_the_limit_and_fails_over_it(tmp_path):
    reference = write_sweep(tmp_path / "reference.dat", ideal())
    near, far = ideal(), ideal()
    near[7] += 0.001 * LSB
    far[7] += 0.003 * LSB
    result = run(reference, write_sweep(tmp_path / "near.dat", near), "--limit", 0.002)
    assert result.returncode == 0, result.stderr
    assert "inl_diff_lsb = 0.001" in result.stdout
    assert run(reference, write_sweep(tmp_path / "far.dat", far), "--limit", 0.002).returncode == 1


def test_script_fails_on_a_missing_or_garbled_sweep(tmp_path):
    reference = write_sweep(tmp_path / "reference.dat", ideal())
    assert run(reference, tmp_path / "missing.dat").returncode == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(reference.read_text().replace("1.00000000e+02", "x", 1))
    result = run(reference, garbled, "--limit", 0.002)
    assert result.returncode == 1
    assert "error" in result.stderr
