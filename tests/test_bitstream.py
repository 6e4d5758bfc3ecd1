# ---------------------------------------------------------------------------
# test_bitstream.py  Tests of the modulator bench measurements
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import (  # noqa: E402
    WaveformError,
    crossings,
    d_edge_timing,
    decisions,
    dc_error_pct,
    first_reach,
    measure_run,
    read_waveforms,
    release_time,
    settle_time,
    sinc2_weights,
    startup_edges,
    supply_points,
    weighted_mean,
    window_mean,
)

CASES = ROOT / "tests" / "cases"

# ---------------------------------------------------------------------------
# Synthetic run
# ---------------------------------------------------------------------------

VDD            = 1.8
PERIOD         = 500e-9
FIRST_EDGE     = 0.45e-6
RAMP           = 1e-6
T90            = 0.9e-6
EDGE_TIME      = 2e-9
D_DELAY        = 60e-9
CM_LEVEL       = 0.9
CM_MOVE        = 5e-9
EDGES          = 152
RUN_END        = FIRST_EDGE + (EDGES - 1) * PERIOD + 200e-9

POWER_BASE     = 0.4e-3
POWER_CLOCKED  = 0.2e-3
POWER_SLOPE    = 10.0
POWER_ORIGIN   = 40e-6
POWER_BUMPS    = ((2e-6, 4e-6, 5e-3), (74.2e-6, 75e-6, 5e-3))

# The internal reset rises with the supply and falls just after edge 3, as
# the synchronizer releases it, so decision 0 is edge 4. Only edge 0 comes
# before t90, so start-up cycles begin at edge 1.
RELEASE_EDGE   = 3
RELEASE_DELAY  = 0.8e-9
RELEASE        = FIRST_EDGE + RELEASE_EDGE * PERIOD + RELEASE_DELAY
FIRST_DECISION = RELEASE_EDGE + 1
FIRST_CYCLE    = 1

# Outer quarters high and middle half low, which flat weights read as zero.
# A falling edge (1.7 us) leads decision 0 (2.45 us), so a falling-edge
# sampler is one decision late and changes the mean, and so does a count
# that starts at the reset's rise during the ramp.
WINDOW_BITS    = np.concatenate((np.ones(32), -np.ones(64), np.ones(32)))
WINDOW_MEAN    = -2048 / 4160

STANDARD_NAMES = ("time", "v(supply)", "v(clk)", "v(d)", "v(reset)", "v(cm1)", "v(cm2)",
                  "v(power)")


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def default_bits():
    bits = np.ones(EDGES)
    bits[FIRST_DECISION:FIRST_DECISION + 16] = -1
    bits[FIRST_DECISION + 16:FIRST_DECISION + 144] = WINDOW_BITS
    bits[FIRST_DECISION + 144::2] = -1
    return bits


def pwl(points):
    times, values = zip(*points)
    return np.array(times), np.array(values, dtype=float)


def clock_points():
    points = [(0.0, 0.0)]
    for k in range(EDGES):
        rise, fall = edge_time(k), edge_time(k) + PERIOD / 2
        points += [(rise - EDGE_TIME / 2, 0.0), (rise + EDGE_TIME / 2, VDD),
                   (fall - EDGE_TIME / 2, VDD), (fall + EDGE_TIME / 2, 0.0)]
    return points


def bitstream_points(bits):
    def level(bit):
        return VDD if bit > 0 else 0.0

    points = [(0.0, level(bits[0]))]
    for k in range(1, EDGES):
        change = edge_time(k) - PERIOD / 2 + D_DELAY
        points += [(change, level(bits[k - 1])), (change + EDGE_TIME, level(bits[k]))]
    return points


def common_mode_points(offsets):
    cycles = EDGES - 1 - FIRST_CYCLE
    values = [CM_LEVEL + (offsets[j] if j < len(offsets) else 0.0) for j in range(cycles)]
    points = [(0.0, 0.0), (edge_time(FIRST_CYCLE), 0.0)]
    for j, value in enumerate(values):
        points += [(edge_time(FIRST_CYCLE + j) + CM_MOVE, value),
                   (edge_time(FIRST_CYCLE + j + 1), value)]
    return points


def power_points():
    points = [(0.0, 0.0)]
    for start, stop, height in POWER_BUMPS:
        points += [(start - 1e-9, 0.0), (start, height), (stop, height), (stop + 1e-9, 0.0)]
    return points


