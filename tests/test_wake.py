"""Wake post script: step and time constant of the 1 uA node"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.wake import SPIKE_WINDOW, WakeError, first_wake, node_step, offset_at, read_waveform, rise_time  # noqa: E402

POST = ROOT / "benches" / "wake_post.py"
VDDD = 1.8
RELEASE = 2e-6
FINAL = 0.62


def waveform(step=3.5e-3, tau=1.2e-6, spike=0.0, end=16e-6, points=16000):
    """en_a rising at RELEASE and a node that jumps by step there and decays with tau, with an optional
    spike of 5 ns at the edge."""
    time = np.linspace(0, end, points)
    enable = np.where(time < RELEASE, 0.0, VDDD)
    since = time - RELEASE
    node = FINAL + np.where(since > 0, step * np.exp(-since / tau) + spike * np.exp(-since / 5e-9), -1.6e-3)
    return time, node, enable


def write_table(path, time, node, enable):
    with open(path, "w") as stream:
        stream.write("time v(iref) v(en_a)\n")
        for row in zip(time, node, enable):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_rise_time_interpolates_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    enable = np.array([0.0, 0.0, 1.8, 1.8])
    assert rise_time(time, enable) == pytest.approx(1.5)


def test_rise_time_rejects_a_signal_that_never_rises_or_starts_high():
    time = np.linspace(0, 1, 10)
    with pytest.raises(WakeError):
        rise_time(time, np.zeros(10))
    with pytest.raises(WakeError):
        rise_time(time, np.full(10, 1.8))


def test_known_step_and_time_constant():
    time, node, enable = waveform()
    result = node_step(time, node, rise_time(time, enable))
    # The step is read SPIKE_WINDOW after the edge
    assert result.step == pytest.approx(3.5e-3 * np.exp(-SPIKE_WINDOW / 1.2e-6), rel=0.01)
    assert result.tau == pytest.approx(1.2e-6, rel=0.02)
    assert result.final == pytest.approx(FINAL, abs=1e-6)


def test_edge_spike_is_left_out():
    time, node, enable = waveform(step=2e-3, tau=1.0e-6, spike=-12e-3)
    result = node_step(time, node, rise_time(time, enable))
    assert result.step == pytest.approx(2e-3 * np.exp(-SPIKE_WINDOW / 1.0e-6), rel=0.01)
    assert result.tau == pytest.approx(1.0e-6, rel=0.02)


def test_negative_step_keeps_its_sign():
    time, node, enable = waveform(step=-2e-3, tau=0.6e-6)
    result = node_step(time, node, rise_time(time, enable))
    assert result.step == pytest.approx(-2e-3 * np.exp(-SPIKE_WINDOW / 0.6e-6), rel=0.01)
    assert result.tau == pytest.approx(0.6e-6, rel=0.02)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3), (5e-3, -3e-3), (-3e-3, 5e-3)])
def test_larger_excursion_wins_in_either_order(first, second):
    time = np.linspace(0, 16e-6, 8000)
    enable = np.where(time < RELEASE, 0.0, VDDD)
    node = FINAL + first * np.exp(-((time - 2.5e-6) / 0.1e-6) ** 2) + second * np.exp(-((time - 4e-6) / 0.1e-6) ** 2)
    result = node_step(time, node, rise_time(time, enable))
    larger = first if abs(first) > abs(second) else second
    assert result.step == pytest.approx(larger, rel=0.01)


def test_excursion_before_the_release_is_ignored():
    time, node, enable = waveform(step=1e-3)
    node = node + np.where(time < RELEASE, 0.05, 0.0)
    result = node_step(time, node, rise_time(time, enable))
    assert result.step == pytest.approx(1e-3 * np.exp(-SPIKE_WINDOW / 1.2e-6), rel=0.01)


def test_first_wake_ends_at_the_next_power_down():
    time = np.linspace(0, 10.0, 11)
    enable = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 1.8])
    assert first_wake(time, enable, 1.5) == 5
    assert first_wake(time, np.where(time < 1.5, 0.0, 1.8), 1.5) == 11


def test_first_wake_ignores_an_overshoot_on_the_edge():
    # The edge passes half its final level between samples, then overshoots to 2.6 V
    time = np.linspace(0, 10.0, 11)
    enable = np.array([0, 0.5, 1.0, 2.6, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8])
    release = rise_time(time, enable)
    assert 1.0 < release < 2.0
    assert first_wake(time, enable, release) == 6


def test_first_wake_needs_a_high_signal():
    time = np.linspace(0, 10.0, 11)
    with pytest.raises(WakeError):
        first_wake(time, np.array([0, 0, 1.8, 0, 0, 0, 0, 0, 0, 0, 1.8]), 11.0)


def test_second_wake_stays_out_of_the_first_wakes_figures(tmp_path):
    time, node, enable = waveform()
    # A second power-down from 12 us and a wake at 13 us, with a larger step on the node
    down = (time >= 12e-6) & (time < 13e-6)
    enable = np.where(down, 0.0, enable)
    node = node + np.where(time >= 13e-6, -8e-3 * np.exp(-(time - 13e-6) / 0.3e-6), 0.0)
    end_time = np.concatenate([time, time[-1] + time[1:]])
    end_node = np.concatenate([node, np.full(len(time) - 1, FINAL)])
    end_enable = np.concatenate([enable, np.full(len(time) - 1, VDDD)])
    path = write_table(tmp_path / "wake.dat", end_time, end_node, end_enable)
    result = subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iref_step_mv"]) == pytest.approx(3.5 * np.exp(-SPIKE_WINDOW / 1.2e-6), rel=0.01)
    assert float(figures["iref_tau_us"]) == pytest.approx(1.2, rel=0.02)


def test_offset_at_a_later_moment():
    time, node, enable = waveform()
    assert offset_at(time, node, FINAL, RELEASE + 1.2e-6) == pytest.approx(3.5e-3 / np.e, rel=0.01)
    with pytest.raises(WakeError):
        offset_at(time, node, FINAL, 20e-6)


def test_flat_node_fails():
    time, _, enable = waveform()
    with pytest.raises(WakeError):
        node_step(time, np.full_like(time, FINAL), rise_time(time, enable))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WakeError):
        read_waveform(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(iref) v(en_a)\n0 0.6 0\n1e-9 nan 0\nabc def\n")
    with pytest.raises(WakeError):
        read_waveform(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(iref)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(WakeError):
        read_waveform(short)


def test_post_script_prints_the_figures(tmp_path):
    path = write_table(tmp_path / "wake.dat", *waveform())
    result = subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iref_step_mv"]) == pytest.approx(3.5 * np.exp(-SPIKE_WINDOW / 1.2e-6), rel=0.01)
    assert float(figures["iref_tau_us"]) == pytest.approx(1.2, rel=0.02)
    assert float(figures["iref_1us_mv"]) == pytest.approx(3.5 * np.exp(-1 / 1.2), rel=0.01)
    assert float(figures["iref_3us_mv"]) == pytest.approx(3.5 * np.exp(-3 / 1.2), rel=0.01)


def test_post_script_fails_without_its_input(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "missing" in result.stderr
