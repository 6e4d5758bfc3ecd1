# ---------------------------------------------------------------------------
# test_benches.py  Bench parts that must follow the circuits
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
OTA1  = ROOT / "circuits" / "ota1.spice"
BENCH = ROOT / "benches" / "ota1_dc.sp"
PATCH = ROOT / "benches" / "no_cross_pair.patch"

# Decks and deck-writing scripts that may hold replicas
BENCH_FILES = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.inc"),
                      *ROOT.glob("trim/*.tcl")])
LINK        = re.compile(r"^\*\s*replica of (circuits/\w+\.spice) (\w+)\s*$")
SIZES       = ("w", "l", "as", "ad", "ps", "pd")


def device(path, name):
    """Model and geometry of one MOSFET instance line."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            return words[5], {key: float(sizes[key]) for key in ("w", "l", "as", "ad", "ps", "pd")}
    raise LookupError(f"no {name} in {path.name}")


def test_device_lookup_fails_on_a_missing_name():
    with pytest.raises(LookupError):
        device(OTA1, "xmnothere")


def instance(path, name):
    """Cell or model and parameters of one instance line."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            cell = [word for word in words if "=" not in word][-1]
            return cell.lower(), dict(re.findall(r"(\w+)=(\S+)", line))
    raise LookupError(f"no {name} in {path.name}")


def replicas():
    """(bench file, replica, copied file, copied device) for every link line,
    which stands right above its replica."""
    found = []
    for path in BENCH_FILES:
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            match = LINK.match(line.strip())
            if match:
                following = lines[index + 1].split() if index + 1 < len(lines) else []
                replica = following[0].lower() if following else ""
                found.append((path, replica, ROOT / match.group(1), match.group(2)))
    return found


def replica_id(entry):
    return f"{entry[0].name}:{entry[1]}"


def test_replicas_are_found():
    names = {(path.name, replica) for path, replica, _, _ in replicas()}
    assert {("int1_step.sp", "xrin1"), ("int1_step.sp", "xrtail"), ("reset_leak.sp", "xpair"),
            ("reset_leak.sp", "xreset_out"), ("ota1_dc.sp", "xrepin2"),
            ("ends.tcl", "xrepin1"), ("ota2_replicas.inc", "xrcross2")} <= names


@pytest.mark.parametrize("entry", replicas(), ids=replica_id)
def test_replica_copies_its_device(entry):
    bench, replica, circuit, original = entry
    assert replica.startswith("x"), f"{bench.name}: no instance under the link to {original}"
    copy_cell, copy_values = instance(bench, replica)
    cell, values = instance(circuit, original)
    assert (copy_cell, copy_values) == (cell, values)

    # transistors must give every junction size
    if cell.startswith("sky130_fd_pr__"):
        assert device(bench, replica) == device(circuit, original)


@pytest.mark.parametrize("path", BENCH_FILES, ids=lambda path: path.name)
def test_every_bench_device_is_a_linked_replica(path):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("x") and any(
                word.lower().startswith("sky130_fd_pr__") for word in words):
            assert index > 0 and LINK.match(lines[index - 1].strip()), \
                f"{path.name}: {words[0]} has no 'replica of' line above it"


def test_cross_pair_patch_applies(tmp_path):
    (tmp_path / "circuits").mkdir()
    shutil.copy(OTA1, tmp_path / "circuits")
    run = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"], cwd=tmp_path,
                         stdin=PATCH.open(), capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    before = OTA1.read_text().splitlines()
    after = (tmp_path / "circuits" / "ota1.spice").read_text().splitlines()
    assert [line for line in before if not line.startswith("xmcross")] == after
    assert len(before) - len(after) == 2