def reset_points(release=RELEASE, stuck=False):
    if stuck:
        return [(0.0, 0.0), (RAMP, VDD)]
    return [(0.0, 0.0), (RAMP, VDD), (release, VDD), (release + EDGE_TIME, 0.0)]


def make_run(folder, bits=None, cm1=(), cm2=(), names=STANDARD_NAMES, order=None,
             extra=False, stuck_clock=False, dead_supply=False, reset=None, seed=1):
    """Write a modulator.txt with ngspice wrdata layout and uneven steps."""
    bits = default_bits() if bits is None else bits
    shapes = {
        "supply": pwl([(0.0, 0.0), (RAMP, 0.0 if dead_supply else VDD)]),
        "clk":    pwl([(0.0, 0.0)] if stuck_clock else clock_points()),
        "d":      pwl(bitstream_points(bits)),
        "reset":  pwl(reset or reset_points()),
        "cm1":    pwl(common_mode_points(cm1)),
        "cm2":    pwl(common_mode_points(cm2)),
        "bumps":  pwl(power_points()),
    }

    # grid with every breakpoint plus random steps, as a simulator writes
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-9, 40e-9, int(RUN_END / 3e-9))
    random_points = np.cumsum(steps)
    grid = np.concatenate([random_points[random_points < RUN_END], [0.0, RUN_END]]
                          + [times for times, _ in shapes.values()])
    grid = np.unique(np.round(grid[grid <= RUN_END], 15))

    def sample(key):
        times, values = shapes[key]
        return np.interp(grid, times, values)

    clk = sample("clk")
    power = (POWER_BASE + POWER_CLOCKED * clk / VDD
             + POWER_SLOPE * (grid - POWER_ORIGIN) + sample("bumps"))
    columns = [grid, sample("supply"), clk, sample("d"), sample("reset"), sample("cm1"),
               sample("cm2"), power]
    names = list(names)
    if extra:
        columns.append(np.full(grid.size, 0.45))
        names.append("v(vinp)")
    order = order or range(len(columns))
    table = np.column_stack([columns[i] for i in order])
    header = " ".join(f"{names[i]:<22}" for i in order)

    path = Path(folder) / "modulator.txt"
    np.savetxt(path, table, fmt="%.15e", delimiter="   ", header=header, comments=" ")
    return path


def expected_power_mw():
    start = edge_time(FIRST_DECISION + 15)
    stop = edge_time(FIRST_DECISION + 143)
    middle = (start + stop) / 2
    return 1e3 * (POWER_BASE + POWER_CLOCKED / 2 + POWER_SLOPE * (middle - POWER_ORIGIN))


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path)


# ---------------------------------------------------------------------------
# Edges and levels
# ---------------------------------------------------------------------------

