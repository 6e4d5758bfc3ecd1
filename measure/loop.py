# ---------------------------------------------------------------------------
# loop.py  Common-mode loop gain from closed-loop injections
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

COLUMNS   = ("zoo", "zco", "zoc", "zcc")
MIN_ROWS  = 10
DC_PHASE  = 90.0


class LoopError(ValueError):
    """An AC file or loop gain that cannot be measured."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_transfers(path):
    """Frequency and the four complex transfer impedances of an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise LoopError("no AC file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"unreadable AC file: {error}") from None
    if table.shape[1] != 3 * len(COLUMNS):
        raise LoopError(f"{table.shape[1]} columns, expected {3 * len(COLUMNS)}")
    if table.shape[0] < MIN_ROWS:
        raise LoopError(f"{table.shape[0]} frequencies")
    if not np.all(np.isfinite(table)):
        raise LoopError("a value is not finite")
    frequency = table[:, 0]
    if any(not np.array_equal(table[:, 3 * index], frequency) for index in range(len(COLUMNS))):
        raise LoopError("the columns hold different frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies do not rise from above zero")
    return frequency, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
                       for index, name in enumerate(COLUMNS)}


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def return_ratio(zoo, zco, zoc, zcc):
    """Return ratio of the one transconductance that couples node c to node o.

    The z are closed-loop transfer impedances (the first letter is where the
    voltage is read, the second where the current goes in). With that
    transconductance as the only non-reciprocal path between the two nodes,
    T = zco (zoc - zco) / (zco^2 - zoo zcc).
    """
    zoo, zco, zoc, zcc = (np.asarray(value, dtype=complex) for value in (zoo, zco, zoc, zcc))
    denominator = zco * zco - zoo * zcc
    if np.any(denominator == 0):
        raise LoopError("the transfer impedances are degenerate")
    return zco * (zoc - zco) / denominator


def phase_margin(frequency, loop):
    """(phase margin in degrees, unity-gain frequency, gain at the lowest frequency in dB)."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    if abs(phase[0]) > DC_PHASE:
        raise LoopError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise LoopError("the loop gain stays above one")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    crossing = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + crossing, unity, 20 * math.log10(magnitude[0])
