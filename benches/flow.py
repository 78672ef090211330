#!/usr/bin/env python3
"""bgr_ctrl through the OpenROAD flow (flow/run.sh): worst slack over the slow and fast corners, route violations."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")

# OpenSTA reports an unconstrained check as about 1e30
UNCONSTRAINED = 1e6


class FlowError(measure.MeasureError):
    pass


_SLACK = re.compile(r"^(setup|hold)_slack_(\w+?)_ns\s*=(.*)$")


def read_slack(text):
    """Slack in ns for each (kind, corner) from the slack script's output."""
    slack = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _SLACK.match(line.strip())
        if not match:
            continue
        kind, corner, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise FlowError(f"line {number}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"line {number}: {kind} slack at {corner} is {token.strip()}, no path was timed")
        if (kind, corner) in slack:
            raise FlowError(f"line {number}: {kind} slack at {corner} given twice")
        slack[(kind, corner)] = value

    missing = [f"{kind} at {corner}" for kind in KINDS for corner in CORNERS if (kind, corner) not in slack]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slack


def worst(slack, kind):
    """The least slack of one kind over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slack[(kind, name)])
    return slack[(kind, corner)], corner


_VIOLATION = re.compile(r"^violation type:", re.M)


def count_violations(report_text, metrics_text):
    """Violations in the detailed router's report, which must agree with the flow's metric."""
    listed = len(_VIOLATION.findall(report_text))
    try:
        metrics = json.loads(metrics_text)
        metric = metrics["detailedroute__route__drc_errors"]
    except (ValueError, TypeError, KeyError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(metric, int) or isinstance(metric, bool) or metric < 0:
        raise FlowError(f"the route metrics give {metric!r} violations")
    if metric != listed:
        raise FlowError(f"the route report lists {listed} violations and the route metrics give {metric}")
    return listed


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    work = pathlib.Path("flow").resolve()

    start = time.monotonic()
    with open("run.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError("flow/run.sh failed, see run.log")
    print(f"flow: ran in {time.monotonic() - start:.0f} s", file=sys.stderr)

    slack = read_slack((work / "slack.log").read_text())
    base = "ihp-sg13g2/bgr_ctrl/base"
    violations = count_violations((work / "reports" / base / "5_route_drc.rpt").read_text(),
                                  (work / "logs" / base / "5_2_route.json").read_text())

    for kind in KINDS:
        for corner in CORNERS:
            print(f"{kind}_slack_{corner}_ns = {slack[(kind, corner)]:.4f}")
    for kind in KINDS:
        value, _ = worst(slack, kind)
        print(f"{kind}_slack_ns = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    command.entry(main, "flow")
