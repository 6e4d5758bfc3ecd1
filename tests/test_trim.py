# ---------------------------------------------------------------------------
# test_trim.py  Trim search of trim/trim.tcl on known offset curves
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "trim" / "trim.tcl"

# A linear trip-point curve, trip(code) = start + step * code in mV, with a
# sign callback that reports the output sign for a shorted input and an
# offset callback that returns minus the trip point.
HARNESS = r"""
source {%(trim)s}
set start %(start)s
set step  %(step)s
set bends {%(bends)s}
proc trip {code} {
    global start step bends
    set value [expr {$start + $step * $code}]
    if {[dict exists $bends $code]} {
        set value [expr {$value + [dict get $bends $code]}]
    }
    return $value
}
proc sign {code} { expr {[trip $code] < 0 ? 1 : -1} }
proc offset {codes} {
    set result [dict create]
    foreach code $codes { dict set result $code [expr {-[trip $code]}] }
    return $result
}
set result [trim::search sign offset {0 15 16 31}]
puts "[dict get $result code] [dict get $result searched]"
"""


def search(start, step=0.516, bends=""):
    script = HARNESS % {"trim": TRIM, "start": start, "step": step, "bends": bends}
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    chosen, searched = (int(word) for word in run.stdout.split())
    return chosen, searched


def best_code(start, step=0.516):
    return min(range(32), key=lambda code: abs(start + step * code))


@pytest.mark.parametrize("start", [-8.3, -8.0, -4.1, -0.2, 0.3])
def test_search_finds_smallest_trip(start):
    chosen, _ = search(start)
    assert chosen == best_code(start)


@pytest.mark.parametrize("start, expected", [(-20.0, 31), (5.0, 0)])
def test_search_saturates_at_the_range_ends(start, expected):
    chosen, _ = search(start)
    assert chosen == expected


@pytest.mark.parametrize("start, searched, chosen", [
    # trip(9) = -0.1, trip(10) = +0.4: the last code below zero is kept
    (-4.744, 9, 9),
    # trip(9) = -0.4, trip(10) = +0.1: the next code is closer
    (-5.044, 9, 10),
])
def test_final_choice_in_both_orders(start, searched, chosen):
    assert search(start) == (chosen, searched)


