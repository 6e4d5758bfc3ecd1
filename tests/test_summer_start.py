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
EDGES  = 150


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

def write_run(folder, flipped=(), header=True, cut=False):
    """Two bitstreams on one clock; flipped lists decision indices that differ."""
    time = np.arange(0.0, 1e-6 + (EDGES + 1) * PERIOD, 5e-9)
    supply = np.minimum(time / 1e-6, 1.0) * VDD
    phase = ((time - 1e-6) % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    clk[time < 1e-6] = 0.0
    cycle = np.floor((time - 1e-6) / PERIOD).astype(int)
    low = np.where(cycle % 2 == 0, VDD, 0.0)
    high = low.copy()
    for index in flipped:
        # decision k is read at the rising edge that ends cycle k
        chosen = cycle == index
        high[chosen] = VDD - high[chosen]
    table = np.column_stack([time, supply, clk, low, high])
    if cut:
        table = table[: table.shape[0] // 3]
    names = "time v(supply) v(clksrc) v(dlow) v(dhigh)" if header else ""
    path = Path(folder) / "summer_start.txt"
    np.savetxt(path, table, fmt="%.12e", header=names, comments=" ")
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


def test_post_counts_window_differences(tmp_path):
    # edges after the ramp end: decision j is taken at the end of cycle j
    write_run(tmp_path, flipped=(2, 20, 100, 170))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 2


def test_post_equal_runs(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0


@pytest.mark.parametrize("kwargs", [{"header": False}, {"cut": True}])
def test_post_bad_file_fails(tmp_path, kwargs):
    write_run(tmp_path, **kwargs)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "summer_start.txt" in result.stderr


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
