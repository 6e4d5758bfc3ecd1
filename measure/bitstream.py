# ---------------------------------------------------------------------------
# bitstream.py  Bitstream, power and start-up figures of the modulator
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

COLUMNS = ("time", "supply", "clk", "d", "reset", "cm1", "cm2", "power")

T90_FRACTION      = 0.90
GUARD_S           = 1e-9
SKIP              = 16
COUNT             = 128
FULL_SCALE_V      = 0.9
SETTLE_CYCLES     = 4
REFERENCE_CYCLES  = 32
SETTLE_TOLERANCE  = 0.020
MIN_ROWS          = 2
D_WINDOW_S        = 10e-9


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def column_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    if match:
        key = match.group(1).strip()
    return key


def _parse_float(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_waveforms(path, columns=COLUMNS):
    """Read a wrdata file into a dict of arrays keyed by bare column name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    numbered = [(number, line.split())
                for number, line in enumerate(text.splitlines(), start=1)
                if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: file is empty")

    # header
    header_number, header = numbered[0]
    if all(_parse_float(token) is not None for token in header):
        raise WaveformError(f"{path}: line {header_number} holds numbers, "
                            f"a header of vector names is expected")
    keys = [column_key(name) for name in header]
    index = {}
    for position, key in enumerate(keys):
        if key in columns and key in index:
            raise WaveformError(f"{path}: column {key} appears twice")
        index.setdefault(key, position)
    missing = [key for key in columns if key not in index]
    if missing:
        names = ", ".join(key if key == "time" else f"v({key})" for key in missing)
        raise WaveformError(f"{path}: missing column {names}")

    # rows
    body = numbered[1:]
    for number, tokens in body:
        if len(tokens) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(tokens)} values, "
                                f"the header names {len(header)}")
    if len(body) < MIN_ROWS:
        raise WaveformError(f"{path}: too few data rows ({len(body)}), "
                            f"at least {MIN_ROWS} are needed")

    # The fast conversion hides where a bad token sits, so look it up on failure.
    try:
        table = np.array([tokens for _, tokens in body], dtype=float)
        good = bool(np.isfinite(table).all())
    except ValueError:
        good = False
    if not good:
        for number, tokens in body:
            for token in tokens:
                if _parse_float(token) is None:
                    raise WaveformError(f"{path}: line {number} has "
                                        f"non-numeric value {token!r}")

    waves = {key: table[:, index[key]] for key in columns}
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return waves


# ---------------------------------------------------------------------------
# Edges and levels
# ---------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - values[hits]) / (values[hits + 1] - values[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def first_reach(time, values, level):
    """First interpolated time at which values reach level, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    hits = np.flatnonzero(values >= level)
    if hits.size == 0:
        return None
    first = hits[0]
    if first == 0:
        return float(time[0])
    low, high = values[first - 1], values[first]
    fraction = (level - low) / (high - low)
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


@dataclass
class SupplyPoints:
    vdd: float
    t90: float


def supply_points(time, supply):
    vdd = float(supply[-1])
    if not vdd > 0:
        raise WaveformError(f"supply never reaches 90% of a positive final value "
                            f"(final {vdd:g} V)")
    t90 = first_reach(time, supply, T90_FRACTION * vdd)
    if t90 is None:
        raise WaveformError("supply never reaches 90% of its final value")
    return SupplyPoints(vdd, t90)


def release_time(time, reset, vdd):
    """Time at which the internal reset falls through half the supply."""
    falls = crossings(time, reset, vdd / 2, rising=False)
    if falls.size == 0:
        raise WaveformError("internal reset never falls through half the supply")
    if falls.size > 1:
        times = ", ".join(f"{1e6 * fall:.3f} us" for fall in falls)
        raise WaveformError(f"internal reset falls {falls.size} times ({times}), "
                            f"once is expected")
    if reset[-1] >= vdd / 2:
        raise WaveformError("internal reset is high again at the end of the run")
    return float(falls[0])


# ---------------------------------------------------------------------------
# Bitstream
# ---------------------------------------------------------------------------

def decisions(time, clk, d, vdd, after, guard=GUARD_S):
    """Rising clk edges later than after, and D as +1/-1 just before each.

    With after at the internal reset release, the first edge is decision 0.
    """
    edges = crossings(time, clk, vdd / 2)
    edges = edges[edges > after]
    levels = np.interp(edges - guard, time, d)
    bits = np.where(levels > vdd / 2, 1, -1)
    return edges, bits


@dataclass
class EdgeTiming:
    edges: int
    late: int
    latest_s: float


def d_edge_timing(time, clk, d, vdd, start, window=D_WINDOW_S):
    """D edges after start in both directions, and how many of them fall
    more than window after the last falling clk edge, or before any."""
    falls = crossings(time, clk, vdd / 2, rising=False)
    if falls.size == 0:
        raise WaveformError("clk never falls through half the supply")
    edges = np.sort(np.concatenate((crossings(time, d, vdd / 2),
                                    crossings(time, d, vdd / 2, rising=False))))
    edges = edges[edges > start]
    last_fall = np.searchsorted(falls, edges, side="right") - 1
    delays = np.where(last_fall >= 0, edges - falls[np.maximum(last_fall, 0)], np.inf)
    late = int(np.count_nonzero(~(delays <= window)))
    latest = float(delays.max()) if delays.size else 0.0
    return EdgeTiming(edges=int(edges.size), late=late, latest_s=latest)


def sinc2_weights(count=COUNT):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def weighted_mean(bits, skip=SKIP, count=COUNT):
    bits = np.asarray(bits, dtype=float)
    if bits.size < skip + count:
        raise WaveformError(f"{bits.size} decisions after the reset release, "
                            f"{skip + count} are needed")
    window = bits[skip:skip + count]
    weights = sinc2_weights(count)
    return float(np.sum(weights * window) / np.sum(weights))


def bit_differences(bits_a, bits_b, skip=SKIP, count=COUNT):
    """Decisions that differ between two runs within the counted window."""
    bits_a = np.asarray(bits_a)
    bits_b = np.asarray(bits_b)
    needed = skip + count
    if bits_a.size < needed or bits_b.size < needed:
        raise WaveformError(f"{min(bits_a.size, bits_b.size)} decisions after the "
                            f"reset release, {needed} are needed")
    return int(np.count_nonzero(bits_a[skip:needed] != bits_b[skip:needed]))


def ideal_mean(vin, full_scale=FULL_SCALE_V):
    return vin / full_scale


def dc_error_pct(mean, vin, full_scale=FULL_SCALE_V):
    return 100.0 * abs(mean - ideal_mean(vin, full_scale))


# ---------------------------------------------------------------------------
# Window averages
# ---------------------------------------------------------------------------

def integral_at(time, values, points):
    """Trapezoid integral of values from time[0] up to each point."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(steps)))
    segment = np.clip(np.searchsorted(time, points, side="right") - 1,
                      0, time.size - 2)
    at_point = np.interp(points, time, values)
    return running[segment] + 0.5 * (values[segment] + at_point) * (points - time[segment])


def window_mean(time, values, start, stop):
    if not stop > start:
        raise WaveformError(f"empty averaging window {start:g} s to {stop:g} s")
    first, last = integral_at(time, values, [start, stop])
    return float((last - first) / (stop - start))


def power_window(edges, skip=SKIP, count=COUNT):
    """Rising edges that bound the DC error window, for the power average."""
    if len(edges) < skip + count:
        raise WaveformError(f"{len(edges)} rising clk edges after the reset release, "
                            f"{skip + count} are needed")
    return float(edges[skip - 1]), float(edges[skip - 1 + count])


def average_power_mw(time, power, edges, skip=SKIP, count=COUNT):
    start, stop = power_window(edges, skip, count)
    return 1e3 * window_mean(time, power, start, stop)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

@dataclass
class Settling:
    seconds: float
    settled: bool
    reference: float


def cycle_means(time, values, edges):
    """Time average of values over each whole cycle between edges."""
    edges = np.asarray(edges, dtype=float)
    return np.diff(integral_at(time, values, edges)) / np.diff(edges)


def settle_time(time, values, edges, t90,
                tolerance=SETTLE_TOLERANCE,
                average=SETTLE_CYCLES,
                reference_cycles=REFERENCE_CYCLES):
    """Time from t90 to the end of the cycle after which values stay settled."""
    edges = np.asarray(edges, dtype=float)
    cycles = edges.size - 1
    if cycles < max(reference_cycles, average):
        raise WaveformError(f"{cycles} whole clock cycles after t90, "
                            f"{max(reference_cycles, average)} are needed")

    means = cycle_means(time, values, edges)
    reference = float(np.mean(means[-reference_cycles:]))
    running = np.convolve(means, np.ones(average) / average, mode="valid")
    outside = np.flatnonzero(np.abs(running - reference) > tolerance)

    # running[i] covers cycles i..i+average-1, so it belongs to cycle i+average-1
    if outside.size == 0:
        first = average - 1
    elif outside[-1] == running.size - 1:
        return Settling(float(time[-1] - t90), False, reference)
    else:
        first = int(outside[-1]) + average
    return Settling(float(edges[first + 1] - t90), True, reference)


def startup_edges(time, clk, vdd, t90):
    edges = crossings(time, clk, vdd / 2)
    return edges[edges > t90]


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

@dataclass
class RunFigures:
    error_pct: float
    power_mw: float
    startup_us: float
    mean: float
    ideal: float
    decisions: int
    window_s: tuple
    release_s: float
    settling: dict


def measure_run(path, vin):
    """Figures of one transistor run read from its wrdata file."""
    waves = read_waveforms(path)
    time = waves["time"]
    try:
        supply = supply_points(time, waves["supply"])
        release = release_time(time, waves["reset"], supply.vdd)
        edges, bits = decisions(time, waves["clk"], waves["d"], supply.vdd, release)
        window = power_window(edges)
        mean = weighted_mean(bits)
        power_mw = average_power_mw(time, waves["power"], edges)

        cycle_edges = startup_edges(time, waves["clk"], supply.vdd, supply.t90)
        settling = {name: settle_time(time, waves[name], cycle_edges, supply.t90)
                    for name in ("cm1", "cm2")}
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None

    startup_s = max(result.seconds for result in settling.values())
    return RunFigures(error_pct=dc_error_pct(mean, vin),
                      power_mw=power_mw,
                      startup_us=1e6 * startup_s,
                      mean=mean,
                      ideal=ideal_mean(vin),
                      decisions=COUNT,
                      window_s=window,
                      release_s=release,
                      settling=settling)