def test_garbled_number_fails():
    script = (f"source {{{TRIM}}}\n"
              "if {[catch {bench::number {1.2.3} offset} message]} {puts stderr $message; exit 1}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no number read for offset" in run.stderr


def test_missing_offset_fails():
    script = (f"source {{{TRIM}}}\n"
              "proc sign {code} { return -1 }\n"
              "proc offset {codes} { return [dict create] }\n"
              "if {[catch {trim::search sign offset} message]} {puts stderr $message; exit 1}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no offset returned for code 0" in run.stderr


# ---------------------------------------------------------------------------
# Decks written by the transistor bench
# ---------------------------------------------------------------------------
DECKS = ROOT / "tests" / "trim_decks.tcl"
GOLDEN = ROOT / "tests" / "cases" / "trim_decks.txt"


def test_generated_decks_unchanged():
    run = subprocess.run(["tclsh", str(DECKS)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    expected = GOLDEN.read_text().split("\n", 1)[1]
    assert run.stdout == expected


def test_step_block_has_one_form():
    script = (f"source {{{TRIM}}}\n"
              "puts -nonewline [bench::step {  } middle settle out]\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == ("  alter vdiff dc = $&middle\n"
                          "  let t = t + settle*tclk\n"
                          "  delete all\n"
                          "  stop when time ge $&t\n"
                          "  resume\n"
                          "  let n = length(time) - 1\n"
                          "  let out = v(outp)[n] - v(outn)[n]\n")


# ---------------------------------------------------------------------------
# Model mode on the real model
# ---------------------------------------------------------------------------

# ideal loop capacitors, farads
CAPACITORS = ("cs1 2e-12 ci1 8e-12 cg 25.6e-15 cs2 0.125e-12 ci2 0.5e-12 "
              "cu 25e-15 c1 200e-15 c2 399.68e-15")

MODEL_HARNESS = r"""
source {%(trim)s}
set values [dict create %(capacitors)s offset_mid %(mid)s trim_slope %(slope)s \
                temp 27 noise 1 seed 1]
foreach name {%(drop)s} { dict unset values $name }
set model::pedestal %(pedestal)s
if {[catch {
    model::setup {%(folder)s} [model::write_params {%(folder)s/params.txt} $values]
    %(body)s
} message]} {
    puts stderr $message
    exit 1
}
"""

SEARCH = 'set result [trim::search model::sign model::offsets]\n' \
         'puts "result [dict get $result code] [dict get $result searched]"'


def model_run(folder, body=SEARCH, mid=3e-3, slope=-0.45e-3, pedestal=1e-3, drop="", env=None):
    script = MODEL_HARNESS % {"trim": TRIM, "capacitors": CAPACITORS, "mid": mid, "slope": slope,
                              "drop": drop, "pedestal": pedestal, "folder": folder, "body": body}
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=env)


def model_search(folder, **settings):
    run = model_run(folder, **settings)
    assert run.returncode == 0, run.stderr
    words = run.stdout.split("result ")[-1].split()
    return int(words[0]), int(words[1])


def model_reading(folder, offset, pedestal):
    body = 'puts "reading [model::offset 16]"'
    run = model_run(folder, body=body, mid=offset, slope=0.0, pedestal=pedestal)
    assert run.returncode == 0, run.stderr
    return float(run.stdout.split("reading ")[-1])


def test_model_offset_convention(tmp_path):
    # output proportional to vin + offset: a positive offset reads positive
    assert model_reading(tmp_path, 2e-3, 1e-3) == pytest.approx(2.0, abs=0.03)
    assert model_reading(tmp_path, -2e-3, 1e-3) == pytest.approx(-2.0, abs=0.03)


# offset(code) = mid + slope (code - 15.5) crosses zero at 22.17 and 8.83
@pytest.mark.parametrize("mid, chosen, searched", [(3e-3, 22, 22), (-3e-3, 9, 8)])
def test_model_search_finds_the_code(tmp_path, mid, chosen, searched):
    assert model_search(tmp_path, mid=mid) == (chosen, searched)


def test_model_search_agrees_with_the_linear_search(tmp_path):
    # the same curve as trip points for the transistor-mode harness
    mid, slope = 1.3e-3, -0.33e-3
    start = -1e3 * (mid - 15.5 * slope)
    expected, _ = search(start, step=-1e3 * slope)
    chosen, _ = model_search(tmp_path, mid=mid, slope=slope)
    assert expected == best_code(start, -1e3 * slope) == 19
    assert chosen == expected


def test_pedestal_clears_the_dead_band(tmp_path):
    # 0.1 mV sits in the dead band, which reads it at about a quarter
    with_pedestal = model_reading(tmp_path, 0.1e-3, 1e-3)
    without = model_reading(tmp_path, 0.1e-3, 0.0)
    assert with_pedestal == pytest.approx(0.1, abs=0.03)
    assert abs(without - 0.1) > 0.05


def test_missing_params_value_fails(tmp_path):
    run = model_run(tmp_path, drop="cg")
    assert run.returncode != 0
    assert "cg is missing" in run.stderr


def test_missing_offset_for_the_model_fails():
    script = (f"source {{{TRIM}}}\n"
              "if {[catch {model::values {0 1.0 15 0.1 16 -0.1} {}} message]} "
              "{puts stderr $message; exit 1}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no transistor offset at code 31" in run.stderr


def test_model_values_from_transistor_offsets():
    # offsets in mV at codes 0, 15, 16 and 31 falling by 0.5 mV per code
    script = (f"source {{{TRIM}}}\n"
              "set caps [dict create " + CAPACITORS + "]\n"
              "set values [model::values {0 8.0 15 0.5 16 0.0 31 -7.5} $caps]\n"
              "puts \"[dict get $values offset_mid] [dict get $values trim_slope]\"\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    mid, slope = (float(word) for word in run.stdout.split())
    assert mid == pytest.approx(0.25e-3)
    assert slope == pytest.approx(-0.5e-3)


def test_failing_vvp_fails(tmp_path):
    # a params file that the model refuses stops vvp
    body = ('set channel [open $model::params a]\n'
            '    puts $channel "window -1"\n'
            '    close $channel\n'
            '    model::offset 16')
    run = model_run(tmp_path, body=body)
    assert run.returncode != 0
    assert "model run at code 16 failed" in run.stderr


def test_missing_icarus_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    run = subprocess.run([shutil.which("tclsh"), "-"], input=MODEL_HARNESS % {
        "trim": TRIM, "capacitors": CAPACITORS, "mid": 0, "slope": 0, "drop": "",
        "pedestal": 1e-3, "folder": tmp_path, "body": SEARCH}, capture_output=True, text=True, env=env)
    assert run.returncode != 0
    assert "iverilog is not on the PATH" in run.stderr


@pytest.mark.parametrize("content, message", [
    ("1\n0\n1\n", "3 bits written"),
    ("1\n0\nx\n1\n", "is not 0 or 1"),
])
def test_short_or_garbled_bits_fail(tmp_path, content, message):
    bits = tmp_path / "bits.txt"
    bits.write_text(content)
    script = (f"source {{{TRIM}}}\n"
              f"if {{[catch {{model::read_bits {{{bits}}} 4}} message]}} "
              "{puts stderr $message; exit 1}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr


def test_weighted_mean_uses_triangular_weights():
    # weights 1 2 2 1: only the middle two bits high gives (2 + 2 - 1 - 1) / 6
    script = (f"source {{{TRIM}}}\n"
              "puts [model::weighted_mean {0 1 1 0}]\n"
              "puts [model::weighted_mean {1 0 0 0}]\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    first, second = (float(word) for word in run.stdout.split())
    assert first == pytest.approx(2 / 6)
    assert second == pytest.approx((1 - 2 - 2 - 1) / 6)


def test_simulate_keeps_printed_lines_whole(tmp_path):
    deck = ROOT / "tests" / "cases" / "stops_deck.sp"
    script = (f"source {{{TRIM}}}\n"
              f"set bench::folder {{{tmp_path}}}\n"
              f"set channel [open {{{deck}}}]\n"
              "set text [read $channel]\n"
              "close $channel\n"
              "puts -nonewline [bench::simulate stops $text 27]\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = [line for line in run.stdout.splitlines() if line.startswith("reading ")]
    assert found == [f"reading {k} of a block run with a line long enough to reach a buffer edge"
                     for k in range(400)]
