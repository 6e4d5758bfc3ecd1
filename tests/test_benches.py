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


@pytest.mark.parametrize("replica, original", [("xreptail", "xmtail"), ("xrepin1", "xmin1"),
                                               ("xrepin2", "xmin2")])
def test_margin_replicas_match_ota1(replica, original):
    assert device(BENCH, replica) == device(OTA1, original)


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
