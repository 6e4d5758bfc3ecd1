# ---------------------------------------------------------------------------
# transfer.py  Settled transfer-curve figures of the first OTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CODES         = 32
SAMPLE_STEP_V = 0.010
NEAR_TRIP_V   = 0.5
SAME_INPUT_V  = 1e-12


class TransferError(ValueError):
    """A sample file or sample set that cannot be measured."""


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CodePoints:
    code: int
    rising: float
    falling: float
    below_from_below: tuple
    above_from_below: tuple
    above_from_above: tuple
    below_from_above: tuple

    @property
    def rising_slope(self):
        return slope(self.below_from_below, self.above_from_below)

    @property
    def falling_slope(self):
        return slope(self.below_from_above, self.above_from_above)

    @property
    def crossed_slope(self):
        return slope(self.below_from_above, self.above_from_below)

    @property
    def gain(self):
        return min(self.rising_slope, self.falling_slope)

    @property
    def folded(self):
        return self.crossed_slope <= 0 or self.gain <= 0


@dataclass(frozen=True)
class Peak:
    x1: float
    tail_sd: float
    tail_sat: float
    pair_sd: tuple
    pair_sat: tuple


@dataclass
class Run:
    codes: list
    peaks: list
    sweep_code: int
    up: list
    down: list


def slope(low, high):
    if high[0] <= low[0]:
        raise TransferError(f"slope points out of order: {low[0]} V then {high[0]} V")
    return (high[1] - low[1]) / (high[0] - low[0])


def numbers(words, count, line):
    if len(words) != count:
        raise TransferError(f"expected {count} numbers: {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise TransferError(f"not a number in {line!r}") from None
    if not all(map(math.isfinite, values)):
        raise TransferError(f"not a finite number in {line!r}")
    return values


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_run(path):
    path = Path(path)
    if not path.exists():
        raise TransferError("no sample file")
    codes, peaks, up, down, sweep_code = {}, [], [], [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("ota1_dc samples"):
            continue
        tag = words[0]
        if tag == "code":
            values = numbers(words[1:], 11, line)
            code = int(values[0])
            if code != values[0] or not 0 <= code < CODES or code in codes:
                raise TransferError(f"bad or repeated code in {line!r}")
            points = [tuple(values[index:index + 2]) for index in range(3, 11, 2)]
            codes[code] = CodePoints(code, values[1], values[2], *points)
        elif tag == "peak":
            values = numbers(words[1:], 7, line)
            peaks.append(Peak(values[0], values[1], values[2], (values[3], values[5]), (values[4], values[6])))
        elif tag == "sweep" and len(words) > 1 and words[1] == "code":
            values = numbers([words[2].rstrip(",")], 1, line)
            sweep_code = int(values[0])
        elif tag == "sweep" and len(words) > 1 and words[1] in ("up", "down"):
            (up if words[1] == "up" else down).append(tuple(numbers(words[2:], 2, line)))
        else:
            raise TransferError(f"unknown line {line!r}")
    if sorted(codes) != list(range(CODES)):
        raise TransferError(f"{len(codes)} of {CODES} codes")
    if sweep_code is None:
        raise TransferError("no sweep code")
    return Run([codes[code] for code in range(CODES)], peaks, sweep_code, up, down)


# ---------------------------------------------------------------------------
# Gain and hysteresis
# ---------------------------------------------------------------------------

def least_gain(codes):
    """(gain in dB, code, reason). A folded code gives 0 dB and says why."""
    if not codes:
        raise TransferError("no codes")
    for points in codes:
        if points.folded:
            reason = (f"code {points.code} folds: slopes {points.rising_slope:.4g} rising, "
                      f"{points.falling_slope:.4g} falling, {points.crossed_slope:.4g} crossed "
                      f"(above the trip from below against below it from above)")
            return 0.0, points.code, reason
    worst = min(codes, key=lambda points: points.gain)
    return 20 * math.log10(worst.gain), worst.code, None


def largest_gap(codes):
    """(rising minus falling trip in V, largest magnitude, and its code)."""
    if not codes:
        raise TransferError("no codes")
    worst = max(codes, key=lambda points: abs(points.rising - points.falling))
    return abs(worst.rising - worst.falling), worst.code


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def paired(up, down):
    """(input, rising output, falling output) in rising order.

    Every rising input but the last is read once on the way down; the last
    is where the sweep turns, so its one reading serves both ways.
    """
    if len(up) < 3:
        raise TransferError(f"{len(up)} rising sweep samples")
    if len(down) != len(up) - 1:
        raise TransferError(f"{len(down)} falling samples for {len(up)} rising ones")
    if any(later[0] <= earlier[0] for earlier, later in zip(up, up[1:])):
        raise TransferError("rising sweep inputs do not rise")
    falling = sorted(down) + [up[-1]]
    pairs = []
    for rising, back in zip(up, falling):
        if abs(rising[0] - back[0]) > SAME_INPUT_V:
            raise TransferError(f"falling sweep at {back[0]} V where the rising one was at {rising[0]} V")
        pairs.append((rising[0], rising[1], back[1]))
    return pairs


def sweep_difference(up, down):
    """(largest output difference between the sweeps in V, its input)."""
    pairs = paired(up, down)
    worst = max(pairs, key=lambda pair: abs(pair[1] - pair[2]))
    return abs(worst[1] - worst[2]), worst[0]


def coarse_steps(up, down):
    """Steps near the trip where a single-valued output moved by more than SAMPLE_STEP_V."""
    pairs = paired(up, down)
    found = []
    for first, second in zip(pairs, pairs[1:]):
        single = all(abs(pair[1] - pair[2]) <= SAMPLE_STEP_V for pair in (first, second))
        for column in (1, 2):
            near = min(abs(first[column]), abs(second[column])) <= NEAR_TRIP_V
            step = abs(second[column] - first[column])
            if single and near and step > SAMPLE_STEP_V:
                found.append((first[0], second[0], step))
    return found


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def margins(peaks):
    """(tail margin, input-pair margin) in V, the least of Vds - Vdsat at both peaks."""
    if not any(peak.x1 > 0 for peak in peaks) or not any(peak.x1 < 0 for peak in peaks):
        raise TransferError("margins need one peak of each sign")
    tail = min(peak.tail_sd - peak.tail_sat for peak in peaks)
    pair = min(sd - sat for peak in peaks for sd, sat in zip(peak.pair_sd, peak.pair_sat))
    return tail, pair
