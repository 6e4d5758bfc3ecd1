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
                               decisions, read_waveforms, release_time,
                               supply_points, weighted_mean)

RUNS    = {"low": "summer_start_low.txt", "high": "summer_start_high.txt"}
COLUMNS = ("time", "supply", "clk", "d", "xmod.reset")


def run_bits(path):
    """Decisions of one run, counted from decision 0 after its reset release."""
    try:
        waves = read_waveforms(path, COLUMNS)
        time = waves["time"]
        supply = supply_points(time, waves["supply"])
        release = release_time(time, waves["xmod.reset"], supply.vdd)
        _, bits = decisions(time, waves["clk"], waves["d"], supply.vdd, release)
        mean = weighted_mean(bits)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None
    return release, bits, mean


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("summer_start_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    releases, runs, means = {}, {}, {}
    try:
        for name, file_name in RUNS.items():
            path = Path(folder) / file_name
            releases[name], runs[name], means[name] = run_bits(path)
        differing = bit_differences(runs["low"], runs["high"])
    except WaveformError as error:
        print(f"summer_start_post: {error}", file=sys.stderr)
        return 1

    print(f"internal reset released at {1e6 * releases['low']:.4f} us started low "
          f"and {1e6 * releases['high']:.4f} us started high")
    print(f"decisions {SKIP} to {SKIP + COUNT - 1} after decision 0 compared")
    print(f"sinc2 means {means['low']:.5f} started low and {means['high']:.5f} "
          f"started high")
    print(f"differing_bits = {differing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
