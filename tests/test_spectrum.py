# ---------------------------------------------------------------------------
# test_spectrum.py  Tests of the SNDR measurement
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import (  # noqa: E402
    POINTS,
    SpectrumError,
    bitstream_sndr_db,
    blackman_harris,
    sndr_db,
)

# ---------------------------------------------------------------------------
# Signals with known answers
# ---------------------------------------------------------------------------

AMPLITUDE   = 0.5                # -6 dBFS
OFFSET      = 0.3e-3 / 0.9       # 0.3 mV of DC at 0.9 V full scale
SIGMA       = 1e-3
NOISE_BINS  = (512 - 4 + 1) - 9  # bins 4 to 512 less the nine signal bins
DRAWS       = 48


def sine(amplitude=AMPLITUDE, signal_bin=33):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(POINTS) / POINTS + 0.3)


def noise(seed):
    return np.random.default_rng(seed).normal(0.0, SIGMA, POINTS)


def analytic_db(amplitude=AMPLITUDE):
    # white noise of variance SIGMA^2 puts 2/N of it in each one-sided bin
    return 10 * np.log10((amplitude ** 2 / 2) / (SIGMA ** 2 * 2 * NOISE_BINS / POINTS))


def mean_sndr(amplitude=AMPLITUDE, offset=OFFSET):
    # One draw's 500 noise bins scatter by about 0.27 dB through the window,
    # so the mean over a fixed set of draws is compared.
    return np.mean([sndr_db(sine(amplitude) + offset + noise(seed)) for seed in range(DRAWS)])


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def test_window_is_periodic_blackman_harris():
    window = blackman_harris(8)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7])


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_sine_with_dc_and_noise_matches_analytic():
    assert mean_sndr() == pytest.approx(analytic_db(), abs=0.1)


def test_dc_is_left_out():
    # counting bins 0 to 3 would lose about 9 dB to the 0.3 mV here
    for seed in range(4):
        with_dc = sndr_db(sine() + OFFSET + noise(seed))
        without = sndr_db(sine() + noise(seed))
        assert with_dc == pytest.approx(without, abs=0.01)


def test_half_amplitude_is_six_db_lower():
    full = mean_sndr()
    half = mean_sndr(amplitude=AMPLITUDE / 2)
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.1)
    assert half == pytest.approx(analytic_db(AMPLITUDE / 2), abs=0.1)


def test_noiseless_sine_is_far_above():
    assert sndr_db(sine() + OFFSET + 1e-9 * noise(0)) > 140


def test_bitstream_of_known_pattern():
    # a sign of a sine plus dither is a valid +1/-1 stream with its tone at 33
    bits = np.where(sine() + 0.5 * noise(1) / SIGMA >= 0, 1, -1)
    assert np.isfinite(bitstream_sndr_db(bits))


# ---------------------------------------------------------------------------
# Wrong bins and inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("signal_bin", [38, 41, 100])
def test_wrong_signal_bin_raises(signal_bin):
    with pytest.raises(SpectrumError, match="largest in-band bin"):
        sndr_db(sine() + noise(0), signal_bin=signal_bin)


@pytest.mark.parametrize("signal_bin", [31, 35, 37])
def test_near_signal_bin_fails_clearly(signal_bin):
    assert sndr_db(sine() + noise(0), signal_bin=signal_bin) < 40


@pytest.mark.parametrize("signal_bin", [3, 7, 509, 600])
def test_signal_bin_outside_band_raises(signal_bin):
    with pytest.raises(SpectrumError, match="inside bins"):
        sndr_db(sine() + noise(0), signal_bin=signal_bin)


def test_dc_only_fails():
    try:
        figure = sndr_db(OFFSET + noise(2))
    except SpectrumError:
        return
    assert figure < 0


@pytest.mark.parametrize("samples, message", [
    (np.array([]), "no samples"),
    (np.zeros(POINTS - 1), "exactly"),
    (np.zeros(2 * POINTS), "exactly"),
    (np.zeros((2, POINTS // 2)), "dimensions"),
    (np.where(np.arange(POINTS) == 5, np.nan, 0.0), "NaN"),
    (np.where(np.arange(POINTS) == 5, np.inf, 0.0), "NaN"),
    (["a"] * POINTS, "not numbers"),
])
def test_garbled_samples_raise(samples, message):
    with pytest.raises(SpectrumError, match=message):
        sndr_db(samples)


@pytest.mark.parametrize("bits", [
    np.zeros(POINTS),
    np.where(np.arange(POINTS) % 2 == 0, 1.0, 0.5),
    np.where(np.arange(POINTS) == 9, 2, np.where(np.arange(POINTS) % 2 == 0, 1, -1)),
])
def test_bitstream_not_plus_minus_one_raises(bits):
    with pytest.raises(SpectrumError, match="other than"):
        bitstream_sndr_db(bits)


def test_bitstream_wrong_length_raises():
    with pytest.raises(SpectrumError, match="exactly"):
        bitstream_sndr_db(np.ones(1000))
