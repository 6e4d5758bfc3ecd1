# ---------------------------------------------------------------------------
# test_tone.py  Tone fit and the sinc3 path of the sine record
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.tone import ToneError, fit_tone, folded_bin  # noqa: E402
import sine  # noqa: E402
from model.run import run_model  # noqa: E402

WORDS = 32


def record(amplitude=0.4, cycles=7, harmonics=(), dc=0.1, points=WORDS, noise=0.0, seed=3):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    values = dc + amplitude * np.sin(phase + 0.3)
    for order, dbc in harmonics:
        values += amplitude * 10 ** (dbc / 20) * np.cos(order * phase + 1.1)
    return values + noise * np.random.default_rng(seed).standard_normal(points)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_tone_with_known_harmonics():
    tone = fit_tone(record(harmonics=((2, -80.0), (3, -70.0))), 7)
    assert tone.amplitude == pytest.approx(0.4, rel=1e-9)
    assert tone.dc == pytest.approx(0.1, abs=1e-12)
    assert tone.harmonics_dbc[2] == pytest.approx(-80.0, abs=1e-6)
    assert tone.harmonics_dbc[3] == pytest.approx(-70.0, abs=1e-6)
    assert tone.residual_db < -200


def test_harmonics_keep_their_order():
    tone = fit_tone(record(harmonics=((2, -70.0), (3, -80.0))), 7)
    assert tone.harmonics_dbc[2] == pytest.approx(-70.0, abs=1e-6)
    assert tone.harmonics_dbc[3] == pytest.approx(-80.0, abs=1e-6)


def test_half_the_amplitude():
    assert fit_tone(record(amplitude=0.2), 7).amplitude == pytest.approx(0.2, rel=1e-9)


def test_residual_of_white_noise():
    # 1e-3 rms against 0.4 / sqrt(2) is -49.0 dB; the fit takes 11 of 2048
    # degrees of freedom
    tone = fit_tone(record(points=2048, cycles=71, noise=1e-3), 71)
    assert tone.residual_db == pytest.approx(20 * math.log10(1e-3 / (0.4 / math.sqrt(2))), abs=0.3)


def test_residual_counts_the_sixth_harmonic():
    tone = fit_tone(record(harmonics=((6, -60.0),), points=64, cycles=5), 5)
    assert tone.residual_db == pytest.approx(-60.0, abs=0.01)


def test_folded_bins():
    assert [folded_bin(order * 7, 32) for order in range(1, 6)] == [7, 14, 11, 4, 3]


@pytest.mark.parametrize("values, cycles, message", [
    (record(cycles=8), 8, "fold onto DC, Nyquist or each other"),
    (record(), 0, "whole number"),
    (record(), 7.5, "whole number"),
    (record(), 16, "whole number"),
    (record()[:20], 7, "too few"),
    (np.where(np.arange(WORDS) == 5, np.nan, record()), 7, "finite"),
    (np.full(WORDS, 0.3), 7, "no tone"),
])
def test_bad_records_fail(values, cycles, message):
    with pytest.raises(ToneError, match=message):
        fit_tone(values, cycles)


# ---------------------------------------------------------------------------
# Words of the product's sinc3
# ---------------------------------------------------------------------------

def test_quarter_density_reads_a_quarter(tmp_path):
    bits = np.where(np.arange(sine.DECISIONS) % 4 == 0, 1, -1)
    words = sine.decimate(tmp_path, bits, "quarter")
    assert len(words) == WORDS + 1
    assert np.all(words == 0.25)


def test_ideal_model_tone_through_the_decimator(tmp_path):
    # the sinc3 passes 0.5 of full scale at 6.84 kHz as 0.5 sinc3(0.219)
    bits = run_model(tmp_path, None, amplitude=sine.AMPLITUDE_V, signal_bin=7,
                     points=sine.POINTS, settle=0, bits=sine.DECISIONS, name="ideal")
    tone, lines = sine.tone_lines("ideal", sine.decimate(tmp_path, bits, "ideal"), 7)
    gain = (math.sin(math.pi * 7 / 32) / (64 * math.sin(math.pi * 7 / 2048))) ** 3
    assert tone.amplitude == pytest.approx(0.5 * gain, rel=2e-3)
    assert tone.residual_db < -65
    assert lines[0].startswith("ideal_amplitude_fs = 0.39")


def test_bits_other_than_signs_fail(tmp_path):
    with pytest.raises(sine.blocks.BlockError, match="must be"):
        sine.decimate(tmp_path, np.zeros(sine.DECISIONS), "zeros")


@pytest.mark.parametrize("text, message", [
    ("word 64 100\nword 128 x\n", "is not 'word SAMPLES VALUE'"),
    ("word 192 100\n", "1 full words from 2240 bits, 33 expected"),
])
def test_garbled_or_short_words_fail(tmp_path, text, message):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(sine.blocks.BlockError, match=message):
        sine.read_words(path, sine.DECISIONS)


def test_partial_words_are_dropped(tmp_path):
    path = tmp_path / "words.txt"
    lines = [f"word {64 * k} {1000 * k}" for k in range(1, 36)]
    path.write_text("\n".join(lines) + "\n")
    words = sine.read_words(path, sine.DECISIONS)
    assert words[0] == pytest.approx(3000 / 64 ** 3)
    assert len(words) == 33


@pytest.mark.parametrize("text, value", [("7", 7), ("7.0", 7), ("5.0", 5)])
def test_signal_bin_from_the_setting(text, value):
    assert sine.signal_bin_of(text) == value


@pytest.mark.parametrize("text", ["7.5", "0", "16", "-3", "seven", "nan", "inf"])
def test_bad_signal_bin_fails(text):
    with pytest.raises(sine.blocks.BlockError, match="whole bin"):
        sine.signal_bin_of(text)
