"""Step and time constant of a node after the wake"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

FINAL_WINDOW = 0.5e-6
MINIMUM_POINTS = 10

# The enable's edge couples spikes of about 10 mV and 20 ns onto the 1 uA node, which say nothing of its
# charge balance, so the step is taken after them.
SPIKE_WINDOW = 100e-9


class WakeError(ValueError):
    """A waveform that the wake figures cannot be measured on."""


@dataclass
class NodeStep:
    """Excursion of a node from its final value after the release."""

    release: float
    final: float
    step: float
    peak_time: float
    tau: float


def read_waveform(path, columns=3):
    """Read a wrdata table with a single time scale: time and one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WakeError(f"{path}: unreadable table ({error})") from None
    if table.shape[1] != columns or table.shape[0] < MINIMUM_POINTS:
        raise WakeError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise WakeError(f"{path}: time is not rising or a value is not finite")
    return table


def rise_time(time, signal):
    """Time at which a signal first rises through half its final level."""
    half = signal[-1] / 2
    if half <= 0:
        raise WakeError("the signal does not end high")
    above = np.nonzero(signal > half)[0]
    if above.size == 0:
        raise WakeError("the signal never rises")
    index = above[0]
    if index == 0:
        raise WakeError("the signal starts high")
    # Interpolate the crossing
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return t0 + (half - v0) * (t1 - t0) / (v1 - v0)


def first_wake(time, signal, release):
    """Number of samples up to the first fall of a signal after the release, so that later power-downs and
    wakes stay out of the first wake's figures; all of them when the signal never falls.

    The level is the one that rise_time uses, and the search starts once the signal is above it, so an
    overshoot or a slow edge can't pass for a fall.
    """
    half = signal[-1] / 2
    above = np.nonzero((time >= release) & (signal > half))[0]
    if above.size == 0:
        raise WakeError("the signal is not high after the release")
    falls = np.nonzero(signal[above[0]:] < half)[0]
    return int(above[0] + falls[0]) if falls.size else len(time)


def node_step(time, value, release, skip=SPIKE_WINDOW):
    """The largest excursion of a node from its final value, signed, from skip after the release on, and its
    time constant.

    The final value is the mean over the last FINAL_WINDOW. The time constant runs from the peak to the last time
    that the node is off by more than 1/e of the peak.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time[-1] - release < 2 * FINAL_WINDOW + skip:
        raise WakeError("the waveform ends too soon after the release")
    final = value[time >= time[-1] - FINAL_WINDOW].mean()
    after = time >= release + skip
    offset = np.where(after, value - final, 0.0)
    peak_index = int(np.argmax(np.abs(offset)))
    step = offset[peak_index]
    if step == 0.0:
        raise WakeError("the node does not move after the release")
    outside = np.nonzero((np.abs(offset) > abs(step) / np.e) & (time >= time[peak_index]))[0]
    return NodeStep(release=release, final=final, step=step, peak_time=time[peak_index],
                    tau=time[outside[-1]] - time[peak_index])


def offset_at(time, value, final, moment):
    """A node's offset from its final value at one moment, interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise WakeError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, time, value)) - final
