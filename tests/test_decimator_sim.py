# ---------------------------------------------------------------------------
# test_decimator_sim.py  Tests of the decimator bench script
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = Path("benches") / "decimator_sim.sh"
RTL    = Path("rtl") / "sinc3_decimator.sv"
BENCH  = Path("tb") / "sinc3_decimator_tb.sv"
MODEL  = Path("model") / "modulator_model.sv"
FAULT  = ROOT / "tests" / "faults" / "integrator_one_bit_short.patch"


# ---------------------------------------------------------------------------
# Copy of the sources and the script
# ---------------------------------------------------------------------------

@pytest.fixture
def copy(tmp_path):
    for name in (SCRIPT, RTL, BENCH, MODEL):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "out").mkdir()
    return tmp_path


def run_bench(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    return subprocess.run(["bash", str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_clean_filter_passes(copy):
    result = run_bench(copy)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "checked = 306",
                                          "unknown_outputs = 0"]


def test_planted_fault_is_counted(copy):
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=copy, check=True)
    result = run_bench(copy)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0
    assert figures["checked"] == "306"


def test_unreset_output_is_counted(copy):
    edit(copy / RTL, "      word   <= '0;\n", "")
    result = run_bench(copy)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["unknown_outputs"]) > 0


@pytest.mark.parametrize("old, new", [
    ("      valid <= last && filled == 2'd2;", "      valid <= last;"),
    ("      valid <= last && filled == 2'd2;", "      valid <= last && filled != 2'd0;"),
    ("      filled <= '0;\n", ""),
])
def test_partial_words_flagged_fail(copy, old, new):
    # the first two words after each release, or the second alone, flagged
    # valid; or the count kept across the second reset
    edit(copy / RTL, old, new)
    result = run_bench(copy)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0


SYNCHRONIZERS = {
    "one flop": [("      rst_sync <= rst_meta;", "      rst_sync <= 1'b0;")],
    "three flops": [("  logic rst_sync;\n", "  logic rst_sync;\n  logic rst_late;\n"),
                    ("      rst_meta <= 1'b1;\n", "      rst_meta <= 1'b1;\n      rst_late <= 1'b1;\n"),
                    ("      rst_meta <= 1'b0;\n", "      rst_late <= 1'b0;\n      rst_meta <= rst_late;\n")],
}


@pytest.mark.parametrize("synchronizer", SYNCHRONIZERS)
def test_sample_zero_off_by_one_edge_fails(copy, synchronizer):
    for old, new in SYNCHRONIZERS[synchronizer]:
        edit(copy / RTL, old, new)
    result = run_bench(copy)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0


# ---------------------------------------------------------------------------
# Failures of the script
# ---------------------------------------------------------------------------

def test_missing_figure_fails(copy):
    edit(copy / BENCH, '$display("unknown_outputs = %0d", unknown_outputs);', "")
    result = run_bench(copy)
    assert result.returncode != 0
    assert "no unknown_outputs" in result.stderr


def test_missing_model_fails(copy):
    (copy / MODEL).unlink()
    assert run_bench(copy).returncode != 0


def test_compile_error_fails(copy):
    edit(copy / RTL, "endmodule", "")
    result = run_bench(copy)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unset_folder_fails(copy):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", str(SCRIPT)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
