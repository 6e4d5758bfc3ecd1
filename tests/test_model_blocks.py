# ---------------------------------------------------------------------------
# test_model_blocks.py  Readings of the short ota1_dc run
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import (BlockError, Environment, curve_gain_db, deck_text,  # noqa: E402
                          read_ota1, read_ota2, read_step, simulate)

# lines printed by ota1_dc in short mode at tt (command bench model_sndr)
LOG = (ROOT / "tests" / "cases" / "ota1_short.log").read_text()


def noise_file(tmp_path, white=1.5e-16):
    path = tmp_path / "ota1_noise.txt"
    frequency = np.logspace(1, 6, 51)
    path.write_text("".join(f" {f:.6e} {np.sqrt(white):.6e}\n" for f in frequency))
    return path


def test_offsets_and_trim_slope(tmp_path):
    ota1 = read_ota1(LOG, noise_file(tmp_path))
    # offset is minus the trip point
    assert ota1.offset_mid == pytest.approx(-(-0.219727 + 0.216211) / 2e3)
    assert ota1.trim_slope == pytest.approx(-(0.216211 + 0.219727) / 1e3)
    assert ota1.offset_mid + ota1.trim_slope * (16 - 15.5) == pytest.approx(-0.216211e-3)
    assert ota1.offset_mid + ota1.trim_slope * (15 - 15.5) == pytest.approx(0.219727e-3)


def test_curve_through_origin_in_order(tmp_path):
    ota1 = read_ota1(LOG, noise_file(tmp_path))
    assert ota1.curve[0] == pytest.approx((-1.04736e-3, -0.4))
    assert ota1.curve[2] == (0.0, 0.0)
    assert ota1.curve[-1] == pytest.approx((1.08643e-3, 0.4))
    assert ota1.input_capacitance == pytest.approx(4.44024e-12)
    assert ota1.noise_white == pytest.approx(1.5e-16)


def test_swapped_curve_points_fail(tmp_path):
    log = LOG.replace("input_mv 1.08643", "input_mv 0.3")
    with pytest.raises(BlockError, match="not monotonic"):
        read_ota1(log, noise_file(tmp_path))


@pytest.mark.parametrize("line", [
    "code 16 trip_mv 0.216211 gap_uv 0 slopes 441.946 439.674 443.991\n",
    "curve x1_v 0.4 input_mv 1.08643\n",
    "input_capacitance 4.44024E-12\n",
])
def test_missing_reading_fails(tmp_path, line):
    with pytest.raises(BlockError):
        read_ota1(LOG.replace(line, ""), noise_file(tmp_path))


def test_garbled_reading_fails(tmp_path):
    with pytest.raises(BlockError):
        read_ota1(LOG.replace("trip_mv 0.216211", "trip_mv 0.21x"), noise_file(tmp_path))
    with pytest.raises(BlockError):
        read_ota1(LOG.replace("trip_mv 0.216211", "trip_mv nan"), noise_file(tmp_path))


