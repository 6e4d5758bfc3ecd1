# ---------------------------------------------------------------------------
# model_blocks.py  Block runs that set the model's parameters
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

import sys  # noqa: E402

sys.path.insert(0, str(ROOT))

from measure.capacitors import CapacitorError, capacitor_sides, side_differences  # noqa: E402
from measure.noise import NoiseError, band_rms, read_spectrum, white_density  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

TOP_LEVEL      = "modulator"
NOISE_FILE     = "ota1_noise.txt"
SHORT_CODES    = (15, 16)
CURVE_POINTS   = 4
CURVE2_POINTS  = 5

# int1_step fit: step bounds, tail band as fractions of the step, slope span
STEP_FILE      = "int1_short.txt"
STEP_RANGE_V   = (0.1, 0.6)
TAIL_BAND      = (0.2, 0.01)
TAIL_POINTS    = 20
TAIL_SCATTER   = 0.05
SETTLED_TAUS   = 3
GRID_S         = 0.25e-9
SLOPE_SPAN_S   = 1e-9

# the second integrator, references and comparator, input-referred in the
# band, as budgeted; no bench measures it
NOISE_OTHER_V  = 10e-6

ERROR_PATTERN = re.compile(
    r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
    r"|no such command|is not a valid|undefined parameter|unable to open"
    r"|^\s*\w+: too few time points|^\s*\w+: no sign change|passed a stop")


class BlockError(RuntimeError):
    """A block run that failed or printed no figure."""


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp: float
    vdd: float
    extra: dict = field(default_factory=dict)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BlockError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Environment(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                       Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                       os.environ["SIGNOFF_CORNER"], temp, vdd)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck_text(source, env, replacements=(), params=None):
    """A bench deck with the run's header and netlist in place of its own
    includes of the leaf cells. Each replacement must match one line."""
    lines = (ROOT / source).read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f'.include "{env.header}"', f'.include "{env.netlist}"']
    for name, value in (params or {}).items():
        out.append(f".param {name} = {value}")
    for line in body:
        match = re.match(r"\s*\.include\s+circuits/(\w+)\.spice\s*$", line, re.I)
        if match:
            if match.group(1) == TOP_LEVEL:
                out.append(f'.include "{ROOT / "circuits" / (TOP_LEVEL + ".spice")}"')
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    for old, new in replacements:
        count = text.count(old + "\n")
        if count != 1:
            raise BlockError(f"{source}: '{old}' found {count} times, not once")
        text = text.replace(old + "\n", new + "\n")
    return text


def simulate(env, name, text):
    """Runs one deck in the run folder and returns its log."""
    deck = env.folder / f"{name}.sp"
    log = env.folder / f"{name}.log"
    deck.write_text(text)
    # ngspice's stop messages go to its unbuffered standard error, so its
    # standard output is line-buffered to keep each printed line whole.
    with open(log, "w") as output:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=env.folder,
                                stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice stopped with status {result.returncode} on {name}, see {log}")
    match = ERROR_PATTERN.search(printed)
    if match:
        raise BlockError(f"ngspice reported '{match.group(0).strip()}' on {name}, see {log}")
    # Standard output and error are interleaved in the log, so only whole
    # temperature lines are read.
    temperatures = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+) and TNOM", printed)
    if not temperatures:
        raise BlockError(f"no analysis ran in {name}, see {log}")
    for value in temperatures:
        if abs(float(value) - env.temp) > 0.01:
            raise BlockError(f"{name} ran at {value} C, not {env.temp} C")
    return printed


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"no number for {what}: {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{what} is not finite: {text!r}")
    return value


def figure(log, pattern, what):
    matches = re.findall(pattern, log, re.M)
    if len(matches) != 1:
        raise BlockError(f"{what}: {len(matches)} readings, not 1")
    return number(matches[0], what)


# ---------------------------------------------------------------------------
# ota1: curve, offsets and noise at code 10000
# ---------------------------------------------------------------------------

@dataclass
class Ota1:
    curve: list
    offset_mid: float
    trim_slope: float
    input_capacitance: float
    noise_inband: float
    noise_white: float


def ota1_short(env):
    first, last = SHORT_CODES
    text = deck_text("benches/ota1_dc.sp", env, (
        ("let firstcode  = 0", f"let firstcode  = {first}"),
        ("let lastcode   = 31", f"let lastcode   = {last}"),
        ("let short      = 0", "let short      = 1"),
    ))
    log = simulate(env, "ota1_short", text)
    if "short mode done" not in log:
        raise BlockError("the short ota1_dc run stopped before its end")
    return read_ota1(log, env.folder / NOISE_FILE)


