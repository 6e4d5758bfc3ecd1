#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sndr.py  Model SNDR from this corner's block runs
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from measure.spectrum import (POINTS, SETTLE, SIGNAL_BIN, SpectrumError,  # noqa: E402
                              bitstream_sndr_db)
from model.run import ModelError, run_model  # noqa: E402

# -6 dBFS of the 0.9 V differential full scale
AMPLITUDE_V   = 0.45
TRIM_CODE     = 16


def main():
    try:
        env = blocks.environment()
        ota1 = blocks.ota1_short(env)
        curve2 = blocks.ota2_curve(env)
        unity = blocks.ota1_unity(env)
        settling = blocks.int1_short(env)
        values, differences = blocks.model_parameters(env, ota1, settling, unity)
        params = blocks.write_parameters(env.folder / "model_params.txt", values, ota1.curve,
                                         f"{env.corner}, -6 dBFS at bin {SIGNAL_BIN}",
                                         differences, curve2)
        bits = run_model(env.folder / "model", params, amplitude=AMPLITUDE_V,
                         signal_bin=SIGNAL_BIN, points=POINTS, settle=SETTLE, bits=POINTS,
                         trim=TRIM_CODE, name="bits")
        result = bitstream_sndr_db(bits)
    except (blocks.BlockError, ModelError, SpectrumError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    print(f"ota1 offset at code {TRIM_CODE} "
          f"{1e3 * (ota1.offset_mid + ota1.trim_slope * (TRIM_CODE - 15.5)):.4f} mV, "
          f"in-band noise {1e6 * ota1.noise_inband:.2f} uV, "
          f"white {1e9 * math.sqrt(ota1.noise_white):.2f} nV/rtHz")
    print(f"ota2 gain {blocks.curve_gain_db(curve2):.2f} dB within ±0.3 V, "
          f"ota1 loop unity {unity / 1e6:.3f} MHz")
    print(blocks.settling_line(settling))
    for line in differences:
        print(f"capacitor {line}")
    print("noise in the model is an estimate from .noise and from the netlist's capacitors")
    print(f"sndr_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
