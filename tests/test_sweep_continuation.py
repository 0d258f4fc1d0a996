"""Sweeps that continue from point to point under signoff's HSPICE compatibility"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import CONTINUATION, SPICEINIT, sweep_control  # noqa: E402

SCRIPT = ROOT / "benches" / "include" / "compatibility.cmd"
POINTS = 11


def run_sweep(folder, clear):
    """Sweep a diode through its resistor with noopiter, so each point solved from scratch says so."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to test the sweep continuation")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    control = f"unset ngbehavior\nsource {SCRIPT}\n" if clear else ""
    deck = (f"* diode sweep\nv1 in 0 0\nr1 in a 1k\nd1 a 0 dmod\n.model dmod d is=1e-14\n"
            f".options noopiter reltol=1e-7 vntol=1e-12\n.control\nset wr_singlescale\nset wr_vecnames\n{control}"
            f"dc v1 0 1 0.1\nwrdata sweep.dat v(a)\n.endc\n.end\n")
    (folder / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in output, output
    return output.count("Starting dynamic gmin stepping"), np.loadtxt(folder / "sweep.dat", skiprows=1)


def test_cleared_flags_continue_every_point(tmp_path):
    (tmp_path / "scratch").mkdir()
    (tmp_path / "continued").mkdir()
    scratch, reference = run_sweep(tmp_path / "scratch", clear=False)
    continued, result = run_sweep(tmp_path / "continued", clear=True)
    # Outside compatibility even the first point tries plain Newton before gmin stepping
    assert scratch == POINTS
    assert continued == 0
    assert result.shape == (POINTS, 2)
    assert result[:, 1] == pytest.approx(reference[:, 1], abs=1e-8)
    # Diode forward voltage at 1 V through 1 kOhm
    assert 0.5 < result[-1, 1] < 0.7


def test_script_is_a_command_file():
    assert SCRIPT.read_text().startswith("*ng_script\n")


def test_model_bench_clears_the_flags_before_its_sweeps():
    control = sweep_control(39, "sweep.dat")
    assert control.index(CONTINUATION) < control.index("dc vcode 39 255 1")
    cells = (ROOT / "benches" / "model" / "cells.ctl").read_text()
    assert cells.index(CONTINUATION) < cells.index("dc vsel")
    assert f"sourcepath = ( $sourcepath '{ROOT}' )" in SPICEINIT
