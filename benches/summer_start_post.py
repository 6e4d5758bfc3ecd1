#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# summer_start_post.py  Bitstreams of two summer start states compared
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import (COUNT, SKIP, WaveformError, bit_differences,  # noqa: E402
                               decisions, read_waveforms, supply_points,
                               weighted_mean)

WAVEFORM_FILE = "summer_start.txt"
COLUMNS = ("time", "supply", "clksrc", "dlow", "dhigh")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("summer_start_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / WAVEFORM_FILE
    try:
        waves = read_waveforms(path, COLUMNS)
        time = waves["time"]
        supply = supply_points(time, waves["supply"])
        runs = {}
        for name in ("dlow", "dhigh"):
            _, runs[name] = decisions(time, waves["clksrc"], waves[name],
                                      supply.vdd, supply.ramp_end)
        differing = bit_differences(runs["dlow"], runs["dhigh"])
        means = {name: weighted_mean(bits) for name, bits in runs.items()}
    except WaveformError as error:
        print(f"summer_start_post: {path}: {error}", file=sys.stderr)
        return 1

    print(f"decisions {SKIP} to {SKIP + COUNT - 1} after the ramp compared")
    print(f"sinc2 means {means['dlow']:.5f} started low and {means['dhigh']:.5f} "
          f"started high")
    print(f"differing_bits = {differing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
