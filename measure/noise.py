# ---------------------------------------------------------------------------
# noise.py  In-band and white input noise from an ngspice .noise run
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CLOCK_HZ      = 2e6
BITS          = 65536
OSR           = 64
FIRST_BIN     = 4
BAND_LOW_HZ   = FIRST_BIN * CLOCK_HZ / BITS
BAND_HIGH_HZ  = CLOCK_HZ / (2 * OSR)
WHITE_LOW_HZ  = 200e3
WHITE_HIGH_HZ = 1e6
MIN_POINTS    = 3


class NoiseError(ValueError):
    """A noise spectrum that cannot be measured."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency (Hz) and input-referred density (V/sqrt(Hz)) from wrdata."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror or error}") from None
    frequency = []
    density = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise NoiseError(f"{path}: line {number} is not numeric: {line!r}") from None
        if len(values) != 2:
            raise NoiseError(f"{path}: line {number} has {len(values)} columns, not 2")
        frequency.append(values[0])
        density.append(values[1])
    return check_spectrum(np.array(frequency), np.array(density))


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseError("frequency and density differ in shape")
    if len(frequency) < MIN_POINTS:
        raise NoiseError(f"only {len(frequency)} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a point is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies do not rise")
    if np.any(frequency <= 0) or np.any(density < 0):
        raise NoiseError("a frequency or density is not positive")
    return frequency, density


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def band_rms(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Root of the density squared integrated from low to high. The power
    density is interpolated linearly in log-log between points."""
    frequency, density = check_spectrum(frequency, density)
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    power = density ** 2
    if np.any(power <= 0):
        raise NoiseError("a density of zero cannot be taken in log-log")
    logf = np.log(frequency)
    logp = np.log(power)
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.exp(np.interp(np.log(points), logf, logp))

    # exact integral of a power law between neighbours
    total = 0.0
    for index in range(len(points) - 1):
        f0, f1 = points[index], points[index + 1]
        p0, p1 = values[index], values[index + 1]
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def white_density(frequency, density, low=WHITE_LOW_HZ, high=WHITE_HIGH_HZ):
    """Mean power density (V^2/Hz) over the white part of the spectrum."""
    frequency, density = check_spectrum(frequency, density)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than 2 points from {low:g} to {high:g} Hz")
    return float(np.mean(density[inside] ** 2))
