#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# x2_headroom.py  x2 swing, ota2 common mode and device margins at one input
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from measure.bitstream import (SKIP, WaveformError, decisions, read_waveforms,  # noqa: E402
                               release_time, supply_points)

MARGIN_FILE = "ota2_margins.txt"

#   device     drain   source  vdsat vector
DEVICES = (
    ("tail",   "tail_d", "tail_s", "xrtail",   "pfet_01v8_lvt"),
    ("in1",    "in1_d",  "in_s",   "xrin1",    "pfet_01v8_lvt"),
    ("in2",    "in2_d",  "in_s",   "xrin2",    "pfet_01v8_lvt"),
    ("cs1",    "in1_d",  "0",      "xrcs1",    "nfet_01v8"),
    ("cs2",    "in2_d",  "0",      "xrcs2",    "nfet_01v8"),
    ("dio1",   "in1_d",  "0",      "xrdio1",   "nfet_01v8"),
    ("dio2",   "in2_d",  "0",      "xrdio2",   "nfet_01v8"),
    ("cross1", "in1_d",  "0",      "xrcross1", "nfet_01v8"),
    ("cross2", "in2_d",  "0",      "xrcross2", "nfet_01v8"),
)


def vdsat(device):
    _, _, _, replica, model = device
    return f"@m.{replica}.msky130_fd_pr__{model}[vdsat]"


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck(env, vin):
    saves = " ".join([vdsat(device) for device in DEVICES]
                     + [voltage(node) for node in ("tail_d", "tail_s", "in_s", "in1_d", "in2_d")])
    margins = [f"let margin_{name} = abs({voltage(drain)} - {voltage(source)}) - abs({vdsat(device)})"
               for device in DEVICES for name, drain, source, *_ in [device]]
    names = " ".join(f"margin_{device[0]}" for device in DEVICES)
    return blocks.deck_text("benches/modulator.sp", env, (
        ("cpin     d      0      20f",
         f'cpin     d      0      20f\n.include "{ROOT / "benches" / "ota2_replicas.inc"}"'),
        ("set num_threads=1", f"set num_threads=1\nsave {saves}"),
        ("wrdata modulator.txt v(supply) v(clk) v(d) reset cm1 cm2 power x1 x2",
         "wrdata modulator.txt v(supply) v(clk) v(d) reset cm1 cm2 power x1 x2\n"
         + "\n".join(margins) + f"\nwrdata {MARGIN_FILE} {names}"),
    ), params={"vin": vin})


def report(waves, margins):
    """Lines of the record over the decisions after the first SKIP."""
    time = waves["time"]
    supply = supply_points(time, waves["supply"])
    release = release_time(time, waves["reset"], supply.vdd)
    edges, _ = decisions(time, waves["clk"], waves["d"], supply.vdd, release)
    if edges.size <= SKIP:
        raise WaveformError(f"{edges.size} decisions after the release, more than {SKIP} needed")
    window = time >= edges[SKIP]
    x2 = waves["x2"][window]
    cm2 = waves["cm2"][window]
    lines = [f"window {1e6 * edges[SKIP]:.2f} to {1e6 * time[-1]:.2f} us",
             f"x2 from {x2.min():.4f} to {x2.max():.4f} V, mean {x2.mean():.4f} V",
             f"ota2 output common mode from {cm2.min():.4f} to {cm2.max():.4f} V"]
    steps = np.diff(time[window], append=time[-1])
    least = math.inf
    for device in DEVICES:
        values = margins[f"margin_{device[0]}"][window]
        share = float(np.sum(steps[values < 0]) / np.sum(steps))
        least = min(least, float(values.min()))
        lines.append(f"margin {device[0]:<7s} least {1e3 * values.min():8.1f} mV, "
                     f"out of saturation {100 * share:5.1f} % of the time")
    lines += [f"x2_peak_v = {np.abs(x2).max():.4f}",
              f"cm2_low_v = {cm2.min():.4f}",
              f"least_margin_mv = {1e3 * least:.1f}"]
    return lines


def main():
    try:
        env = blocks.environment()
        vin = float(os.environ.get("SIGNOFF_VIN", "nan"))
        if not math.isfinite(vin):
            raise blocks.BlockError("SIGNOFF_VIN is not a number")
        blocks.simulate(env, "modulator", deck(env, vin))
        waves = read_waveforms(env.folder / "modulator.txt",
                               ("time", "supply", "clk", "d", "reset", "cm2", "x2"))
        names = tuple(f"margin_{device[0]}" for device in DEVICES)
        margins = read_waveforms(env.folder / MARGIN_FILE, ("time",) + names)
        lines = report(waves, margins)
    except (blocks.BlockError, WaveformError, ValueError) as error:
        print(f"x2_headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
