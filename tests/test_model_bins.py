# ---------------------------------------------------------------------------
# test_model_bins.py  Every MOSFET geometry lands in a valid model bin
# ---------------------------------------------------------------------------

# signoff runs ngspice with model checks off, so a geometry whose bin has an
# invalid parameter at some corner (a negative Pclm at ss for W = 0.42 um
# and L of 19 um or more) would simulate without a word. This test runs
# every geometry used in circuits/ once with the checks on, and every unit
# of the drawn blocks' device tables, which their extractions hold one
# finger at a time.

import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LAYOUT   = ROOT / "layout"
LIBRARY  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICE = re.compile(r"^x\S+\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s+"
                    r"w=([0-9.]+)\s+l=([0-9.]+)(?:\s+nf=(\d+))?", re.IGNORECASE)
GATE   = re.compile(r"\btgate\s+wn=([0-9.]+)\s+wp=([0-9.]+)")
UNIT   = re.compile(r"^\s*\w+\s+([np]fet_01v8(?:_lvt)?)\s+([0-9.]+)\s+([0-9.]+)\s+\d+\s+\d+\s")


def unit_geometries():
    found = set()
    for path in LAYOUT.glob("*.tcl"):
        for line in path.read_text().splitlines():
            match = UNIT.match(line)
            if match:
                found.add(("sky130_fd_pr__" + match.group(1), float(match.group(2)),
                           float(match.group(3)), 1))
    return found


def geometries():
    found = set()
    for path in CIRCUITS.glob("*.spice"):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line.strip())
            if match:
                fingers = int(match.group(4) or 1)
                found.add((match.group(1), float(match.group(2)), float(match.group(3)), fingers))
            match = GATE.search(line)
            if match:
                found.add(("sky130_fd_pr__nfet_01v8_lvt", float(match.group(1)), 0.15, 1))
                found.add(("sky130_fd_pr__pfet_01v8_lvt", float(match.group(2)), 0.35, 1))
    return sorted(found | unit_geometries())


def test_geometries_found():
    # the pattern must still read the circuits: ota1 alone has over ten
    names = {model for model, _, _, _ in geometries()}
    assert any(fingers > 1 for _, _, _, fingers in geometries())
    assert len(geometries()) > 20
    assert ("sky130_fd_pr__nfet_01v8", 15.0, 16.0, 1) in unit_geometries()
    assert names == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                     "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}


@pytest.mark.parametrize("corner, temp", list(itertools.product(["tt", "ss", "ff"], [-40, 125])))
def test_bins_valid(tmp_path, corner, temp):
    lines = [f"* model bins at {corner} {temp} C",
             f".lib {LIBRARY} {corner}", f".temp {temp}", "vd d 0 0.7"]
    for index, (model, width, length, fingers) in enumerate(geometries()):
        nodes = "0 0 d d" if "pfet" in model else "d d 0 0"
        lines.append(f"x{index} {nodes} {model} w={width} l={length} nf={fingers}")
    lines += [".control", "op", ".endc", ".end"]
    deck = tmp_path / "bins.sp"
    deck.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    checks = tmp_path / "bsim4v5.out"
    report = checks.read_text() if checks.exists() else ""
    assert "Fatal" not in report, report[-400:]
    assert run.returncode == 0, run.stdout[-400:] + run.stderr[-400:]
