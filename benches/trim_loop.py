#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_loop.py  Offset of the running modulator against the trim code
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/modulator.toml"
OUT    = ROOT / "build" / "trim_loop"
CODES  = range(32)
FULL_SCALE_V = 0.9

MEAN = re.compile(r"^mean\s+(\S+)\s+ideal\s+(\S+)", re.M)
CODE = re.compile(r"^\.param\s+code\s*=\s*(\d+)", re.M)
TRIP = re.compile(r"^code\s+(\d+)\s+trip_mv\s+(\S+)", re.M)


def simulate(bench, *options):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt",
               "--out", str(OUT / bench), *options]
    jobs = os.environ.get("JOBS")
    if jobs:
        command += ["-j", jobs]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"trim_loop: {' '.join(command)} failed")


def loop_offsets():
    offsets = {}
    for folder in sorted((OUT / "modulator" / "spec" / "modulator").iterdir()):
        deck = (folder / "modulator.sp").read_text()
        code = CODE.search(deck)
        mean = MEAN.search((folder / "command.log").read_text())
        if not code or not mean:
            sys.exit(f"trim_loop: no code or mean in {folder}")
        offsets[int(code.group(1))] = 1e3 * FULL_SCALE_V * float(mean.group(1))
    return offsets


def dc_trips():
    logs = list((OUT / "ota1_dc" / "spec" / "ota1_dc").glob("*/run.log"))
    if len(logs) != 1:
        sys.exit(f"trim_loop: expected one ota1_dc run, found {len(logs)}")
    return {int(code): float(trip) for code, trip in TRIP.findall(logs[0].read_text())}


def main():
    # runs
    simulate("modulator", "--at", "vin=0", "--at", "code=" + ",".join(map(str, CODES)))
    simulate("ota1_dc", "--samples", "0")

    # table
    loop = loop_offsets()
    trips = dc_trips()
    missing = [code for code in CODES if code not in loop or code not in trips]
    if missing:
        sys.exit(f"trim_loop: no figure for codes {missing}")
    print(f"{'code':>4}  {'DC trip (mV)':>12}  {'loop offset (mV)':>16}")
    for code in CODES:
        print(f"{code:4d}  {trips[code]:12.3f}  {loop[code]:16.3f}")

    # loop offset against the DC trip
    x = np.array([trips[code] for code in CODES])
    y = np.array([loop[code] for code in CODES])
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    print(f"loop offset = {slope:.3f} x DC trip {intercept:+.3f} mV, "
          f"largest residual {np.max(np.abs(residual)):.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