def test_crossings_interpolate_rising_only():
    time = np.array([0.0, 1.0, 3.0, 4.0, 4.5, 7.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, values, 1.0) == pytest.approx([2.0])
    assert crossings(time, values, 1.0, rising=False) == pytest.approx([4.25])


def test_first_reach_interpolates():
    time = np.array([0.0, 0.2, 1.0, 2.0])
    values = np.array([0.0, 0.2, 1.0, 1.0])
    assert first_reach(time, values, 0.9) == pytest.approx(0.9)
    assert first_reach(time, values, 1.5) is None


def test_supply_points(run):
    waves = read_waveforms(run)
    supply = supply_points(waves["time"], waves["supply"])
    assert supply.vdd == pytest.approx(VDD)
    assert supply.t90 == pytest.approx(T90, abs=1e-12)


# ---------------------------------------------------------------------------
# Reset release
# ---------------------------------------------------------------------------

def test_release_is_the_fall(run):
    # the reset crosses half the supply rising at 0.5 us and falling here
    waves = read_waveforms(run)
    release = release_time(waves["time"], waves["reset"], VDD)
    assert release == pytest.approx(RELEASE + EDGE_TIME / 2, abs=1e-12)


@pytest.mark.parametrize("points, problem", [
    (reset_points(stuck=True),                          "never falls"),
    ([(0.0, 0.0), (RAMP, 0.0)],                         "never falls"),
    (reset_points() + [(20e-6, 0.0), (20.001e-6, VDD), (30e-6, VDD), (30.001e-6, 0.0)],
     "falls 2 times"),
    (reset_points() + [(20e-6, 0.0), (20.001e-6, VDD)], "high again at the end"),
])
def test_release_fails(tmp_path, points, problem):
    waves = read_waveforms(make_run(tmp_path, reset=points))
    with pytest.raises(WaveformError, match=re.escape(problem)):
        release_time(waves["time"], waves["reset"], VDD)


# ---------------------------------------------------------------------------
# Bitstream
# ---------------------------------------------------------------------------

def test_decisions_count_from_release(run):
    waves = read_waveforms(run)
    edges, bits = decisions(waves["time"], waves["clk"], waves["d"], VDD, RELEASE)
    expected = [edge_time(k) for k in range(FIRST_DECISION, EDGES)]
    assert edges == pytest.approx(expected, abs=1e-12)
    assert np.array_equal(bits, default_bits()[FIRST_DECISION:])


@pytest.mark.parametrize("offset, first", [(-3e-9, RELEASE_EDGE), (3e-9, RELEASE_EDGE + 1)])
def test_decision_zero_is_first_edge_after_release(tmp_path, offset, first):
    # a release just before an edge makes that edge decision 0
    release = edge_time(RELEASE_EDGE) + offset
    path = make_run(tmp_path, reset=reset_points(release))
    figures = measure_run(path, 0.0)
    assert figures.release_s == pytest.approx(release + EDGE_TIME / 2, abs=1e-12)
    assert figures.window_s[0] == pytest.approx(edge_time(first + 15), abs=1e-12)


def test_decision_taken_before_edge():
    # D flips on the rising edge itself and must read as the level before it
    time = np.array([0.0, 99e-9, 100e-9, 100.5e-9, 101e-9, 200e-9])
    clk = np.array([0.0, 0.0, 0.9, 1.35, 1.8, 1.8])
    d = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
    edges, bits = decisions(time, clk, d, 1.8, 0.0)
    assert edges == pytest.approx([100e-9])
    assert list(bits) == [1]


def test_sinc2_weights():
    weights = sinc2_weights(128)
    assert weights.sum() == 4160
    assert list(weights[:3]) == [1, 2, 3]
    assert list(weights[62:66]) == [63, 64, 64, 63]
    assert weights[-1] == 1


def test_weighted_mean_skips_and_weights():
    bits = np.concatenate((np.ones(16), WINDOW_BITS, np.ones(5)))
    assert weighted_mean(bits) == pytest.approx(WINDOW_MEAN, abs=1e-12)
    assert weighted_mean(-bits) == pytest.approx(-WINDOW_MEAN, abs=1e-12)


def test_weighted_mean_too_few():
    with pytest.raises(WaveformError, match="144"):
        weighted_mean(np.ones(143))


@pytest.mark.parametrize("mean, vin, error", [
    (-0.5, -0.45, 0.0),
    (0.5, -0.45, 100.0),
    (0.25, 0.45, 25.0),
    (0.01, 0.0, 1.0),
])
def test_dc_error_pct(mean, vin, error):
    assert dc_error_pct(mean, vin) == pytest.approx(error, abs=1e-9)


# ---------------------------------------------------------------------------
# Window averages
# ---------------------------------------------------------------------------

def test_window_mean_uneven_grid():
    time = np.array([0.0, 0.1, 0.7, 1.0, 2.5, 4.0])
    values = 3.0 + 2.0 * time
    assert window_mean(time, values, 0.4, 3.0) == pytest.approx(3.0 + 2.0 * 1.7)


def test_power_window_and_average(run):
    figures = measure_run(run, -0.45)
    start, stop = figures.window_s
    assert start == pytest.approx(edge_time(FIRST_DECISION + 15), abs=1e-12)
    assert stop == pytest.approx(edge_time(FIRST_DECISION + 143), abs=1e-12)
    assert figures.power_mw == pytest.approx(expected_power_mw(), rel=1e-9)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_cycle_end(cycle):
    return edge_time(FIRST_CYCLE + cycle + 1) - T90


def test_startup_edges_follow_t90(run):
    waves = read_waveforms(run)
    edges = startup_edges(waves["time"], waves["clk"], VDD, T90)
    assert edges[0] == pytest.approx(edge_time(FIRST_CYCLE), abs=1e-12)
    assert edges.size == EDGES - FIRST_CYCLE


@pytest.mark.parametrize("offsets, cycle", [
    ([], 3),
    ([0.015] * 20, 3),
    ([0.100] * 10, 13),
    ([-0.100] * 6, 9),
    ([0.025] * 10, 10),
    ([0.060] * 40, 42),
])
def test_settle_time(tmp_path, offsets, cycle):
    waves = read_waveforms(make_run(tmp_path, cm1=offsets))
    edges = startup_edges(waves["time"], waves["clk"], VDD, T90)
    result = settle_time(waves["time"], waves["cm1"], edges, T90)
    assert result.settled
    assert result.reference == pytest.approx(CM_LEVEL, abs=1e-9)
    assert result.seconds == pytest.approx(startup_cycle_end(cycle), abs=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_startup_takes_slower_ota(tmp_path, swap):
    slow, fast = [0.100] * 10, [-0.100] * 6
    cm1, cm2 = (fast, slow) if swap else (slow, fast)
    figures = measure_run(make_run(tmp_path, cm1=cm1, cm2=cm2), 0.0)
    slower, faster = ("cm2", "cm1") if swap else ("cm1", "cm2")
    assert figures.startup_us == pytest.approx(1e6 * startup_cycle_end(13), abs=1e-6)
    assert figures.settling[slower].seconds == pytest.approx(startup_cycle_end(13), abs=1e-12)
    assert figures.settling[faster].seconds == pytest.approx(startup_cycle_end(9), abs=1e-12)


@pytest.mark.parametrize("offsets", [
    [0.003 * j for j in range(EDGES)],
    [0.050 * (-1) ** (j // 8) for j in range(EDGES)],
])
@pytest.mark.parametrize("swap", [False, True])
def test_unsettled_reports_run_length(tmp_path, offsets, swap):
    cm1, cm2 = ([], offsets) if swap else (offsets, [])
    figures = measure_run(make_run(tmp_path, cm1=cm1, cm2=cm2), 0.0)
    assert not figures.settling["cm2" if swap else "cm1"].settled
    assert figures.settling["cm1" if swap else "cm2"].settled
    assert figures.startup_us == pytest.approx(1e6 * (RUN_END - T90), abs=1e-6)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def test_measure_run_dc_error(run):
    figures = measure_run(run, -0.45)
    assert figures.release_s == pytest.approx(RELEASE + EDGE_TIME / 2, abs=1e-12)
    assert figures.mean == pytest.approx(WINDOW_MEAN, abs=1e-12)
    assert figures.ideal == pytest.approx(-0.5)
    assert figures.error_pct == pytest.approx(100 * (WINDOW_MEAN + 0.5), abs=1e-9)


@pytest.mark.parametrize("names", [
    STANDARD_NAMES,
    ("TIME", "V(SUPPLY)", "V(CLK)", "V(D)", "V(RESET)", "V(CM1)", "V(CM2)", "POWER"),
    ("time", "supply", "clk", "d", "reset", "cm1", "cm2", "power"),
    ("time", "v(supply)", "v(clk)", "v(d)", "reset", "v(cm1)", "v(cm2)", "power"),
])
def test_column_spellings(tmp_path, names):
    path = make_run(tmp_path, names=names, order=[6, 0, 3, 8, 1, 7, 2, 5, 4], extra=True)
    figures = measure_run(path, -0.45)
    assert figures.mean == pytest.approx(WINDOW_MEAN, abs=1e-12)
    assert figures.power_mw == pytest.approx(expected_power_mw(), rel=1e-9)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def truncate(path, fraction, whole_lines=True):
    text = path.read_text()
    cut = text.rindex("\n", 0, int(len(text) * fraction)) + 1

    # part of the next row, as a simulator killed mid-write leaves it
    if not whole_lines:
        cut += 40
    path.write_text(text[:cut])
    return path


def write_text(folder, text):
    path = folder / "modulator.txt"
    path.write_text(text)
    return path


HEADER = " ".join(STANDARD_NAMES) + "\n"


@pytest.mark.parametrize("build, problem", [
    (lambda folder: folder / "modulator.txt",                   "file not found"),
    (lambda folder: write_text(folder, ""),                     "file is empty"),
    (lambda folder: write_text(folder, " \n\n"),                "file is empty"),
    (lambda folder: write_text(folder, HEADER),                 "too few data rows (0)"),
    (lambda folder: write_text(folder, HEADER + "0 " * 8),      "too few data rows (1)"),
    (lambda folder: write_text(folder, "0 1.8\n1e-9 1.8\n"),    "a header of vector names"),
    (lambda folder: write_text(folder, " time v(supply)\n0 0\n1e-9 0\n"),
     "missing column v(clk), v(d), v(reset), v(cm1), v(cm2), v(power)"),
    (lambda folder: write_text(folder, HEADER + "1e-9 0 0 0 0 0 0 0\n0 0 0 0 0 0 0 0\n"),
     "time is not monotonic"),
    (lambda folder: truncate(make_run(folder), 0.4),            "rising clk edges after the reset release"),
    (lambda folder: truncate(make_run(folder), 0.6, False),     "values, the header names 8"),
    (lambda folder: make_run(folder, dead_supply=True),         "supply never reaches 90%"),
    (lambda folder: make_run(folder, stuck_clock=True),         "0 rising clk edges"),
    (lambda folder: make_run(folder, reset=reset_points(stuck=True)), "internal reset never falls"),
])
def test_bad_input_fails(tmp_path, build, problem):
    path = build(tmp_path)
    with pytest.raises(WaveformError, match=re.escape(problem)) as caught:
        measure_run(path, 0.0)
    assert str(caught.value).startswith(str(path))
    assert isinstance(caught.value, ValueError)


def test_committed_missing_column():
    path = CASES / "missing_power.txt"
    with pytest.raises(WaveformError, match=r"missing column v\(power\)"):
        read_waveforms(path)


def test_committed_garbled_token():
    path = CASES / "garbled.txt"
    with pytest.raises(WaveformError, match="line 4 has non-numeric value"):
        read_waveforms(path)


def test_non_finite_value(tmp_path):
    path = tmp_path / "modulator.txt"
    path.write_text(" ".join(STANDARD_NAMES) + "\n" + "0 0 0 0 0 0 0 0\n" + "1e-9 nan 0 0 0 0 0 0\n")
    with pytest.raises(WaveformError, match="line 3 has non-numeric value 'nan'"):
        read_waveforms(path)


# ---------------------------------------------------------------------------
# Report of the modulator bench
# ---------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "benches"))
import modulator as bench  # noqa: E402


def figures_of(lines):
    return [tuple(line.split(" = ")) for line in lines if " = " in line]


def test_report_prints_figures(tmp_path):
    make_run(tmp_path, cm1=[0.100] * 10, cm2=[-0.100] * 6)
    figures = measure_run(tmp_path / "modulator.txt", -0.45)
    assert bench.warnings(figures) == []
    pairs = figures_of(bench.report(figures, -0.45, WINDOW_MEAN + 0.004))
    assert [name for name, _ in pairs] == ["error_pct", "power_mw", "startup_us",
                                           "model_difference_pct"]
    values = dict(pairs)
    assert float(values["error_pct"]) == pytest.approx(100 * (WINDOW_MEAN + 0.5), rel=1e-5)
    assert float(values["power_mw"]) == pytest.approx(expected_power_mw(), rel=1e-5)
    assert float(values["startup_us"]) == pytest.approx(1e6 * startup_cycle_end(13), rel=1e-5)
    assert float(values["model_difference_pct"]) == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("model_mean, difference", [(-0.2, 0.2), (0.2, 0.2)])
def test_model_difference_either_side(tmp_path, model_mean, difference):
    make_run(tmp_path, cm1=[0.100] * 10, cm2=[-0.100] * 6)
    figures = measure_run(tmp_path / "modulator.txt", 0.0)
    values = dict(figures_of(bench.report(figures, 0.0, figures.mean + model_mean)))
    assert float(values["model_difference_pct"]) == pytest.approx(100 * difference, rel=1e-6)


def test_report_unsettled_is_warned(tmp_path):
    make_run(tmp_path, cm2=[0.003 * j for j in range(EDGES)])
    figures = measure_run(tmp_path / "modulator.txt", 0.45)
    assert any("cm2 common mode did not settle" in line for line in bench.warnings(figures))
    values = dict(figures_of(bench.report(figures, 0.45, 0.5)))
    assert float(values["startup_us"]) == pytest.approx(1e6 * (RUN_END - T90), rel=1e-5)


def test_bad_file_fails(tmp_path):
    (tmp_path / "modulator.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(WaveformError, match="non-numeric"):
        measure_run(tmp_path / "modulator.txt", 0.0)
    with pytest.raises(WaveformError, match="file not found"):
        measure_run(tmp_path / "none.txt", 0.0)


@pytest.mark.parametrize("text, problem", [
    (None,   "SIGNOFF_VIN is not set"),
    ("half", "not a number"),
    ("nan",  "not a number"),
])
def test_setting_fails(monkeypatch, text, problem):
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_VIN", text)
    with pytest.raises(bench.blocks.BlockError, match=problem):
        bench.setting("SIGNOFF_VIN")


def test_command_without_environment_fails():
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "modulator.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_cycle_common_modes_follow_the_run(tmp_path):
    make_run(tmp_path, cm1=[0.100] * 10, cm2=[-0.100] * 6)
    means = bench.cycle_common_modes(read_waveforms(tmp_path / "modulator.txt"))
    assert set(means) == {"cm1", "cm2"}
    assert len(means["cm1"]) == len(means["cm2"]) > 100
    assert means["cm1"][-1] == pytest.approx(CM_LEVEL, abs=1e-3)


# ---------------------------------------------------------------------------
# D edges against the falling CLK edges
# ---------------------------------------------------------------------------

def edge_waves(d_changes, cycles=8, step=0.1e-9):
    """CLK from 0 with 1 ns edges and D toggling at the times given."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clk = np.clip((phase + 0.5e-9) / 1e-9, 0, 1) * VDD
    clk = np.where(phase > PERIOD / 2 - 0.5e-9,
                   np.clip((PERIOD / 2 + 0.5e-9 - phase) / 1e-9, 0, 1) * VDD, clk)
    level = np.zeros_like(time)
    for change in d_changes:
        level = np.where(time >= change, 1 - level, level)
    return time, clk, level * VDD


def fall(k):
    return k * PERIOD + PERIOD / 2


def test_d_edges_after_falls_are_on_time():
    time, clk, d = edge_waves([fall(1) + 2e-9, fall(3) + 3e-9, fall(4) + 9e-9])
    timing = d_edge_timing(time, clk, d, VDD, 0.0)
    assert (timing.edges, timing.late) == (3, 0)
    assert timing.latest_s == pytest.approx(9e-9, abs=0.2e-9)


def test_d_edge_in_the_precharge_is_late():
    # 12 ns after a rising edge, as the hold latch failed, and one 12 ns
    # after a fall, just outside the window
    time, clk, d = edge_waves([fall(1) + 2e-9, 2 * PERIOD + 12e-9, fall(3) + 12e-9])
    timing = d_edge_timing(time, clk, d, VDD, 0.0)
    assert (timing.edges, timing.late) == (3, 2)
    assert timing.latest_s == pytest.approx(PERIOD / 2 + 12e-9, abs=0.2e-9)


def test_d_edges_after_rising_clk_are_all_late():
    time, clk, d = edge_waves([k * PERIOD + 2e-9 for k in (1, 2, 3, 4)])
    assert d_edge_timing(time, clk, d, VDD, 0.0).late == 4


def test_d_edge_before_the_fall_is_late():
    time, clk, d = edge_waves([fall(2) - 2e-9])
    timing = d_edge_timing(time, clk, d, VDD, 0.0)
    assert timing.late == 1
    assert timing.latest_s == pytest.approx(PERIOD - 2e-9, abs=0.2e-9)


def test_d_edges_before_start_are_not_counted():
    time, clk, d = edge_waves([0.1e-6, fall(2) + 2e-9])
    assert d_edge_timing(time, clk, d, VDD, 0.2e-6).edges == 1


def test_d_edges_without_clock_fail():
    time, _, d = edge_waves([fall(1) + 2e-9])
    with pytest.raises(WaveformError, match="clk never falls"):
        d_edge_timing(time, np.zeros_like(time), d, VDD, 0.0)


def test_edge_report_prints_the_count(tmp_path):
    make_run(tmp_path)
    lines = bench.edge_report(read_waveforms(tmp_path / "modulator.txt"))
    # the synthetic run moves D 60 ns after every falling edge
    late = int(dict(figures_of(lines))["late_d_edges"])
    assert late > 4
    assert lines[0].startswith(f"d edges {late} from t90, latest 61.")
