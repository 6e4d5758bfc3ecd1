# ---------------------------------------------------------------------------
# test_trim.py  Trim search of trim/trim.tcl on known offset curves
# ---------------------------------------------------------------------------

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
