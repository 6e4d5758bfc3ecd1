# ---------------------------------------------------------------------------
# spectrum.py  SNDR of a bitstream or a sampled signal
# ---------------------------------------------------------------------------

import numpy as np

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

POINTS           = 2 ** 16
SETTLE           = 1024
OSR              = 64
SIGNAL_BIN       = 33
SIGNAL_SPAN      = 4
FIRST_NOISE_BIN  = 4

# 4-term Blackman-Harris, periodic form for coherent bins
BLACKMAN_HARRIS  = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(ValueError):
    """A signal whose spectrum cannot be measured."""


# ---------------------------------------------------------------------------
# Window and bins
# ---------------------------------------------------------------------------

def blackman_harris(points):
    phase = 2.0 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def band_edge(points, osr=OSR):
    return points // (2 * osr)


def power_bins(samples):
    spectrum = np.fft.rfft(samples * blackman_harris(samples.size))
    return np.abs(spectrum) ** 2


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

def _checked(samples, points):
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("samples are not numbers") from None
    if samples.ndim != 1:
        raise SpectrumError(f"samples have {samples.ndim} dimensions, one is expected")
    if samples.size == 0:
        raise SpectrumError("no samples")
    if samples.size != points:
        raise SpectrumError(f"{samples.size} samples, exactly {points} are expected")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("samples hold NaN or infinity")
    return samples


def sndr_db(samples, signal_bin=SIGNAL_BIN, points=POINTS, osr=OSR):
    """SNDR in dB of a coherent sine sampled at the modulator rate."""
    samples = _checked(samples, points)
    edge = band_edge(points, osr)
    low, high = signal_bin - SIGNAL_SPAN, signal_bin + SIGNAL_SPAN
    if low < FIRST_NOISE_BIN or high > edge:
        raise SpectrumError(f"signal bin {signal_bin} needs bins {low} to {high} "
                            f"inside bins {FIRST_NOISE_BIN} to {edge}")

    power = power_bins(samples)
    band = np.arange(FIRST_NOISE_BIN, edge + 1)
    in_signal = (band >= low) & (band <= high)
    signal = float(np.sum(power[band[in_signal]]))
    noise = float(np.sum(power[band[~in_signal]]))
    if not noise > 0.0:
        raise SpectrumError("no noise power in the band")

    # A tone outside the signal bins above the signal's own peak means the
    # signal is elsewhere, so no figure is given.
    peak = int(np.argmax(power[band]))
    if not in_signal[peak]:
        raise SpectrumError(f"largest in-band bin is {band[peak]}, "
                            f"not within {SIGNAL_SPAN} of signal bin {signal_bin}")
    return 10.0 * np.log10(signal / noise)


def bitstream_sndr_db(bits, signal_bin=SIGNAL_BIN, points=POINTS, osr=OSR):
    """SNDR in dB of a +1/-1 bitstream already past its settling cycles."""
    bits = _checked(bits, points)
    if not np.all(np.abs(bits) == 1.0):
        raise SpectrumError("a bitstream holds values other than +1 and -1")
    return sndr_db(bits, signal_bin, points, osr)
