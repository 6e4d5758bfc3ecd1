#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cm_loop_post.py  Common-mode phase margin of an OTA loop bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import LoopError, phase_margin, read_transfers, return_ratio  # noqa: E402

AC_FILE = "cm_loop.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cm_loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / AC_FILE
    try:
        frequency, transfers = read_transfers(path)
        loop = return_ratio(**transfers)
        margin, unity, gain_db = phase_margin(frequency, loop)
    except LoopError as error:
        print(f"cm_loop_post: {path}: {error}", file=sys.stderr)
        return 1

    print(f"cm loop gain at {frequency[0]:.4g} Hz in dB {gain_db:.2f}, unity at {unity:.4g} Hz")
    print(f"pm_cm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
