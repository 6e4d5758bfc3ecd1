#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# summer_start_post.py  Bitstreams of two summer start states compared
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import (WaveformError, bit_differences, decisions,  # noqa: E402
                               read_waveforms, release_time, supply_points,
                               weighted_mean)

WAVEFORM_FILE = "summer_start.txt"
FIRST         = 0
COUNT         = 32
MACROS = {
    "low":  {"clk": "xlow.clk",  "d": "dlow",  "reset": "xlow.xmod.reset"},
    "high": {"clk": "xhigh.clk", "d": "dhigh", "reset": "xhigh.xmod.reset"},
}
COLUMNS = ("time", "supply") + tuple(name for macro in MACROS.values()
                                     for name in macro.values())


def macro_bits(waves, supply, columns):
    """Decisions of one macro, counted from decision 0 after its reset release."""
    time = waves["time"]
    release = release_time(time, waves[columns["reset"]], supply.vdd)
    _, bits = decisions(time, waves[columns["clk"]], waves[columns["d"]],
                        supply.vdd, release)
    return release, bits, weighted_mean(bits, FIRST, COUNT)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("summer_start_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    path = Path(folder) / WAVEFORM_FILE
    releases, runs, means = {}, {}, {}
    try:
        waves = read_waveforms(path, COLUMNS)
        supply = supply_points(waves["time"], waves["supply"])
        for name, columns in MACROS.items():
            try:
                releases[name], runs[name], means[name] = macro_bits(waves, supply, columns)
            except WaveformError as error:
                raise WaveformError(f"macro started {name}: {error}") from None
        differing = bit_differences(runs["low"], runs["high"], FIRST, COUNT)
    except WaveformError as error:
        print(f"summer_start_post: {path}: {error}", file=sys.stderr)
        return 1

    print(f"internal reset released at {1e6 * releases['low']:.4f} us started low "
          f"and {1e6 * releases['high']:.4f} us started high")
    print(f"decisions {FIRST} to {FIRST + COUNT - 1} compared")
    print(f"sinc2 means {means['low']:.5f} started low and {means['high']:.5f} "
          f"started high")
    print(f"differing_bits = {differing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
