#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# modulator_post.py  Figures of the modulator transistor bench
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import SETTLE_TOLERANCE, WaveformError, measure_run  # noqa: E402

WAVEFORM_FILE = "modulator.txt"


def fail(message):
    print(f"modulator_post: {message}", file=sys.stderr)
    return 1


def main():
    # environment
    folder = os.environ.get("SIGNOFF_DIR")
    vin_text = os.environ.get("SIGNOFF_VIN")
    if not folder:
        return fail("SIGNOFF_DIR is not set")
    if vin_text is None or not vin_text.strip():
        return fail("SIGNOFF_VIN is not set")
    try:
        vin = float(vin_text)
    except ValueError:
        vin = math.nan
    if not math.isfinite(vin):
        return fail(f"SIGNOFF_VIN is not a number: {vin_text!r}")

    # measurement
    try:
        figures = measure_run(Path(folder) / WAVEFORM_FILE, vin)
    except WaveformError as error:
        return fail(str(error))

    # unsettled common modes
    for name, result in figures.settling.items():
        if not result.settled:
            print(f"modulator_post: {name} common mode did not settle within "
                  f"{1e3 * SETTLE_TOLERANCE:g} mV, start-up reported as the run "
                  f"length from t90", file=sys.stderr)

    # report
    start, stop = figures.window_s
    print(f"internal reset released at {1e6 * figures.release_s:.4f} us")
    print(f"mean {figures.mean:.4f} ideal {figures.ideal:.4f} "
          f"over {figures.decisions} decisions")
    print(f"power window {1e6 * start:.3f} us to {1e6 * stop:.3f} us")
    for name, result in figures.settling.items():
        if result.settled:
            print(f"{name} settles {1e6 * result.seconds:.3f} us after t90, "
                  f"final {result.reference:.4f} V")
        else:
            print(f"{name} not settled by the run end, "
                  f"{1e6 * result.seconds:.3f} us after t90")
    print(f"error_pct = {figures.error_pct:.6g}")
    print(f"power_mw = {figures.power_mw:.6g}")
    print(f"startup_us = {figures.startup_us:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
