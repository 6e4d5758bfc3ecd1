# ---------------------------------------------------------------------------
# test_noise.py  In-band and white noise from a .noise spectrum
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.noise import (BAND_HIGH_HZ, BAND_LOW_HZ, NoiseError, band_rms,  # noqa: E402
                           read_spectrum, white_density)

WHITE  = 1.5e-16
CORNER = 2e3


def spectrum(white=WHITE, corner=CORNER, points=10):
    frequency = np.logspace(1, 6, 5 * points + 1)
    return frequency, np.sqrt(white * (1 + corner / frequency))


def analytic(white=WHITE, corner=CORNER, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    return math.sqrt(white * ((high - low) + corner * math.log(high / low)))


def test_band_edges():
    assert BAND_LOW_HZ == pytest.approx(4 * 2e6 / 65536)
    assert BAND_HIGH_HZ == pytest.approx(15625)


def test_white_and_flicker_band():
    frequency, density = spectrum()
    assert band_rms(frequency, density) == pytest.approx(analytic(), rel=0.02)


def test_pure_white_is_exact():
    frequency, density = spectrum(corner=0)
    assert band_rms(frequency, density) == pytest.approx(analytic(corner=0), rel=1e-9)
    assert white_density(frequency, density) == pytest.approx(WHITE, rel=1e-9)


def test_factor_of_two_in_density():
    frequency, density = spectrum()
    assert band_rms(frequency, 2 * density) == pytest.approx(2 * band_rms(frequency, density))
    assert white_density(frequency, 2 * density) == pytest.approx(4 * white_density(frequency, density))


def test_flicker_raises_band_not_white():
    frequency, density = spectrum(corner=0)
    _, flicker = spectrum(corner=2e4)
    assert band_rms(frequency, flicker) > 1.5 * band_rms(frequency, density)
    assert white_density(frequency, flicker) < 1.1 * white_density(frequency, density)


def test_band_outside_spectrum_fails():
    frequency, density = spectrum()
    with pytest.raises(NoiseError):
        band_rms(frequency[frequency > 200], density[frequency > 200])
    with pytest.raises(NoiseError):
        white_density(frequency[frequency < 1e5], density[frequency < 1e5])


def test_read_wrdata(tmp_path):
    frequency, density = spectrum()
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {f:.6e}  {d:.6e}\n" for f, d in zip(frequency, density)))
    read_f, read_d = read_spectrum(path)
    assert band_rms(read_f, read_d) == pytest.approx(analytic(), rel=0.02)


@pytest.mark.parametrize("text", [
    "",
    " 1e2 1e-8\n 1e3\n 1e4 1e-8\n",
    " 1e2 1e-8\n 1e3 nan\n 1e4 1e-8\n",
    " 1e2 1e-8\n 1e3 abc\n 1e4 1e-8\n",
    " 1e3 1e-8\n 1e2 1e-8\n 1e4 1e-8\n",
    " 1e2 1e-8\n 1e3 -1e-8\n 1e4 1e-8\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_spectrum(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_spectrum(tmp_path / "none.txt")
