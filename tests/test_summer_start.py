# ---------------------------------------------------------------------------
# test_summer_start.py  Comparison of two start-state bitstreams
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import WaveformError, bit_differences  # noqa: E402

POST   = ROOT / "benches" / "summer_start_post.py"
VDD    = 1.8
PERIOD = 500e-9
EDGES  = 200


# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

def test_equal_streams_agree():
    bits = np.where(np.arange(200) % 3 == 0, 1, -1)
    assert bit_differences(bits, bits.copy()) == 0


@pytest.mark.parametrize("swap", [False, True])
def test_differences_inside_window_only(swap):
    first = np.ones(200, dtype=int)
    second = first.copy()
    second[[3, 15]] = -1            # before the window
    second[[16, 80, 143]] = -1      # counted
    second[[144, 190]] = -1         # after the window
    pair = (second, first) if swap else (first, second)
    assert bit_differences(*pair) == 3


def test_too_few_decisions_fail():
    with pytest.raises(WaveformError):
        bit_differences(np.ones(143), np.ones(200))


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

RELEASE_EDGE = 20
NAMES = ("time", "v(supply)", "v(xlow.clk)", "v(dlow)", "v(xlow.xmod.reset)",
         "v(xhigh.clk)", "v(dhigh)", "v(xhigh.xmod.reset)")


def macro_columns(time, supply, flipped=(), release_edge=RELEASE_EDGE, stuck_reset=False):
    """Clock, D and internal reset of one macro.

    The clock rises at 1 us + k PERIOD. The reset falls 1 ns after edge
    release_edge, so decision j is read at edge release_edge + 1 + j. The
    decisions follow a pattern of period 3, and flipped lists the ones
    that are inverted.
    """
    phase = ((time - 1e-6) % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    clk[time < 1e-6] = 0.0
    release = 1e-6 + release_edge * PERIOD + 1e-9
    reset = supply.copy()
    if not stuck_reset:
        reset[time > release] = 0.0

    # D changes 20 ns after each falling edge and holds until after edge k
    cycle = np.floor((time - 1e-6 - PERIOD / 2 - 20e-9) / PERIOD).astype(int) + 1
    decision = cycle - release_edge - 1
    d = np.where(decision % 3 == 0, VDD, 0.0)
    for index in flipped:
        chosen = decision == index
        d[chosen] = VDD - d[chosen]
    return [clk, d, reset]


def write_run(folder, low=None, high=None, header=True, cut=False, drop=None):
    """Both macros in one file; low and high hold macro_columns arguments."""
    time = np.arange(0.0, 1e-6 + (EDGES + 1) * PERIOD, 5e-9)
    supply = np.minimum(time / 1e-6, 1.0) * VDD
    columns = ([time, supply] + macro_columns(time, supply, **(low or {}))
               + macro_columns(time, supply, **(high or {})))
    names = list(NAMES)
    if drop:
        position = names.index(drop)
        del names[position], columns[position]
    table = np.column_stack(columns)
    if cut:
        table = table[: table.shape[0] // 4]
    path = Path(folder) / "summer_start.txt"
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names) if header else "",
               comments=" ")
    return path


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figure(stdout):
    lines = [line for line in stdout.splitlines() if " = " in line]
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "differing_bits"
    return int(value)


@pytest.mark.parametrize("side", ["low", "high"])
def test_post_counts_window_differences(tmp_path, side):
    # decisions 32 and 100 lie outside the window of 0 to 31
    write_run(tmp_path, **{side: {"flipped": (0, 20, 31, 32, 100)}})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 3
    assert "decisions 0 to 31 compared" in result.stdout


def test_post_too_short_run_fails(tmp_path):
    # the release at edge 180 leaves 20 decisions in the file
    write_run(tmp_path, low={"release_edge": 180}, high={"release_edge": 180})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "20 decisions after the reset release, 32 are needed" in result.stderr


def test_post_equal_runs(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0


def test_post_aligns_on_each_release(tmp_path):
    # the same stream one cycle later agrees from decision 0 on, while a count
    # from the supply ramp would differ in two of every three decisions
    write_run(tmp_path, high={"release_edge": RELEASE_EDGE + 1})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0

    # each release lies between two points of the 5 ns grid
    assert "11.0025 us started low and 11.5025 us started high" in result.stdout


@pytest.mark.parametrize("side", ["low", "high"])
def test_post_stuck_reset_fails(tmp_path, side):
    write_run(tmp_path, **{side: {"stuck_reset": True}})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert f"macro started {side}: internal reset never falls" in result.stderr


@pytest.mark.parametrize("kwargs, problem", [
    ({"header": False},                 "a header of vector names"),
    ({"cut": True},                     "decisions after the reset release"),
    ({"drop": "v(dhigh)"},              "missing column v(dhigh)"),
    ({"drop": "v(xlow.xmod.reset)"},    "missing column v(xlow.xmod.reset)"),
])
def test_post_bad_file_fails(tmp_path, kwargs, problem):
    write_run(tmp_path, **kwargs)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "summer_start.txt" in result.stderr
    assert problem in result.stderr


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "file not found" in result.stderr
