# ---------------------------------------------------------------------------
# test_loop.py  Common-mode loop gain from closed-loop injections
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import LoopError, phase_margin, read_transfers, return_ratio  # noqa: E402

POST      = ROOT / "benches" / "cm_loop_post.py"
FREQUENCY = np.logspace(3, 10, 141)
DC_GAIN   = 20.0
POLES     = (1e5, 3e7)


# ---------------------------------------------------------------------------
# A known loop
# ---------------------------------------------------------------------------

def network(gm_scale=1.0):
    """Open-loop impedances of a CMFB-like network and its loop gain.

    Node o is an output (load G and C), node c a sense node tied to o by
    a capacitor, and a transconductance from c into o closes the loop.
    """
    s = 2j * np.pi * FREQUENCY
    load, out_cap, sense_cap, ctrl_cap = 1e-6, 1e-12, 0.5e-12, 0.5e-12
    gm = gm_scale * 2e-5 / (1 + s / (2 * np.pi * 2e8))
    admittance = np.array([[load + s * (out_cap + sense_cap), -s * sense_cap],
                           [-s * sense_cap, s * (sense_cap + ctrl_cap) + 1e-12]])
    impedance = np.linalg.inv(np.moveaxis(admittance, -1, 0))
    zoo, zoc, zco, zcc = impedance[:, 0, 0], impedance[:, 0, 1], impedance[:, 1, 0], impedance[:, 1, 1]
    return zoo, zco, zoc, zcc, gm


def closed(zoo, zco, zoc, zcc, gm):
    """Closed-loop transfer impedances with the transconductance from c into o."""
    loop = gm * zco
    return zoo / (1 + loop), zco / (1 + loop), zoc - gm * zoo * zcc / (1 + loop), zcc / (1 + loop), loop


def two_poles(gain=DC_GAIN, poles=POLES):
    return gain / ((1 + 1j * FREQUENCY / poles[0]) * (1 + 1j * FREQUENCY / poles[1]))


def exact_margin(gain=DC_GAIN, poles=POLES):
    fine = np.logspace(3, 10, 200001)
    magnitude = gain / np.abs((1 + 1j * fine / poles[0]) * (1 + 1j * fine / poles[1]))
    unity = fine[np.argmax(magnitude <= 1)]
    return 180 - math.degrees(math.atan(unity / poles[0]) + math.atan(unity / poles[1]))


# ---------------------------------------------------------------------------
# Return ratio and margin
# ---------------------------------------------------------------------------

def test_return_ratio_of_known_network():
    zoo, zco, zoc, zcc, gm = network()
    hoo, hco, hoc, hcc, loop = closed(zoo, zco, zoc, zcc, gm)
    assert np.allclose(return_ratio(hoo, hco, hoc, hcc), loop, rtol=1e-9)


def test_return_ratio_follows_gm():
    zoo, zco, zoc, zcc, gm = network(gm_scale=2.0)
    found = return_ratio(*closed(zoo, zco, zoc, zcc, gm)[:4])
    _, _, _, _, single = closed(*network())
    assert np.allclose(found, 2 * single, rtol=1e-9)


def test_exchanged_transfers_give_another_loop():
    zoo, zco, zoc, zcc, gm = network()
    hoo, hco, hoc, hcc, loop = closed(zoo, zco, zoc, zcc, gm)
    assert not np.allclose(return_ratio(hoo, hoc, hco, hcc), loop, rtol=1e-2)


def test_margin_of_two_poles():
    margin, unity, gain_db = phase_margin(FREQUENCY, two_poles())
    assert margin == pytest.approx(exact_margin(), abs=0.2)
    assert gain_db == pytest.approx(20 * math.log10(DC_GAIN), abs=1e-3)
    assert abs(two_poles()[np.searchsorted(FREQUENCY, unity)]) <= 1.05


def test_margin_moves_with_second_pole():
    near, _, _ = phase_margin(FREQUENCY, two_poles(poles=(1e5, 5e5)))
    far, _, _ = phase_margin(FREQUENCY, two_poles(poles=(1e5, 5e8)))
    assert near < 45 < far


@pytest.mark.parametrize("loop", [-two_poles(), two_poles() / (2 * DC_GAIN), two_poles() * 1e9])
def test_loop_without_margin_fails(loop):
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY, loop)


# ---------------------------------------------------------------------------
# AC file and post script
# ---------------------------------------------------------------------------

def write_ac(folder, transfers, rows=None, columns=None, shift=False):
    blocks = []
    for value in transfers:
        scale = FREQUENCY * (1.01 if shift and blocks else 1.0)
        blocks.append(np.column_stack([scale, value.real, value.imag]))
    table = np.hstack(blocks)
    if rows:
        table = table[:rows]
    if columns:
        table = table[:, :columns]
    path = Path(folder) / "cm_loop.txt"
    np.savetxt(path, table, fmt="%.10e")
    return path


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def test_read_round_trip(tmp_path):
    zoo, zco, zoc, zcc, gm = network()
    hoo, hco, hoc, hcc, _ = closed(zoo, zco, zoc, zcc, gm)
    frequency, found = read_transfers(write_ac(tmp_path, (hoo, hco, hoc, hcc)))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(found["zoc"], hoc, rtol=1e-9)


def test_post_prints_margin(tmp_path):
    zoo, zco, zoc, zcc, gm = network()
    hoo, hco, hoc, hcc, loop = closed(zoo, zco, zoc, zcc, gm)
    write_ac(tmp_path, (hoo, hco, hoc, hcc))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected, _, _ = phase_margin(FREQUENCY, loop)
    printed = float(re.search(r"(?m)^pm_cm_deg = (\S+)$", result.stdout)[1])
    assert printed == pytest.approx(expected, abs=1e-3)
    assert 0 < printed < 180


@pytest.mark.parametrize("damage", [{"rows": 5}, {"columns": 11}, {"shift": True}])
def test_post_bad_file_fails(tmp_path, damage):
    zoo, zco, zoc, zcc, gm = network()
    write_ac(tmp_path, closed(zoo, zco, zoc, zcc, gm)[:4], **damage)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "cm_loop.txt" in result.stderr


def test_post_garbled_file_fails(tmp_path):
    zoo, zco, zoc, zcc, gm = network()
    path = write_ac(tmp_path, closed(zoo, zco, zoc, zcc, gm)[:4])
    path.write_text(path.read_text().replace("e+03", "x+03", 1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