def test_missing_noise_fails(tmp_path):
    with pytest.raises(BlockError, match="ota1 noise"):
        read_ota1(LOG, tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# int1_step fit
# ---------------------------------------------------------------------------

START = 6.26377e-6
STOP  = START + 238e-9


def step_wave(tau=15e-9, slew=1e7, final=0.3, kick=-0.1, points=0.2e-9):
    """x1 after the transfer starts: a kick away from the step at 3 ns,
    slewing from 5 ns, then one exponential to the final value."""
    time = np.arange(START - 20e-9, STOP + 20e-9, points)
    since = time - START
    wave = kick * np.clip((since - 3e-9) / 1e-9, 0, 1)
    direction = np.sign(final - kick)
    linear = min(slew * tau, abs(final - kick))
    slewing_end = 5e-9 + (abs(final - kick) - linear) / slew
    ramp = (since > 5e-9) & (since <= slewing_end)
    wave[ramp] = kick + direction * slew * (since[ramp] - 5e-9)
    tail = since > slewing_end
    wave[tail] = final - direction * linear * np.exp(-(since[tail] - slewing_end) / tau)
    return time, wave


def step_files(tmp_path, time, wave, log=None):
    path = tmp_path / "int1_short.txt"
    path.write_text("".join(f" {t:.8e} {x:.8e}\n" for t, x in zip(time, wave)))
    if log is None:
        final = np.interp(STOP - 2e-9, time, wave)
        log = (f"step from 0 mV, released at 6.0016E-06 s\n"
               f"short step start {START:.5E} stop {STOP:.5E} initial 0 final {final:.6g}\n"
               f"short mode done\n")
    return log, path


def test_fit_finds_tau_and_slew(tmp_path):
    settling = read_step(*step_files(tmp_path, *step_wave()))
    assert settling.tau1 == pytest.approx(15e-9, rel=0.02)
    assert settling.slew1 == pytest.approx(1e7, rel=0.02)
    assert settling.step == pytest.approx(0.3, rel=1e-3)


def test_fit_follows_other_values(tmp_path):
    settling = read_step(*step_files(tmp_path, *step_wave(tau=25e-9, slew=1e7, final=-0.25,
                                                          kick=0.08)))
    assert settling.tau1 == pytest.approx(25e-9, rel=0.02)
    assert settling.slew1 == pytest.approx(1e7, rel=0.02)


def test_fit_of_linear_settling(tmp_path):
    # slew1 tau1 above the whole swing, so the steepest slope is step / tau
    settling = read_step(*step_files(tmp_path, *step_wave(tau=15e-9, slew=5e7, kick=0)))
    assert settling.tau1 == pytest.approx(15e-9, rel=0.02)
    assert settling.slew1 == pytest.approx(0.3 / 15e-9, rel=0.1)


def test_fit_fails_without_settling(tmp_path):
    with pytest.raises(BlockError, match="not settled"):
        read_step(*step_files(tmp_path, *step_wave(tau=120e-9)))


def test_fit_fails_on_a_tail_that_is_no_exponential(tmp_path):
    time, wave = step_wave()
    since = time - START
    ramp = since > 40e-9
    wave[ramp] = np.minimum(0.3, wave[ramp][0] + 2e6 * (since[ramp] - 40e-9))
    with pytest.raises(BlockError):
        read_step(*step_files(tmp_path, time, wave))


def test_fit_fails_on_missing_or_garbled_input(tmp_path):
    log, path = step_files(tmp_path, *step_wave())
    with pytest.raises(BlockError, match="0 step readings"):
        read_step(log.replace("short step", "step"), path)
    with pytest.raises(BlockError, match="no number"):
        read_step(log.replace("final 0.", "final x."), path)
    with pytest.raises(BlockError, match="int1_step waveform"):
        read_step(log, tmp_path / "none.txt")
    path.write_text(path.read_text().replace("e-06", "e-O6", 5))
    with pytest.raises(BlockError, match="int1_step waveform"):
        read_step(log, path)


def test_fit_fails_on_a_short_waveform(tmp_path):
    time, wave = step_wave()
    keep = time < START + 100e-9
    with pytest.raises(BlockError, match="does not cover"):
        read_step(*step_files(tmp_path, time[keep], wave[keep],
                              log=step_files(tmp_path, time, wave)[0]))


class Env:
    header = Path("/run/header.spice")
    netlist = Path("/run/cells.spice")


def test_deck_takes_run_includes():
    text = deck_text("benches/ota1_dc.sp", Env, (("let short      = 0", "let short      = 1"),))
    lines = text.splitlines()
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert "circuits/bias.spice" not in text
    assert "let short      = 1" in text


def test_deck_replacement_must_match():
    with pytest.raises(BlockError, match="found 0 times"):
        deck_text("benches/ota1_dc.sp", Env, (("let short = 7", "x"),))


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

# a deck that prints a line after each of 400 stops
STOPS_DECK = (ROOT / "tests" / "cases" / "stops_deck.sp").read_text()


def test_simulate_keeps_printed_lines_whole(tmp_path):
    env = Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 27.0, 1.8)
    log = simulate(env, "stops", STOPS_DECK)
    found = [int(k) for k in re.findall(
        r"^reading (\d+) of a block run with a line long enough to reach a buffer edge$", log, re.M)]
    assert found == list(range(400))
    assert "condition met" in log


# ---------------------------------------------------------------------------
# ota2_dc readings
# ---------------------------------------------------------------------------

# lines printed by ota2_dc at tt
LOG2 = (ROOT / "tests" / "cases" / "ota2_dc_tt.log").read_text()


def test_ota2_curve_in_order_of_x2():
    curve = read_ota2(LOG2)
    assert [point[1] for point in curve] == [-0.6, -0.3, 0.0, 0.3, 0.6]
    assert curve[0][0] == pytest.approx(-10.6489e-3)
    assert curve[3][0] == pytest.approx(2.67617e-3)


def test_ota2_curve_lines_in_any_order():
    lines = LOG2.splitlines()
    assert read_ota2("\n".join(reversed(lines))) == read_ota2(LOG2)


def test_ota2_curve_gain():
    # 0.6 V over 2 x 2.67617 mV, the gain that the bench printed
    assert curve_gain_db(read_ota2(LOG2)) == pytest.approx(40.9922, abs=1e-3)
    halved = [(2 * x, y) for x, y in read_ota2(LOG2)]
    assert curve_gain_db(halved) == pytest.approx(40.9922 - 6.0206, abs=1e-3)


def test_ota2_curve_gain_needs_both_sides():
    with pytest.raises(BlockError, match="both sides"):
        curve_gain_db([(x, y) for x, y in read_ota2(LOG2) if y >= 0])


def test_ota2_curve_folded_fails():
    with pytest.raises(BlockError, match="not monotonic"):
        read_ota2(LOG2.replace("input_mv -2.67617", "input_mv 5.0"))


@pytest.mark.parametrize("line", [
    "curve2 x2_v 0.6 input_mv 10.6489",
    "curve2 x2_v 0 input_mv -3.79135E-11",
])
def test_ota2_missing_point_fails(line):
    with pytest.raises(BlockError, match="4 ota2 curve points"):
        read_ota2(LOG2.replace(line, ""))


def test_ota2_garbled_point_fails():
    with pytest.raises(BlockError, match="no number"):
        read_ota2(LOG2.replace("input_mv 10.6489", "input_mv 10.6x89"))
