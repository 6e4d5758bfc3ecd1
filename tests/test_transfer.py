# ---------------------------------------------------------------------------
# test_transfer.py  Gain, fold, sweep and margin figures of ota1_dc
# ---------------------------------------------------------------------------

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.transfer import (CODES, CodePoints, Peak, TransferError,  # noqa: E402
                              coarse_steps, largest_gap, least_gain, margins,
                              read_run, sweep_difference)

POST  = ROOT / "benches" / "ota1_dc_post.py"
STEP  = 10e-6
SWING = 1.2


# ---------------------------------------------------------------------------
# Known curves
# ---------------------------------------------------------------------------

def linear_code(code, gain, trip=0.0, gap=0.0):
    """Slope points of a single-valued line through the trip."""
    below, above = trip - STEP, trip + STEP
    return CodePoints(code, trip + gap / 2, trip - gap / 2,
                      (below, -gain * STEP), (above, gain * STEP),
                      (above, gain * STEP), (below, -gain * STEP))


def folded_code(code, outer=0.3):
    """Slope points inside the hysteresis of a folded curve: each approach keeps its branch."""
    below, above = -STEP, STEP
    return CodePoints(code, 40e-6, -40e-6,
                      (below, -outer - 0.001), (above, -outer + 0.001),
                      (above, outer + 0.001), (below, outer - 0.001))


def curve(value, gain=150.0):
    return SWING * math.tanh(gain * value / SWING)


def sweep(gain=150.0, fold=None, shuffle=False, step=None):
    """Rising samples and falling samples of the same inputs.

    fold = (low, high) puts a hysteresis window between those inputs, where
    the rising sweep stays on the lower branch and the falling one on the
    upper branch.
    """
    inputs, value = [], -0.45
    while value < 0.45:
        inputs.append(value)
        slope = gain / math.cosh(gain * value / SWING) ** 2
        value += step or min(0.02, 0.008 / slope)
    inputs.append(0.45)

    def output(value, rising):
        base = curve(value, gain)
        if fold and fold[0] <= value < fold[1]:
            return base - 0.2 if rising else base + 0.2
        return base

    up = [(value, output(value, True)) for value in inputs]
    down = [(value, output(value, False)) for value in reversed(inputs[:-1])]
    if shuffle:
        random.Random(3).shuffle(down)
    return up, down


# ---------------------------------------------------------------------------
# Gain and hysteresis
# ---------------------------------------------------------------------------

def test_gain_of_a_line():
    gain_db, code, reason = least_gain([linear_code(0, 150.0)])
    assert reason is None and code == 0
    assert gain_db == pytest.approx(20 * math.log10(150.0), abs=1e-6)


@pytest.mark.parametrize("order", [(120.0, 150.0), (150.0, 120.0)])
def test_least_gain_in_both_orders(order):
    codes = [linear_code(index, gain) for index, gain in enumerate(order)]
    gain_db, code, _ = least_gain(codes)
    assert gain_db == pytest.approx(20 * math.log10(120.0), abs=1e-6)
    assert code == order.index(120.0)


def test_rising_and_falling_slopes_both_count():
    points = CodePoints(0, 0.0, 0.0, (-STEP, -1e-3), (STEP, 2e-3), (STEP, 1e-3), (-STEP, -1e-3))
    assert points.rising_slope == pytest.approx(150.0)
    assert points.falling_slope == pytest.approx(100.0)
    assert least_gain([points])[0] == pytest.approx(40.0)


def test_inverted_curve_fails():
    gain_db, code, reason = least_gain([linear_code(0, 150.0), linear_code(1, -150.0)])
    assert gain_db == 0.0 and code == 1
    assert "code 1 folds" in reason


def test_fold_inside_the_gap_fails():
    points = folded_code(7)
    assert points.rising_slope > 0 and points.falling_slope > 0
    assert points.crossed_slope < 0
    gain_db, code, reason = least_gain([linear_code(0, 150.0), points])
    assert gain_db == 0.0 and code == 7
    assert "crossed" in reason


def test_swapped_slope_points_fail():
    points = CodePoints(0, 0.0, 0.0, (STEP, 1e-3), (-STEP, -1e-3), (STEP, 1e-3), (-STEP, -1e-3))
    with pytest.raises(TransferError):
        least_gain([points])


@pytest.mark.parametrize("gaps", [(5e-6, 20e-6), (20e-6, 5e-6)])
def test_largest_gap_in_both_orders(gaps):
    codes = [linear_code(index, 150.0, gap=gap) for index, gap in enumerate(gaps)]
    gap, code = largest_gap(codes)
    assert gap == pytest.approx(20e-6)
    assert code == gaps.index(20e-6)


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def test_single_valued_sweep():
    up, down = sweep()
    difference, _ = sweep_difference(up, down)
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert coarse_steps(up, down) == []


def test_fold_gives_branch_difference():
    up, down = sweep(fold=(0.002, 0.003), shuffle=True)
    difference, where = sweep_difference(up, down)
    assert difference == pytest.approx(0.4)
    assert 0.002 <= where < 0.003
    assert coarse_steps(up, down) == []


