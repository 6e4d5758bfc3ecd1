# ---------------------------------------------------------------------------
# test_capacitors.py  Loop capacitors read from a netlist
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.capacitors import (CapacitorError, capacitor_sides, loop_capacitors,  # noqa: E402
                                side_differences, spice_number)

NETLIST   = ROOT / "tests" / "cases" / "loop_caps.spice"
EXTRACTED = ROOT / "tests" / "cases" / "loop_caps_extracted.spice"
MIM_SPLIT = ROOT / "tests" / "cases" / "loop_caps_mim_differ.spice"

# the kit's nominal MIM figures: 2 fF/um^2, 0.15 um width bias, and the
# high corner's shift of +0.23 fF/um^2 and +0.095 um
KIT = """.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def header(tmp_path, factor=0, kit=KIT):
    parameters = tmp_path / "parameters_cap_high.spice"
    parameters.write_text(kit)
    path = tmp_path / "header.spice"
    path.write_text(f".param corner_factor={factor}\n.include {parameters}\n.temp 27\n")
    return path


def mim(side, factor=0):
    area = 2e-15 + factor * 2.3e-16
    bias = 0.15 + factor * 0.095
    return area * (side + bias) ** 2


def test_nominal_values(tmp_path):
    caps = loop_capacitors(NETLIST, header(tmp_path))
    assert caps["cs1"] == pytest.approx(2 * mim(22.21), rel=1e-9)
    assert caps["cs1"] == pytest.approx(2.0e-12, rel=1e-3)
    assert caps["ci1"] == pytest.approx(8 * mim(22.21), rel=1e-9)
    assert caps["cg"] == pytest.approx(mim(2.38), rel=1e-9)
    assert caps["cs2"] == pytest.approx(mim(11.03), rel=1e-9)
    assert caps["ci2"] == pytest.approx(2 * mim(11.03), rel=1e-9)
    assert caps["c1"] / caps["cu"] == pytest.approx(8)
    assert caps["c2"] / caps["cu"] == pytest.approx(8)
    assert caps["cwire1"] == pytest.approx(5e-15)


def test_high_corner_raises_every_capacitor(tmp_path):
    nominal = loop_capacitors(NETLIST, header(tmp_path, 0))
    high = loop_capacitors(NETLIST, header(tmp_path, 1))
    assert high["cs1"] == pytest.approx(2 * mim(22.21, 1), rel=1e-9)
    assert high["cg"] / nominal["cg"] > high["cs1"] / nominal["cs1"] > 1


def test_doubled_capacitor_is_seen(tmp_path):
    text = NETLIST.read_text().replace("mult=8\nxci1n", "mult=16\nxci1n")
    text = text.replace("outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8",
                        "outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=16")
    netlist = tmp_path / "doubled.spice"
    netlist.write_text(text)
    caps = loop_capacitors(netlist, header(tmp_path))
    assert caps["ci1"] == pytest.approx(16 * mim(22.21), rel=1e-9)


def test_unequal_sides_fail(tmp_path):
    netlist = tmp_path / "unequal.spice"
    netlist.write_text(NETLIST.read_text().replace("xcgn   resonator_top_n resonator_bottom_n "
                                                   "sky130_fd_pr__cap_mim_m3_1 w=2.38",
                                                   "xcgn   resonator_top_n resonator_bottom_n "
                                                   "sky130_fd_pr__cap_mim_m3_1 w=2.48"))
    with pytest.raises(CapacitorError, match="cg differs"):
        loop_capacitors(netlist, header(tmp_path))


# ---------------------------------------------------------------------------
# Extracted coupling
# ---------------------------------------------------------------------------

# By hand, with a 22.21 um unit of 2 fF/um^2 x 22.36^2 um^2 = 0.9999392 pF:
# Ci1 p is 8 units + 0.12 + 0.35 fF, n is 8 units + 0.57 fF. The summing
# node p holds 0.8 fF to sample_top_p and 5.3 fF to vss, n 5.1 fF to vss and
# 0.06 fF to outn, the other side's Ci1 plate.
def test_coupling_gives_the_mean_and_the_difference(tmp_path):
    sides = capacitor_sides(EXTRACTED, header(tmp_path))
    assert sides["ci1"].mean == pytest.approx(8.0000336e-12, rel=1e-12)
    assert sides["ci1"].difference == pytest.approx(-1.0e-16, abs=1e-24)
    assert sides["cs1"].mean == pytest.approx(1.9999184e-12, rel=1e-12)
    assert sides["cs1"].difference == pytest.approx(0, abs=1e-24)
    assert sides["cg"].mean == pytest.approx(1.28118e-14, rel=1e-12)
    assert sides["cg"].difference == pytest.approx(2e-17, abs=1e-24)
    assert sides["cwire1"].mean == pytest.approx(5.63e-15, rel=1e-12)
    assert sides["cwire1"].difference == pytest.approx(9.4e-16, abs=1e-24)


def test_coupling_to_other_nodes_is_left_out(tmp_path):
    caps = loop_capacitors(EXTRACTED, header(tmp_path))
    assert caps["ci1"] == pytest.approx(8.0000336e-12, rel=1e-12)
    assert caps["cs2"] == pytest.approx(mim(11.03), rel=1e-9)


def test_differences_are_printed_in_femtofarads(tmp_path):
    lines = side_differences(capacitor_sides(EXTRACTED, header(tmp_path)))
    assert "ci1 p-n -0.1000 fF of 8000.0336 fF" in lines
    assert "cwire1 p-n +0.9400 fF of 5.6300 fF" in lines


def test_mim_units_that_differ_fail_though_totals_agree(tmp_path):
    with pytest.raises(CapacitorError, match="cg differs between sides in its MIM units"):
        loop_capacitors(MIM_SPLIT, header(tmp_path))


def test_missing_side_fails(tmp_path):
    netlist = tmp_path / "one_side.spice"
    netlist.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines()
                                 if not line.startswith("Xci1n")) + "\n")
    with pytest.raises(CapacitorError, match="ci1 differs"):
        loop_capacitors(netlist, header(tmp_path))


def test_coupling_alone_is_no_capacitor(tmp_path):
    netlist = tmp_path / "coupling_only.spice"
    netlist.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines()
                                 if not line.startswith("Xcg")) + "\n")
    with pytest.raises(CapacitorError, match="no cg in sc_integrator1"):
        loop_capacitors(netlist, header(tmp_path))


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "partial.spice"
    text = NETLIST.read_text()
    netlist.write_text(text[:text.index(".subckt summer")])
    with pytest.raises(CapacitorError, match="no subcircuit summer"):
        loop_capacitors(netlist, header(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(CapacitorError):
        loop_capacitors(tmp_path / "none.spice", header(tmp_path))
    bare = tmp_path / "bare.spice"
    bare.write_text(".temp 27\n")
    with pytest.raises(CapacitorError, match="no kit capacitor parameters"):
        loop_capacitors(NETLIST, bare)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(CapacitorError):
        loop_capacitors(NETLIST, header(tmp_path, kit=".param sw_cap_mim_ca = {two}\n"))
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(NETLIST.read_text().replace("w=11.03 l=11.03 m=2\nxci2n", "w=1x.03 l=11.03 m=2\nxci2n"))
    with pytest.raises(CapacitorError):
        loop_capacitors(netlist, header(tmp_path))


def test_spice_numbers():
    assert spice_number("5f") == pytest.approx(5e-15)
    assert spice_number("2.5MEG") == pytest.approx(2.5e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(CapacitorError):
        spice_number("nan")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.capacitors", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_name_value_lines(tmp_path):
    run = command(NETLIST, header(tmp_path))
    assert run.returncode == 0, run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        name, value = line.split()
        printed[name] = float(value)
    assert set(printed) == {"cs1", "ci1", "cg", "cs2", "ci2", "cu", "c1", "c2", "cwire1"}
    assert printed["cs1"] == pytest.approx(2 * mim(22.21), rel=1e-8)
    assert printed["ci1"] == pytest.approx(8 * mim(22.21), rel=1e-8)
    assert printed["cs2"] == pytest.approx(mim(11.03), rel=1e-8)


def test_command_fails_on_a_missing_netlist(tmp_path):
    run = command(tmp_path / "none.spice", header(tmp_path))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "capacitors:" in run.stderr


def test_command_needs_two_arguments():
    run = command(NETLIST)
    assert run.returncode == 2
    assert "usage" in run.stderr
