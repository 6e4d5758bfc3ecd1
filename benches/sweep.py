#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py  Model SNDR against amplitude and DC transfer error
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import COUNT, SKIP, dc_error_pct, weighted_mean  # noqa: E402
from measure.spectrum import POINTS, SETTLE, SIGNAL_BIN, SpectrumError, bitstream_sndr_db  # noqa: E402
from model.run import run_model  # noqa: E402

CONFIG       = "signoff/modulator.toml"
FULL_SCALE_V = 0.9
LEVELS_DBFS  = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)
DC_INPUTS_V  = tuple(round(0.05 * step, 2) for step in range(-18, 19))


def block_runs(corners, out, jobs):
    command = ["signoff", "sim", CONFIG, "model_sndr", "--corner", ",".join(corners),
               "--out", str(out), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"sweep: {' '.join(command)} failed")
    params = {}
    for corner in corners:
        path = out / "spec" / "model_sndr" / corner / "model_params.txt"
        if not path.is_file():
            sys.exit(f"sweep: no model parameters at {corner}: {path}")
        params[corner] = path
    return params


def amplitude_sweep(folder, params):
    rows = []
    for level in LEVELS_DBFS:
        amplitude = FULL_SCALE_V * 10 ** (level / 20)
        bits = run_model(folder, params, amplitude=amplitude, signal_bin=SIGNAL_BIN,
                         points=POINTS, settle=SETTLE, bits=POINTS, name="sweep")
        try:
            sndr = bitstream_sndr_db(bits)
        except SpectrumError as error:
            print(f"sweep: {level} dBFS gives no SNDR: {error}")
            sndr = math.nan
        rows.append((level, sndr))
    return rows


def dc_sweep(folder, params):
    rows = []
    for vin in DC_INPUTS_V:
        bits = run_model(folder, params, dc=vin, settle=0, bits=SKIP + COUNT, name="dc")
        rows.append((vin, dc_error_pct(weighted_mean(bits), vin)))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    params = block_runs(args.corners, out / "runs", args.jobs)

    table = out / "sweep.txt"
    lines = []
    for corner, path in params.items():
        folder = out / "model" / corner
        lines.append(f"# SNDR against amplitude, model at {corner} ({path})")
        lines.append(f"{'dBFS':>6} {'SNDR dB':>9}")
        for level, sndr in amplitude_sweep(folder, path):
            lines.append(f"{level:6d} {sndr:9.2f}")
        lines.append(f"# DC transfer error, model at {corner}, "
                     f"{SKIP} decisions skipped, {COUNT} weighted")
        lines.append(f"{'vin V':>6} {'error % FS':>10}")
        for vin, error in dc_sweep(folder, path):
            lines.append(f"{vin:6.2f} {error:10.4f}")
    text = "\n".join(lines) + "\n"
    table.write_text(text)
    print(text, end="")
    print(f"sweep: table in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
