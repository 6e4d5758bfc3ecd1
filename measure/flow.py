# ---------------------------------------------------------------------------
# flow.py  Slack and route figures from the decimator flow reports
# ---------------------------------------------------------------------------

import math
import re

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CORNER_PROCESS = {"slow": "ss", "fast": "ff"}
CHECK_PATH     = {"setup": "max", "hold": "min"}


class ReportError(ValueError):
    """A flow report that is missing, garbled or of the wrong corner."""


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def single_line(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return found[0]


def worst_slack(text, corner, check):
    """Worst slack in ns of one check from a slack report of one corner."""
    if corner not in CORNER_PROCESS:
        raise ReportError(f"unknown corner {corner!r}")
    if check not in CHECK_PATH:
        raise ReportError(f"unknown check {check!r}")

    named = single_line(text, r"^corner (\S+)\s*$", "corner line")
    if named != corner:
        raise ReportError(f"report is of corner {named}, not {corner}")

    liberty = single_line(text, r"^liberty (\S+)\s*$", "liberty line")
    match = re.fullmatch(r"sky130_fd_sc_hd__([a-z]{2})_\w+\.lib", liberty)
    if not match or match.group(1) != CORNER_PROCESS[corner]:
        raise ReportError(f"{liberty} is not a {corner} corner view")

    path = CHECK_PATH[check]
    value = single_line(text, rf"^worst slack {path} (\S+)\s*$", f"worst slack {path}")
    try:
        slack = float(value)
    except ValueError:
        raise ReportError(f"worst slack {path} reads {value!r}") from None
    if not math.isfinite(slack):
        raise ReportError(f"worst slack {path} is {value}, so no path was timed")
    return slack


# ---------------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations left by detailed routing, from its log and DRC report."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if not match:
            raise ReportError(f"unread count in the route log: {line!r}")
        counts.append(match.group(1))
    if not counts:
        raise ReportError("the route log gives no final violation count")
    final = int(counts[-1])

    # Each entry is a "violation type" line followed by indented details.
    listed = 0
    for line in drc_text.splitlines():
        if re.match(r"\s*violation type: \S", line):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unread line in the DRC report: {line!r}")
    if listed != final:
        raise ReportError(f"the route log counts {final} violations, the DRC report lists {listed}")
    return final
