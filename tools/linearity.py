"""DAC static linearity, endpoint fit"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SWEEP_SCALE = "v-sweep"
SWEEP_VECTOR = "i(vsense)"
MINIMUM_CODES = 3


class LinearityError(ValueError):
    """A transfer curve or sweep file that linearity cannot be measured on."""


@dataclass
class Linearity:
    """Static linearity of one transfer curve, in LSB of the endpoint fit."""

    current: np.ndarray
    lsb: float
    dnl: np.ndarray
    inl: np.ndarray
    dnl_worst_code: int
    dnl_worst: float
    inl_worst_code: int
    inl_worst: float
    monotonic: bool


def endpoint_lsb(current):
    """Return the endpoint-fit LSB, lsb = (I[N-1] - I[0]) / (N - 1).

    The LSB is signed, so a falling curve has a negative LSB.
    """
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < MINIMUM_CODES:
        raise LinearityError(
            f"a transfer curve needs at least {MINIMUM_CODES} codes, got shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise LinearityError("the transfer curve contains NaN or infinite values")

    count = current.size
    lsb = (current[count - 1] - current[0]) / (count - 1)
    if lsb == 0.0:
        raise LinearityError("the transfer curve has equal endpoints, so the LSB is zero")
    return lsb


def differential_nonlinearity(current, lsb):
    """Return DNL[k] = (I[k] - I[k-1]) / lsb - 1 for k = 1..N-1.

    DNL[0] is set to 0 because code 0 has no step below it, so the array is
    indexed by code and its running sum is the INL.
    """
    current = np.asarray(current, dtype=float)
    dnl = np.zeros_like(current)
    dnl[1:] = np.diff(current) / lsb - 1.0
    return dnl


def integral_nonlinearity(dnl):
    """Return INL[k] = DNL[1] + ... + DNL[k], with INL[0] = 0."""
    return np.cumsum(dnl)


def worst(values, first_code=0):
    """Return (code, signed value) of the largest |value| from first_code on.

    A tie goes to the lower code.
    """
    values = np.asarray(values, dtype=float)
    code = first_code + int(np.argmax(np.abs(values[first_code:])))
    return code, float(values[code])


def is_monotonic(dnl):
    """Return True if no step goes against the endpoint direction (every DNL >= -1)."""
    return bool(np.all(dnl[1:] >= -1.0))


def analyse(current):
    """Measure DNL, INL, their worst codes and monotonicity of a transfer curve.

    current[k] is the output at code k. Every figure is in units of the signed
    endpoint LSB, so a falling curve gives the same DNL and INL as its mirror
    image -current.
    """
    current = np.asarray(current, dtype=float)
    lsb = endpoint_lsb(current)
    dnl = differential_nonlinearity(current, lsb)
    inl = integral_nonlinearity(dnl)

    # Skip DNL[0], which is not a step
    dnl_worst_code, dnl_worst = worst(dnl, first_code=1)
    inl_worst_code, inl_worst = worst(inl)

    return Linearity(
        current=current,
        lsb=float(lsb),
        dnl=dnl,
        inl=inl,
        dnl_worst_code=dnl_worst_code,
        dnl_worst=dnl_worst,
        inl_worst_code=inl_worst_code,
        inl_worst=inl_worst,
        monotonic=is_monotonic(dnl),
    )


def _parse_row(path, number, line):
    fields = line.split()
    if len(fields) != 2:
        raise LinearityError(
            f"{path}: line {number}: expected 2 columns (code, current), "
            f"found {len(fields)}: {line.strip()!r}")
    try:
        code, current = float(fields[0]), float(fields[1])
    except ValueError:
        raise LinearityError(
            f"{path}: line {number}: non-numeric field: {line.strip()!r}") from None
    if not (math.isfinite(code) and math.isfinite(current)):
        raise LinearityError(f"{path}: line {number}: NaN or infinite value: {line.strip()!r}")
    return code, current


def read_sweep(path, points=None, vector=SWEEP_VECTOR):
    """Read the code sweep that ngspice writes with wrdata and return the currents.

    The file is the output of `wrdata FILE i(vsense)` after a .dc sweep of the
    code source from 0 in steps of 1, with wr_singlescale and wr_vecnames set:
    a header line naming the sweep scale (v-sweep) and the vector, then one line
    per code with the code and the current. A LinearityError naming the file is
    raised on any departure from that format, on a count other than points (if
    given), on codes that are not 0, 1, 2, ... in order, and on equal endpoints.
    """
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: sweep file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LinearityError(f"{path}: cannot read the sweep file ({error})") from None
    if not lines:
        raise LinearityError(f"{path}: sweep file is empty")

    # Check the header of vector names
    header = lines[0].split()
    if header != [SWEEP_SCALE, vector]:
        raise LinearityError(
            f"{path}: line 1: expected the header '{SWEEP_SCALE} {vector}' "
            f"(set wr_singlescale and wr_vecnames), found {lines[0].strip()!r}")

    # Parse one row per code
    rows = [_parse_row(path, number, line) for number, line in enumerate(lines[1:], start=2)]
    if points is not None and len(rows) != points:
        raise LinearityError(f"{path}: {len(rows)} points, expected {points}")
    if len(rows) < MINIMUM_CODES:
        raise LinearityError(f"{path}: {len(rows)} points, at least {MINIMUM_CODES} needed")

    codes = np.array([row[0] for row in rows])
    current = np.array([row[1] for row in rows])

    # Check the codes run 0, 1, 2, ... in order
    misplaced = np.flatnonzero(np.abs(codes - np.arange(codes.size)) > 1e-6)
    if misplaced.size:
        index = int(misplaced[0])
        raise LinearityError(
            f"{path}: line {index + 2}: code {codes[index]:g} where {index} was expected "
            f"(codes must be 0, 1, 2, ... in order)")

    if current[0] == current[-1]:
        raise LinearityError(
            f"{path}: flat curve, the endpoints are equal ({current[0]:g}), so the LSB is zero")
    return current