def test_one_sample_off():
    up, down = sweep()
    index = len(down) // 2
    down[index] = (down[index][0], down[index][1] + 0.004)
    difference, where = sweep_difference(up, down)
    assert difference == pytest.approx(0.004)
    assert where == down[index][0]


def test_coarse_sweep_found():
    up, down = sweep(step=0.0005)
    steps = coarse_steps(up, down)
    assert steps and max(step for _, _, step in steps) > 0.05


@pytest.mark.parametrize("damage", ["short", "moved", "falling"])
def test_inconsistent_sweeps_fail(damage):
    up, down = sweep()
    if damage == "short":
        down = down[1:]
    elif damage == "moved":
        down[5] = (down[5][0] + 1e-6, down[5][1])
    else:
        up = list(reversed(up))
    with pytest.raises(TransferError):
        sweep_difference(up, down)


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

PEAK_LOW  = Peak(-0.4, 0.37, 0.26, (0.55, 0.95), (0.20, 0.19))
PEAK_HIGH = Peak(0.4, 0.36, 0.26, (0.95, 0.50), (0.19, 0.21))


@pytest.mark.parametrize("peaks", [[PEAK_LOW, PEAK_HIGH], [PEAK_HIGH, PEAK_LOW]])
def test_margins_take_the_least(peaks):
    tail, pair = margins(peaks)
    assert tail == pytest.approx(0.10)
    assert pair == pytest.approx(0.29)


def test_margins_need_both_peaks():
    with pytest.raises(TransferError):
        margins([PEAK_HIGH])


# ---------------------------------------------------------------------------
# Sample file and post script
# ---------------------------------------------------------------------------

def write_run(folder, codes=None, up=None, down=None, peaks=(PEAK_LOW, PEAK_HIGH), extra=""):
    codes = codes if codes is not None else [linear_code(code, 140.0 + code, trip=(code - 15.5) * 4e-4)
                                             for code in range(CODES)]
    if up is None:
        up, down = sweep()
    lines = ["ota1_dc samples"]
    for points in codes:
        numbers = [points.rising, points.falling, *points.below_from_below, *points.above_from_below,
                   *points.above_from_above, *points.below_from_above]
        lines.append(f"code {points.code} " + " ".join(f"{value:.9g}" for value in numbers))
        if points.code == 15:
            lines += [f"peak {peak.x1} {peak.tail_sd} {peak.tail_sat} {peak.pair_sd[0]} {peak.pair_sat[0]} "
                      f"{peak.pair_sd[1]} {peak.pair_sat[1]}" for peak in peaks]
    lines.append("sweep code 31, slope 171")
    lines += [f"sweep up {value:.9g} {out:.9g}" for value, out in up]
    lines += [f"sweep down {value:.9g} {out:.9g}" for value, out in down]
    path = Path(folder) / "ota1_dc.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figures(stdout):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    return {name: float(value) for name, value in found.items()}


def test_read_run_round_trip(tmp_path):
    run = read_run(write_run(tmp_path))
    assert [points.code for points in run.codes] == list(range(CODES))
    assert run.sweep_code == 31
    assert run.codes[3].rising_slope == pytest.approx(143.0, rel=1e-6)


def test_post_figures(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_db"] == pytest.approx(20 * math.log10(140.0), abs=1e-3)
    assert found["hysteresis_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["sweep_difference_mv"] == pytest.approx(0.0, abs=1e-4)
    assert found["tail_margin_mv"] == pytest.approx(100.0, abs=0.1)
    assert found["pair_margin_mv"] == pytest.approx(290.0, abs=0.1)


def test_post_fold_fails_gain(tmp_path):
    codes = [linear_code(code, 150.0) for code in range(CODES)]
    codes[9] = folded_code(9)
    write_run(tmp_path, codes=codes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == 0.0
    assert "code 9 folds" in result.stdout


def test_post_coarse_sweep_fails(tmp_path):
    up, down = sweep(step=0.0005)
    write_run(tmp_path, up=up, down=down)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "more than 10 mV" in result.stderr


@pytest.mark.parametrize("damage", ["missing code", "repeated code", "garbled", "unknown line", "no peaks",
                                    "no sweep"])
def test_post_bad_file_fails(tmp_path, damage):
    codes = [linear_code(code, 150.0) for code in range(CODES)]
    if damage == "missing code":
        write_run(tmp_path, codes=codes[:-1])
    elif damage == "repeated code":
        write_run(tmp_path, codes=codes[:-1] + [codes[3]])
    elif damage == "garbled":
        path = write_run(tmp_path, codes=codes)
        path.write_text(path.read_text().replace("sweep up -0.45", "sweep up -0.4x5"))
    elif damage == "unknown line":
        write_run(tmp_path, codes=codes, extra="tail 0.3\n")
    elif damage == "no peaks":
        write_run(tmp_path, codes=codes, peaks=())
    else:
        write_run(tmp_path, codes=codes, up=[], down=[])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "ota1_dc.txt" in result.stderr


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