def read_ota1(log, noise_path):
    trips = {}
    for code in SHORT_CODES:
        trips[code] = figure(log, rf"^code {code} trip_mv (\S+)", f"trip of code {code}") / 1e3
    curve = [(0.0, 0.0)]
    for target, inputmv in re.findall(r"^curve x1_v (\S+) input_mv (\S+)", log, re.M):
        curve.append((number(inputmv, "curve input") / 1e3, number(target, "curve output")))
    if len(curve) != CURVE_POINTS + 1:
        raise BlockError(f"{len(curve) - 1} curve points, not {CURVE_POINTS}")
    curve.sort()
    outputs = [point[1] for point in curve]
    if any(b <= a for a, b in zip(outputs, outputs[1:])):
        raise BlockError(f"the curve is not monotonic: {curve}")
    capacitance = figure(log, r"^input_capacitance (\S+)", "input capacitance")
    if capacitance <= 0:
        raise BlockError(f"input capacitance {capacitance} is not positive")
    try:
        frequency, density = read_spectrum(noise_path)
        inband = band_rms(frequency, density)
        white = white_density(frequency, density)
    except NoiseError as error:
        raise BlockError(f"ota1 noise: {error}") from None
    return Ota1(curve=curve,
                offset_mid=-(trips[15] + trips[16]) / 2,
                trim_slope=-(trips[16] - trips[15]),
                input_capacitance=capacitance,
                noise_inband=inband,
                noise_white=white)


# ---------------------------------------------------------------------------
# int1_step: time constant and slew rate of the first integrator
# ---------------------------------------------------------------------------

@dataclass
class Settling:
    tau1: float
    slew1: float
    step: float
    tail_start: float
    tail_stop: float


def int1_short(env):
    text = deck_text("benches/int1_step.sp", env, (("let short      = 0", "let short      = 1"),))
    log = simulate(env, "int1_short", text)
    if "short mode done" not in log:
        raise BlockError("the short int1_step run stopped before its end")
    return read_step(log, env.folder / STEP_FILE)


def read_step(log, path):
    """Time constant from the exponential tail of x1 and slew rate from the
    steepest rise towards its final value, in the first integrating phase."""
    matches = re.findall(r"^short step start (\S+) stop (\S+) initial (\S+) final (\S+)", log, re.M)
    if len(matches) != 1:
        raise BlockError(f"int1_step: {len(matches)} step readings, not 1")
    start, stop, initial, final = (number(text, "int1_step step") for text in matches[0])
    step = final - initial
    if not STEP_RANGE_V[0] <= abs(step) <= STEP_RANGE_V[1]:
        raise BlockError(f"int1_step: step of {step:.4g} V is outside "
                         f"{STEP_RANGE_V[0]:g} to {STEP_RANGE_V[1]:g} V")
    if not start < stop:
        raise BlockError(f"int1_step: transfer ends at {stop:g} s, before its start {start:g} s")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"int1_step waveform {path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"int1_step waveform {path}: not two finite columns")
    time, x1 = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0) or time[0] > start or time[-1] < stop:
        raise BlockError(f"int1_step waveform {path}: does not cover the transfer in time order")

    # The step is read on a uniform grid to its last 2 ns, where final was
    # taken. The short run steps at most 0.5 ns there, so the grid adds no
    # detail.
    grid = np.arange(start, stop - 2e-9, GRID_S)
    wave = np.interp(grid, time, x1)
    error = (final - wave) / step

    # The bottom plates kick x1 away from its final value as the transfer
    # starts, so the steepest slope counts in the step's direction only.
    span = int(round(SLOPE_SPAN_S / GRID_S))
    slope = (wave[2 * span:] - wave[:-2 * span]) / (2 * span * GRID_S) * np.sign(step)
    steepest = int(np.argmax(slope))
    slew = float(slope[steepest])
    steepest_time = grid[steepest + span]

    # tail after the last time outside the band's upper edge
    upper, lower = TAIL_BAND
    outside = np.nonzero(np.abs(error) > upper)[0]
    if len(outside) == 0:
        raise BlockError(f"int1_step: x1 is never {upper:.0%} of the step from its final value")
    first = outside[-1] + 1
    below = np.nonzero(error[first:] < lower)[0]
    if len(below) == 0:
        raise BlockError(f"int1_step: x1 does not settle to {lower:.0%} of the step in the transfer")
    last = first + below[0]
    if last - first < TAIL_POINTS:
        raise BlockError(f"int1_step: {last - first} tail points, at least {TAIL_POINTS} needed")
    if grid[first] <= steepest_time:
        raise BlockError("int1_step: the steepest slope lies in the tail")
    tail = error[first:last]
    if np.any(tail <= 0):
        raise BlockError("int1_step: x1 crosses its final value in the tail")
    logs = np.log(tail)
    fit = np.polyfit(grid[first:last] - grid[first], logs, 1)
    scatter = float(np.sqrt(np.mean((np.polyval(fit, grid[first:last] - grid[first]) - logs) ** 2)))
    if not fit[0] < 0:
        raise BlockError(f"int1_step: the tail does not decay (slope {fit[0]:.4g} per s)")
    tau = -1 / fit[0]

    # The final value is read at the end of the transfer, so the tail must
    # end several time constants before it.
    left = grid[-1] - grid[last]
    if left < SETTLED_TAUS * tau:
        raise BlockError(f"int1_step: x1 has not settled in the transfer, tau {1e9 * tau:.1f} ns "
                         f"with {1e9 * left:.1f} ns left after the tail")
    if scatter > TAIL_SCATTER:
        raise BlockError(f"int1_step: the tail is not one exponential "
                         f"(rms {scatter:.3g} in its logarithm)")
    if not slew > 0 or not math.isfinite(slew):
        raise BlockError(f"int1_step: slew rate {slew:.4g} V/s is not positive")
    return Settling(tau1=float(tau), slew1=slew, step=step,
                    tail_start=float(grid[first] - start), tail_stop=float(grid[last] - start))


