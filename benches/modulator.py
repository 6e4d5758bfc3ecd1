#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# modulator.py  Modulator on transistors against the model
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from measure.bitstream import (COUNT, D_WINDOW_S, SETTLE_TOLERANCE, SKIP,  # noqa: E402
                               WaveformError, cycle_means, d_edge_timing, dc_error_pct,
                               measure_run, read_waveforms, startup_edges, supply_points,
                               weighted_mean)
from model.run import ModelError, run_model  # noqa: E402

WAVEFORM_FILE = "modulator.txt"
DEFAULT_CODE  = 16


def fail(message):
    print(f"modulator: {message}", file=sys.stderr)
    return 1


def setting(name, default=None):
    text = os.environ.get(name)
    if text is None or not text.strip():
        if default is None:
            raise blocks.BlockError(f"{name} is not set")
        return default
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise blocks.BlockError(f"{name} is not a number: {text!r}")
    return value


def warnings(figures):
    return [f"{name} common mode did not settle within {1e3 * SETTLE_TOLERANCE:g} mV, "
            f"start-up reported as the run length from t90"
            for name, result in figures.settling.items() if not result.settled]


def cycle_common_modes(waves):
    """Each OTA's output common mode averaged over every clock cycle after
    the supply reaches 90 %."""
    supply = supply_points(waves["time"], waves["supply"])
    edges = startup_edges(waves["time"], waves["clk"], supply.vdd, supply.t90)
    return {name: cycle_means(waves["time"], waves[name], edges) for name in ("cm1", "cm2")}


def edge_report(waves):
    """D edges from the supply's 90 % point against the falling CLK edges."""
    supply = supply_points(waves["time"], waves["supply"])
    timing = d_edge_timing(waves["time"], waves["clk"], waves["d"], supply.vdd, supply.t90)
    return [f"d edges {timing.edges} from t90, latest {1e9 * timing.latest_s:.2f} ns "
            f"after a falling clk edge, window {1e9 * D_WINDOW_S:g} ns",
            f"late_d_edges = {timing.late}"]


def report(figures, vin, model_mean):
    """Lines of the report, the figures last."""
    start, stop = figures.window_s
    lines = [f"internal reset released at {1e6 * figures.release_s:.4f} us",
             f"mean {figures.mean:.4f} ideal {figures.ideal:.4f} "
             f"over {figures.decisions} decisions",
             f"model mean {model_mean:.4f}, error {dc_error_pct(model_mean, vin):.4f} % FS",
             f"power window {1e6 * start:.3f} us to {1e6 * stop:.3f} us"]
    for name, result in figures.settling.items():
        state = "settles" if result.settled else "not settled by the run end,"
        lines.append(f"{name} {state} {1e6 * result.seconds:.3f} us after t90")
    lines += [f"error_pct = {figures.error_pct:.6g}",
              f"power_mw = {figures.power_mw:.6g}",
              f"startup_us = {figures.startup_us:.6g}",
              f"model_difference_pct = {100 * abs(model_mean - figures.mean):.6g}"]
    return lines


def main():
    try:
        env = blocks.environment()
        vin = setting("SIGNOFF_VIN")
        code = setting("SIGNOFF_CODE", DEFAULT_CODE)
        if code != int(code) or not 0 <= code <= 31:
            raise blocks.BlockError(f"trim code {code} is not 0 to 31")
        code = int(code)

        # transistors
        text = blocks.deck_text("benches/modulator.sp", env,
                                ((".param code = 16", f".param code = {code}"),),
                                params={"vin": vin})
        blocks.simulate(env, "modulator", text)
        figures = measure_run(env.folder / WAVEFORM_FILE, vin)
        waves = read_waveforms(env.folder / WAVEFORM_FILE)
        common_modes = cycle_common_modes(waves)
        edges = edge_report(waves)

        # block runs at the same corner
        ota1 = blocks.ota1_short(env)
        curve2 = blocks.ota2_curve(env)
        settling = blocks.int1_short(env)
        values, differences = blocks.model_parameters(env, ota1, settling)
        params = blocks.write_parameters(env.folder / "model_params.txt", values, ota1.curve,
                                         f"{env.corner}, vin {vin:g} V, code {code}",
                                         differences, curve2)

        # model from the same reset
        bits = run_model(env.folder / "model", params, dc=vin, trim=code,
                         settle=0, bits=SKIP + COUNT, name="bits")
        model_mean = weighted_mean(bits)
    except (blocks.BlockError, WaveformError, ModelError) as error:
        return fail(str(error))

    for line in warnings(figures):
        print(f"modulator: {line}", file=sys.stderr)
    print(f"ota1 offset at code {code} "
          f"{1e3 * (ota1.offset_mid + ota1.trim_slope * (code - 15.5)):.4f} mV, "
          f"ota2 gain {blocks.curve_gain_db(curve2):.2f} dB within ±0.3 V")
    print(blocks.settling_line(settling))
    for line in differences:
        print(f"capacitor {line}")
    for name, means in common_modes.items():
        print(f"{name} per cycle from t90 (mV): " + " ".join(f"{1e3 * value:.1f}" for value in means))
    print("\n".join(edges))
    print("\n".join(report(figures, vin, model_mean)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
