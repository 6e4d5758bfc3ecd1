# ---------------------------------------------------------------------------
# tone.py  Amplitude, harmonics and residual of a coherent tone
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

HARMONICS = 5


class ToneError(ValueError):
    """A record whose tone cannot be fitted."""


@dataclass
class Tone:
    dc: float
    amplitude: float
    harmonics_dbc: dict
    residual_db: float


def folded_bin(cycles, points):
    """Bin of a tone of cycles over points samples after aliasing, 0 to points/2."""
    remainder = cycles % points
    return min(remainder, points - remainder)


def fit_tone(values, cycles, harmonics=HARMONICS):
    """Least-squares fit of DC, the tone of cycles periods over the record
    and its harmonics 2 to harmonics. The residual is the power left after
    all of them, in dB against the fundamental's power."""
    values = np.asarray(values, dtype=float)
    points = values.size
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ToneError("the record is not one row of finite values")
    if points < 2 * (2 * harmonics + 1):
        raise ToneError(f"{points} samples are too few for {harmonics} harmonics")
    if cycles != int(cycles) or not 0 < cycles < points / 2:
        raise ToneError(f"{cycles} cycles is not a whole number between 0 and {points // 2}")
    bins = [folded_bin(order * int(cycles), points) for order in range(1, harmonics + 1)]
    if 0 in bins or points / 2 in bins or len(set(bins)) != len(bins):
        raise ToneError(f"harmonics of {cycles} cycles fold onto DC, Nyquist or each other "
                        f"in {points} samples (bins {bins})")

    phase = 2 * np.pi * int(cycles) * np.arange(points) / points
    columns = [np.ones(points)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    amplitudes = [math.hypot(coefficients[2 * order - 1], coefficients[2 * order])
                  for order in range(1, harmonics + 1)]
    fundamental = amplitudes[0]
    if not fundamental > 1e-9 * float(np.max(np.abs(values))):
        raise ToneError("the record holds no tone")
    residual = values - matrix @ coefficients
    residual_power = float(np.mean(residual ** 2))
    signal_power = fundamental ** 2 / 2
    residual_db = 10 * math.log10(residual_power / signal_power) if residual_power > 0 else -math.inf
    return Tone(dc=float(coefficients[0]), amplitude=fundamental,
                harmonics_dbc={order: 20 * math.log10(amplitudes[order - 1] / fundamental)
                               if amplitudes[order - 1] > 0 else -math.inf
                               for order in range(2, harmonics + 1)},
                residual_db=residual_db)