def settling_line(settling):
    return (f"int1 step {1e3 * settling.step:.1f} mV, tau1 {1e9 * settling.tau1:.3f} ns "
            f"from {1e9 * settling.tail_start:.1f} to {1e9 * settling.tail_stop:.1f} ns, "
            f"slew1 {1e-6 * settling.slew1:.3f} V/us")


# ---------------------------------------------------------------------------
# Loop benches
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# ota2_dc: settled curve of the second OTA
# ---------------------------------------------------------------------------

def ota2_curve(env):
    log = simulate(env, "ota2_dc", deck_text("benches/ota2_dc.sp", env))
    if "ota2_dc done" not in log:
        raise BlockError("the ota2_dc run stopped before its end")
    return read_ota2(log)


def read_ota2(log):
    """ota2's input (V) against x2 (V), in order of x2."""
    curve = [(number(inputmv, "curve2 input") / 1e3, number(target, "curve2 output"))
             for target, inputmv in re.findall(r"^curve2 x2_v (\S+) input_mv (\S+)", log, re.M)]
    if len(curve) != CURVE2_POINTS:
        raise BlockError(f"{len(curve)} ota2 curve points, not {CURVE2_POINTS}")
    curve.sort(key=lambda point: point[1])
    inputs = [point[0] for point in curve]
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise BlockError(f"the ota2 curve is not monotonic: {curve}")
    return curve


def curve_gain_db(curve):
    """Gain of the curve's middle segments, from the points next to x2 = 0."""
    outputs = [point[1] for point in curve]
    middle = min(range(len(curve)), key=lambda index: abs(outputs[index]))
    if not 0 < middle < len(curve) - 1:
        raise BlockError(f"the curve has no points on both sides of zero: {curve}")
    low, high = curve[middle - 1], curve[middle + 1]
    return 20 * math.log10((high[1] - low[1]) / (high[0] - low[0]))


def loop_figures(env, source, name):
    log = simulate(env, name, deck_text(source, env))
    gain_db = figure(log, r"^ota gain at 1 kHz in dB (\S+)", f"{name} OTA gain")
    unity = figure(log, r"^dm loop gain at 1 kHz in dB \S+, unity at (\S+) Hz", f"{name} unity")
    if unity <= 0:
        raise BlockError(f"{name}: unity frequency {unity} is not positive")
    return 10 ** (gain_db / 20), unity


def ota1_unity(env):
    _, unity = loop_figures(env, "benches/ota1_loop.sp", "ota1_loop")
    return unity


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def model_parameters(env, ota1, settling, unity=None, seed=1):
    """Keys and values of the model's parameter file, and lines giving the
    difference between the two sides of each capacitor."""
    try:
        sides = capacitor_sides(env.netlist, env.header)
    except CapacitorError as error:
        raise BlockError(f"capacitors: {error}") from None
    caps = {name: value.mean for name, value in sides.items()}
    values = {
        "cs1": caps["cs1"], "ci1": caps["ci1"], "cg": caps["cg"],
        "cs2": caps["cs2"], "ci2": caps["ci2"],
        "cp1": caps["cwire1"] + ota1.input_capacitance,
        "cu": caps["cu"], "c1": caps["c1"], "c2": caps["c2"],
        "vref": 0.9, "temp": env.temp,
        "offset_mid": ota1.offset_mid, "trim_slope": ota1.trim_slope,
        "noise_inband": ota1.noise_inband,
        "noise_other": NOISE_OTHER_V, "seed": seed,
        "tau1": settling.tau1, "slew1": settling.slew1,
    }

    # the sampled white-noise term needs the loop's unity frequency
    if unity is not None:
        values["noise_white"] = ota1.noise_white
        values["unity1"] = unity
    return values, side_differences(sides)


def write_parameters(path, values, curve, source, notes=(), curve2=()):
    lines = [f"# model parameters at {source}"]
    if notes:
        lines.append("# capacitors, mean of the sides and p side less n side")
        lines += [f"# {note}" for note in notes]
    for key, value in values.items():
        if isinstance(value, int):
            lines.append(f"{key:<14s} {value}")
        else:
            lines.append(f"{key:<14s} {value:.6e}")
    for inputv, outputv in curve:
        lines.append(f"curve {inputv:.6e} {outputv:.6e}")
    for inputv, outputv in curve2:
        lines.append(f"curve2 {inputv:.6e} {outputv:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
