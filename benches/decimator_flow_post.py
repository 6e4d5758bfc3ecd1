#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# decimator_flow_post.py  Slack and route figures of the decimator flow
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import ReportError, route_violations, worst_slack  # noqa: E402

RUN = Path("sky130hd") / "sinc3_decimator" / "base"


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    slow = read(work / "slack_slow.rpt")
    fast = read(work / "slack_fast.rpt")
    log  = read(work / "logs" / RUN / "5_2_route.log")
    drc  = read(work / "reports" / RUN / "5_route_drc.rpt")
    return {
        "setup_slack_ns":   worst_slack(slow, "slow", "setup"),
        "hold_slack_ns":    worst_slack(fast, "fast", "hold"),
        "route_violations": route_violations(log, drc),
    }


def main():
    if len(sys.argv) != 2:
        print("usage: decimator_flow_post.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(Path(sys.argv[1]))
    except ReportError as error:
        print(f"decimator_flow_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
