#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota1_dc_post.py  Gain, fold, hysteresis and margins of ota1_dc
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.transfer import (SAMPLE_STEP_V, TransferError, coarse_steps,  # noqa: E402
                              largest_gap, least_gain, margins, read_run,
                              sweep_difference)

SAMPLE_FILE = "ota1_dc.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota1_dc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / SAMPLE_FILE
    try:
        run = read_run(path)
        gain_db, gain_code, fold = least_gain(run.codes)
        gap, gap_code = largest_gap(run.codes)
        difference, where = sweep_difference(run.up, run.down)
        coarse = coarse_steps(run.up, run.down)
        tail, pair = margins(run.peaks)
    except TransferError as error:
        print(f"ota1_dc_post: {path}: {error}", file=sys.stderr)
        return 1
    # A curve that folds or nearly folds cannot be sampled finely, and fails
    # on its slope or its difference. Anywhere else a coarse step means
    # that the sweep did not do what it must.
    if coarse:
        low, high, step = max(coarse, key=lambda found: found[2])
        words = (f"the sweep moved the output by {step * 1000:.1f} mV from {low} to {high} V, "
                 f"more than {SAMPLE_STEP_V * 1000:.0f} mV")
        if not fold and difference <= SAMPLE_STEP_V:
            print(f"ota1_dc_post: {words}", file=sys.stderr)
            return 1
        print(words)

    if fold:
        print(f"{fold}, so gain_db is set to 0")
    else:
        print(f"least gain at code {gain_code}")
    print(f"largest gap at code {gap_code}")
    print(f"sweep at code {run.sweep_code}: {len(run.up)} inputs each way, largest difference "
          f"at {where * 1000:.3f} mV")
    print(f"gain_db = {gain_db:.4f}")
    print(f"hysteresis_mv = {gap * 1000:.6f}")
    print(f"sweep_difference_mv = {difference * 1000:.4f}")
    print(f"tail_margin_mv = {tail * 1000:.1f}")
    print(f"pair_margin_mv = {pair * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
