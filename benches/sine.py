#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sine.py  Modulator and model with a sine, through the sinc3 decimator
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from measure.bitstream import (WaveformError, decisions, read_waveforms,  # noqa: E402
                               release_time, supply_points)
from measure.tone import ToneError, fit_tone  # noqa: E402
from model.run import ModelError, run_model  # noqa: E402

# -6 dBFS of the 0.9 V differential full scale, at a bin of 2048 decisions
AMPLITUDE_V   = 0.45
POINTS        = 2048
DEFAULT_BIN   = 7
CLOCK_HZ      = 2e6
FIRST_S       = 11.5e-6
RATIO         = 64
FULL_KERNEL   = 3 * RATIO
DECISIONS     = POINTS + FULL_KERNEL
WORD_SCALE    = RATIO ** 3
TRIM_CODE     = 16
WAVEFORM_FILE = "modulator.txt"
SOURCES       = (ROOT / "benches" / "sinc3_bits_tb.sv", ROOT / "rtl" / "sinc3_decimator.sv")

# the modulator deck's DC input, sweep length and trim code, replaced
INPUT_LINES = (
    ("binp     inpsrc 0      v = inp_level*v(ramp)",
     "binp     inpsrc 0      v = (inp_level + sine_amplitude/2*sin(2*pi*sine_frequency*time))*v(ramp)"),
    ("binn     innsrc 0      v = inn_level*v(ramp)",
     "binn     innsrc 0      v = (inn_level - sine_amplitude/2*sin(2*pi*sine_frequency*time))*v(ramp)"),
)
SWEEP_LINE = "tran 1n 83.1u 0 20n"


def fail(message):
    print(f"sine: {message}", file=sys.stderr)
    return 1


# ---------------------------------------------------------------------------
# Decimation by the product's sinc3
# ---------------------------------------------------------------------------

def decimate(folder, bits, name):
    """Words of full kernels, as densities from 0 to 1, from bits of +1/-1
    counted from decision 0."""
    folder = Path(folder).resolve()
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all(np.isin(bits, (-1, 1))):
        raise blocks.BlockError(f"{name}: bits must be +1 or -1")
    bit_file = folder / f"{name}_bits.txt"
    word_file = folder / f"{name}_words.txt"
    bit_file.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    word_file.unlink(missing_ok=True)
    image = folder / "sinc3_bits_tb.vvp"
    if not image.exists():
        built = subprocess.run(["iverilog", "-g2012", "-s", "sinc3_bits_tb", "-o", str(image),
                                *map(str, SOURCES)], capture_output=True, text=True)
        if built.returncode != 0:
            raise blocks.BlockError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+bits={bit_file}", f"+out={word_file}"],
                         capture_output=True, text=True, cwd=folder)
    if run.returncode != 0 or "bits decimated" not in run.stdout:
        raise blocks.BlockError(f"{name}: the decimator run failed:\n{run.stdout}{run.stderr}")
    return read_words(word_file, bits.size)


def read_words(path, count):
    """Densities of the words that cover a full kernel, and their number."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        parts = line.split()
        if len(parts) != 3 or parts[0] != "word" or not parts[1].isdigit() or not parts[2].isdigit():
            raise blocks.BlockError(f"{path} line {number}: {line!r} is not 'word SAMPLES VALUE'")
        samples, value = int(parts[1]), int(parts[2])
        if samples >= FULL_KERNEL:
            words.append(value / WORD_SCALE)
    expected = (count - FULL_KERNEL) // RATIO + 1
    if len(words) != expected:
        raise blocks.BlockError(f"{path}: {len(words)} full words from {count} bits, "
                                f"{expected} expected")
    return np.array(words)


def tone_lines(name, words, signal_bin):
    """The tone of the words in full-scale units, one line of figures."""
    record = 2 * words[:POINTS // RATIO] - 1
    tone = fit_tone(record, signal_bin)
    return tone, [f"{name}_amplitude_fs = {tone.amplitude:.6f}",
                  f"{name}_hd2_dbc = {tone.harmonics_dbc[2]:.2f}",
                  f"{name}_hd3_dbc = {tone.harmonics_dbc[3]:.2f}",
                  f"{name}_residual_db = {tone.residual_db:.2f}"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def signal_bin_of(text):
    """A whole bin inside the band, from SIGNOFF_BIN ('7' or '7.0')."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value.is_integer() or not 0 < value < POINTS // (2 * RATIO):
        raise blocks.BlockError(f"SIGNOFF_BIN {text!r} is not a whole bin inside the band")
    return int(value)


def transistor_bits(env, frequency):
    stop_us = 1e6 * (FIRST_S + DECISIONS / CLOCK_HZ) + 0.1
    text = blocks.deck_text("benches/modulator.sp", env,
                            INPUT_LINES + ((SWEEP_LINE, f"tran 1n {stop_us:.1f}u 0 20n"),),
                            params={"vin": 0.0, "sine_amplitude": AMPLITUDE_V,
                                    "sine_frequency": frequency})
    blocks.simulate(env, "modulator", text)
    waves = read_waveforms(env.folder / WAVEFORM_FILE)
    supply = supply_points(waves["time"], waves["supply"])
    release = release_time(waves["time"], waves["reset"], supply.vdd)
    _, bits = decisions(waves["time"], waves["clk"], waves["d"], supply.vdd, release)
    if bits.size < DECISIONS:
        raise blocks.BlockError(f"{bits.size} decisions after the release, {DECISIONS} needed")
    return bits[:DECISIONS]


def model_bits(env, signal_bin):
    ota1 = blocks.ota1_short(env)
    curve2 = blocks.ota2_curve(env)
    settling = blocks.int1_short(env)
    values, differences = blocks.model_parameters(env, ota1, settling)
    params = blocks.write_parameters(env.folder / "model_params.txt", values, ota1.curve,
                                     f"{env.corner}, -6 dBFS at bin {signal_bin} of {POINTS}",
                                     differences, curve2)
    return run_model(env.folder / "model", params, amplitude=AMPLITUDE_V,
                     signal_bin=signal_bin, points=POINTS, settle=0, bits=DECISIONS,
                     trim=TRIM_CODE, name="bits")


def main():
    try:
        env = blocks.environment()
        text = os.environ.get("SIGNOFF_BIN", str(DEFAULT_BIN))
        signal_bin = signal_bin_of(text)
        frequency = signal_bin * CLOCK_HZ / POINTS
        lines = [f"tone {frequency:.2f} Hz, bin {signal_bin} of {POINTS} decisions, "
                 f"{POINTS // RATIO} full sinc3 words"]
        for name, bits in (("transistors", transistor_bits(env, frequency)),
                           ("model", model_bits(env, signal_bin))):
            _, figures = tone_lines(name, decimate(env.folder, bits, name), signal_bin)
            lines += figures
    except (blocks.BlockError, WaveformError, ModelError, ToneError) as error:
        return fail(str(error))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
