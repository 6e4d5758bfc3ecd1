# ---------------------------------------------------------------------------
# capacitors.py  Loop capacitors read from a simulated netlist
# ---------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# (name, subcircuit, top node, bottom node) on the positive side; the
# negative side's MIM units must match it
LOOP_CAPACITORS = (
    ("cs1", "sc_integrator1", "sample_top_p",    "sample_bottom_p"),
    ("ci1", "sc_integrator1", "ota_inp",         "outn"),
    ("cg",  "sc_integrator1", "resonator_top_p", "resonator_bottom_p"),
    ("cs2", "sc_integrator2", "sample_top_p",    "sample_bottom_p"),
    ("ci2", "sc_integrator2", "ota_inp",         "outn"),
    ("cu",  "summer",         "outp",            "input_bottom_p"),
    ("c1",  "summer",         "outp",            "x1_bottom_p"),
    ("c2",  "summer",         "outp",            "x2_bottom_p"),
)

NEGATIVE_NODES = {
    "sample_top_p": "sample_top_n", "sample_bottom_p": "sample_bottom_n",
    "ota_inp": "ota_inn", "outn": "outp", "outp": "outn",
    "resonator_top_p": "resonator_top_n", "resonator_bottom_p": "resonator_bottom_n",
    "input_bottom_p": "input_bottom_n", "x1_bottom_p": "x1_bottom_n",
    "x2_bottom_p": "x2_bottom_n",
}

# wire load on the first integrator's summing node: every capacitor at the
# node except the coupling that joins Ci1's own plates
SUMMING_WIRE = ("sc_integrator1", "ota_inp", "outn")

MATCH_TOLERANCE = 1e-9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CapacitorError(ValueError):
    """A netlist or kit file whose capacitors cannot be read."""


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

