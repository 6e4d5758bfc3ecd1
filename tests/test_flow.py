# ---------------------------------------------------------------------------
# test_flow.py  Tests of the decimator flow report parsing
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import ReportError, route_violations, worst_slack  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST  = ROOT / "benches" / "decimator_flow_post.py"
RUN   = Path("sky130hd") / "sinc3_decimator" / "base"

SLOW       = (CASES / "flow_slack_slow.txt").read_text()
FAST       = (CASES / "flow_slack_fast.txt").read_text()
CLEAN_LOG  = (CASES / "flow_route_clean.log").read_text()
TWO_LOG    = (CASES / "flow_route_two.log").read_text()
TWO_REPORT = (CASES / "flow_route_two.rpt").read_text()


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_setup_from_slow_corner():
    assert worst_slack(SLOW, "slow", "setup") == pytest.approx(227.2926, abs=1e-6)


def test_hold_from_fast_corner():
    assert worst_slack(FAST, "fast", "hold") == pytest.approx(0.0945, abs=1e-6)


def test_setup_and_hold_are_not_exchanged():
    assert worst_slack(SLOW, "slow", "hold") == pytest.approx(0.8133, abs=1e-6)
    assert worst_slack(FAST, "fast", "setup") == pytest.approx(241.2475, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = SLOW.replace("worst slack max 227.2926", "worst slack max -1.5000")
    assert worst_slack(text, "slow", "setup") == pytest.approx(-1.5)


@pytest.mark.parametrize("text, corner", [(FAST, "slow"), (SLOW, "fast")])
def test_swapped_corner_fails(text, corner):
    with pytest.raises(ReportError, match="corner"):
        worst_slack(text, corner, "setup")


@pytest.mark.parametrize("liberty", ["sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                     "sky130_fd_sc_hd__tt_025C_1v80.lib",
                                     "nokit__ss_100C_1v60.lib"])
def test_slow_report_with_other_liberty_fails(liberty):
    text = SLOW.replace("sky130_fd_sc_hd__ss_100C_1v60.lib", liberty)
    with pytest.raises(ReportError, match="not a slow corner view"):
        worst_slack(text, "slow", "setup")


@pytest.mark.parametrize("line", ["corner slow\n",
                                  "liberty sky130_fd_sc_hd__ss_100C_1v60.lib\n",
                                  "worst slack max 227.2926\n"])
def test_missing_line_fails(line):
    with pytest.raises(ReportError):
        worst_slack(SLOW.replace(line, ""), "slow", "setup")


def test_repeated_section_fails():
    with pytest.raises(ReportError, match="one"):
        worst_slack(SLOW + SLOW, "slow", "setup")


@pytest.mark.parametrize("value", ["22x.29", "INF", "-INF", "nan", ""])
def test_garbled_slack_fails(value):
    text = SLOW.replace("worst slack max 227.2926", f"worst slack max {value}")
    with pytest.raises(ReportError):
        worst_slack(text, "slow", "setup")


def test_empty_report_fails():
    with pytest.raises(ReportError):
        worst_slack("", "fast", "hold")


# ---------------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------------

def test_clean_route_reads_last_iteration():
    assert route_violations(CLEAN_LOG, "") == 0


def test_late_violations_are_not_hidden_by_an_earlier_zero():
    assert route_violations(TWO_LOG, TWO_REPORT) == 2


def test_log_and_report_must_agree():
    with pytest.raises(ReportError, match="lists 2"):
        route_violations(CLEAN_LOG, TWO_REPORT)
    with pytest.raises(ReportError, match="lists 0"):
        route_violations(TWO_LOG, "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in CLEAN_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no final"):
        route_violations(log, "")


def test_garbled_count_fails():
    with pytest.raises(ReportError, match="unread count"):
        route_violations(CLEAN_LOG.replace("violations = 0.", "violations = O."), "")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unread"):
        route_violations(CLEAN_LOG, "Segmentation fault\n")


# ---------------------------------------------------------------------------
# Bench script
# ---------------------------------------------------------------------------

def work_folder(folder, route_log=CLEAN_LOG, route_report=""):
    (folder / "logs" / RUN).mkdir(parents=True)
    (folder / "reports" / RUN).mkdir(parents=True)
    (folder / "slack_slow.rpt").write_text(SLOW)
    (folder / "slack_fast.rpt").write_text(FAST)
    (folder / "logs" / RUN / "5_2_route.log").write_text(route_log)
    (folder / "reports" / RUN / "5_route_drc.rpt").write_text(route_report)
    return folder


def run_post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)],
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    result = run_post(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 227.2926",
                                          "hold_slack_ns = 0.0945",
                                          "route_violations = 0"]


def test_post_counts_violations(tmp_path):
    result = run_post(work_folder(tmp_path, TWO_LOG, TWO_REPORT))
    assert result.returncode == 0, result.stderr
    assert "route_violations = 2" in result.stdout.splitlines()


@pytest.mark.parametrize("name", ["slack_slow.rpt", "slack_fast.rpt",
                                  str(Path("logs") / RUN / "5_2_route.log"),
                                  str(Path("reports") / RUN / "5_route_drc.rpt")])
def test_post_fails_on_missing_file(tmp_path, name):
    folder = work_folder(tmp_path)
    (folder / name).unlink()
    result = run_post(folder)
    assert result.returncode == 1
    assert result.stdout == ""


def test_post_fails_on_exchanged_reports(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "slack_slow.rpt").write_text(FAST)
    (folder / "slack_fast.rpt").write_text(SLOW)
    result = run_post(folder)
    assert result.returncode == 1
    assert result.stdout == ""
