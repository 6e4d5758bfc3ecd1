# ---------------------------------------------------------------------------
# run.py  Compile and run the modulator model in Icarus
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

MODEL_DIR     = Path(__file__).resolve().parent
SOURCES       = (MODEL_DIR / "modulator_model.sv", MODEL_DIR / "model_tb.sv")
PERIOD_S      = 500e-9
RESET_CYCLES  = 20
POINTS        = 2 ** 16
SETTLE        = 1024
TRIM_MID      = 16

# Capacitors of the ideal loop: a1 = 1/4, a2 = 1/4, g = 0.0032,
# b1 = 8, b2 = 16 (1 - a2 g)
IDEAL = {
    "cs1":  2.0e-12,
    "ci1":  8.0e-12,
    "cg":   25.6e-15,
    "cs2":  0.125e-12,
    "ci2":  0.5e-12,
    "cu":   25.0e-15,
    "c1":   200.0e-15,
    "c2":   16.0 * (1.0 - 0.25 * 0.0032) * 25.0e-15,
    "noise": 0,
}


class ModelError(RuntimeError):
    """The model could not be compiled or run, or wrote too few bits."""


_compiled = {}
_lock = threading.Lock()


# ---------------------------------------------------------------------------
# Params file
# ---------------------------------------------------------------------------

def write_params(path, values, curve=(), curve2=()):
    """Write "name value" lines, and "curve INPUT OUTPUT" lines of ota1 and
    "curve2 INPUT OUTPUT" lines of ota2, to path."""
    lines = []
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"params value of {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ModelError(f"params value of {name} is not finite: {value!r}")
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.12g}")
    for key, points in (("curve", curve), ("curve2", curve2)):
        for input_v, output_v in points:
            lines.append(f"{key} {float(input_v):.12g} {float(output_v):.12g}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------

def compile_model(folder):
    """Compile model and testbench into folder, once per process and folder."""
    folder = Path(folder).resolve()
    with _lock:
        if folder in _compiled:
            return _compiled[folder]
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("Icarus Verilog (iverilog, vvp) is not on the PATH")
        folder.mkdir(parents=True, exist_ok=True)
        image = folder / "model_tb.vvp"
        run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not image.exists():
            raise ModelError(f"iverilog failed:\n{run.stdout}{run.stderr}")
        _compiled[folder] = image
        return image


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def read_bits(path, count):
    """Bits written by the testbench as +1/-1, exactly count of them."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no bits were written")
    tokens = path.read_text().split()
    bad = [token for token in tokens if token not in ("0", "1")]
    if bad:
        raise ModelError(f"{path}: {len(bad)} decisions are not 0 or 1 (first {bad[0]!r})")
    if len(tokens) < count:
        raise ModelError(f"{path}: {len(tokens)} bits written, {count} were asked for")
    bits = np.array(tokens[:count], dtype=int)
    return 2 * bits - 1


def run_model(folder, params=None, *, dc=0.0, amplitude=0.0, signal_bin=33,
              points=POINTS, reset_cycles=RESET_CYCLES, settle=SETTLE, bits=POINTS,
              trim=TRIM_MID, name=None, extra=()):
    """Bits from decision settle onwards, counted from decision 0.

    params is a params file path, or None for the ideal loop. The input is
    dc plus a sine of amplitude volts at bin signal_bin of points decisions.
    """
    if not 0 <= trim <= 31:
        raise ModelError(f"trim code {trim} is outside 0 to 31")
    if reset_cycles < 1 or settle < 0 or bits < 1 or points < 1:
        raise ModelError("reset_cycles, bits and points must be positive, settle not negative")

    folder = Path(folder).resolve()
    image = compile_model(folder)
    if name is None:
        handle, out = tempfile.mkstemp(prefix="bits_", suffix=".txt", dir=folder)
        os.close(handle)
        out = Path(out)
        out.unlink()
    else:
        out = folder / f"{name}.txt"
        out.unlink(missing_ok=True)
    log = out.with_suffix(".log")

    command = ["vvp", "-n", str(image),
               f"+dc={dc:.15g}", f"+amplitude={amplitude:.15g}",
               f"+bin={signal_bin}", f"+points={points}",
               f"+reset_cycles={reset_cycles}", f"+settle={settle}",
               f"+bits={bits}", f"+trim={trim}", f"+out={out}", *extra]
    if params is not None:
        params = Path(params).resolve()
        command.append(f"+model_params={params}")

    run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    text = run.stdout + run.stderr
    if run.returncode != 0 or "bits written" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"model run failed (status {run.returncode}), log {log}:\n{tail}")
    return read_bits(out, bits)