def spice_number(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         token.strip().lower())
    if not match:
        raise CapacitorError(f"not a number: {token!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise CapacitorError(f"not a finite number: {token!r}")
    return value


def logical_lines(path, follow=True, seen=None):
    """Lines of a SPICE file with continuations joined, and with its
    includes followed unless follow is false."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise CapacitorError(f"{path}: {error.strerror or error}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapacitorError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    if not follow:
        return lines
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            included = Path(target) if Path(target).is_absolute() else path.parent / target
            out.extend(logical_lines(included, True, seen))
        else:
            out.append(line)
    return out


def subcircuits(lines):
    """Map of subcircuit name to its element lines."""
    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            circuits[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            circuits[current].append(words)
    return circuits


# ---------------------------------------------------------------------------
# Kit values
# ---------------------------------------------------------------------------

def kit_mim_parameters(header):
    """Area capacitance (F/um^2) and width bias (m) of the MIM capacitor
    from the kit parameter file that the simulation header includes."""
    lines = logical_lines(header, follow=False)
    factor = 1.0
    cap_file = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param" and "corner_factor" in line:
            match = re.search(r"corner_factor\s*=\s*([-+0-9.eE]+)", line)
            if match:
                factor = float(match.group(1))
        if words[0].lower() == ".include" and re.search(r"parameters_cap_\w+\.spice", line):
            cap_file = Path(words[1].strip("'\""))
    if cap_file is None:
        raise CapacitorError(f"{header}: no kit capacitor parameters included")
    values = {}
    for line in logical_lines(cap_file, follow=False):
        match = re.match(r"\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{([^}]*)\}", line, re.I)
        if match:
            values[match.group(1).lower()] = corner_value(match.group(2), factor)
    missing = {"sw_cap_mim_ca", "sw_cap_mim_dw"} - set(values)
    if missing:
        raise CapacitorError(f"{cap_file}: no {', '.join(sorted(missing))}")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"]


def corner_value(expression, factor):
    """Value of 'A+corner_factor*B' as the kit writes it."""
    text = expression.replace(" ", "")
    match = re.fullmatch(r"([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)", text)
    if not match:
        raise CapacitorError(f"unexpected kit expression {expression!r}")
    return float(match.group(1)) + factor * float(match.group(2))


def mim_value(width_um, length_um, area_cap, width_bias_m):
    bias_um = width_bias_m * 1e6
    return area_cap * (width_um + bias_um) * (length_um + bias_um)


# ---------------------------------------------------------------------------
# Loop capacitors
# ---------------------------------------------------------------------------

def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def between(elements, first, second, area_cap, width_bias):
    """MIM units and other capacitance joining two nodes of one subcircuit."""
    mim = 0.0
    other = 0.0
    for words in elements:
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 4 and words[3].lower() == MIM_MODEL:
            nodes = {words[1].lower(), words[2].lower()}
            if nodes == {first, second}:
                values = parameters(words[4:])
                count = spice_number(values.get("mult", "1")) * spice_number(values.get("m", "1"))
                mim += count * mim_value(spice_number(values["w"]), spice_number(values["l"]),
                                         area_cap, width_bias)
        elif name.startswith("c") and len(words) >= 4:
            if {words[1].lower(), words[2].lower()} == {first, second}:
                other += spice_number(words[3])
    return mim, other


@dataclass(frozen=True)
class Sides:
    """One loop capacitor's two sides, MIM units and extracted coupling."""
    mim_positive: float
    mim_negative: float
    positive: float
    negative: float

    @property
    def mean(self):
        return (self.positive + self.negative) / 2

    @property
    def difference(self):
        return self.positive - self.negative


def capacitor_sides(netlist, header):
    """Both sides of every loop capacitor and of the summing-node wire load,
    in farads, read from the netlist at the header's capacitor corner."""
    area_cap, width_bias = kit_mim_parameters(header)
    circuits = subcircuits(logical_lines(netlist))
    result = {}
    for name, cell, top, bottom in LOOP_CAPACITORS:
        if cell not in circuits:
            raise CapacitorError(f"{netlist}: no subcircuit {cell}")
        elements = circuits[cell]
        mim_p, other_p = between(elements, top, bottom, area_cap, width_bias)
        mim_n, other_n = between(elements, NEGATIVE_NODES[top], NEGATIVE_NODES[bottom],
                                 area_cap, width_bias)
        if mim_p <= 0:
            raise CapacitorError(f"{netlist}: no {name} in {cell}")

        # Extraction adds coupling that is never the same on both sides, so
        # the sides are held equal on their MIM units alone.
        if abs(mim_p - mim_n) > MATCH_TOLERANCE * mim_p + 1e-18:
            raise CapacitorError(f"{netlist}: {name} differs between sides in its MIM units "
                                 f"({mim_p:.4g} against {mim_n:.4g} F)")
        result[name] = Sides(mim_p, mim_n, mim_p + other_p, mim_n + other_n)

    cell, node, plate = SUMMING_WIRE
    if cell not in circuits:
        raise CapacitorError(f"{netlist}: no subcircuit {cell}")
    wire_p = node_load(circuits[cell], node, plate)
    wire_n = node_load(circuits[cell], NEGATIVE_NODES[node], NEGATIVE_NODES[plate])
    result["cwire1"] = Sides(0.0, 0.0, wire_p, wire_n)
    return result


def node_load(elements, node, plate):
    """Capacitors other than MIM units from a node to any node but plate."""
    total = 0.0
    for words in elements:
        if words[0].lower().startswith("c") and len(words) >= 4:
            nodes = [words[1].lower(), words[2].lower()]
            if node in nodes and plate not in nodes and nodes[0] != nodes[1]:
                total += spice_number(words[3])
    return total


def loop_capacitors(netlist, header):
    """Loop capacitors in farads, each the mean of its two sides' totals."""
    return {name: sides.mean for name, sides in capacitor_sides(netlist, header).items()}


def side_differences(sides):
    """Lines giving each capacitor's p side less its n side."""
    return [f"{name} p-n {1e15 * value.difference:+.4f} fF of {1e15 * value.mean:.4f} fF"
            for name, value in sides.items()]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python -m measure.capacitors NETLIST HEADER", file=sys.stderr)
        return 2
    try:
        caps = loop_capacitors(*arguments)
    except CapacitorError as error:
        print(f"capacitors: {error}", file=sys.stderr)
        return 1
    for name, value in caps.items():
        print(f"{name} {value:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
