"""Control logic through the stock OpenROAD flow: routing and antenna violations, worst slack."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

STAGES = Path("logs/sky130hd/logic/base")
REPORTS = Path("reports/sky130hd/logic/base")
TIMING = Path("sta")

ROUTE_TOTAL = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
ELECTRICAL = re.compile(r"^max (slew|capacitance|fanout) violations (\d+)\s*$")

# a slack this large means that nothing was timed
UNTIMED = 1e20


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def last_count(pattern, text, what):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1].group(1))


def route_violations(report, log):
    """Entries of the detailed router's final report, which must agree with its last count."""
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unexpected line in the routing report: {line!r}")
    logged = last_count(ROUTE_TOTAL, log, "routing violation count")
    if entries != logged:
        raise FlowError(f"routing report has {entries} violations, the router counted {logged}")
    return entries


def antenna_violations(log):
    """Nets that the last check_antennas of the route stage found."""
    return last_count(ANTENNA_NETS, log, "antenna check")


def worst_slack(report, path_type):
    """Worst slack of the paths in a report_checks report of one path type."""
    types = [match.group(1) for match in map(PATH_TYPE.match, report.splitlines()) if match]
    slacks = []
    for match in map(SLACK.match, report.splitlines()):
        if not match:
            continue
        value = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (value < 0):
            raise FlowError(f"slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError("no timed path in the report")
    if len(types) != len(slacks) or set(types) != {path_type}:
        raise FlowError(f"expected {len(slacks)} paths of type {path_type}, found types {types}")
    worst = min(slacks)
    if not math.isfinite(worst) or abs(worst) > UNTIMED:
        raise FlowError(f"slack {worst} means that nothing was timed")
    return worst


def electrical_violations(report):
    """Slew, capacitance and fanout violations that the slack step counted at one corner."""
    counts = {}
    for match in map(ELECTRICAL.match, report.splitlines()):
        if match:
            if match.group(1) in counts:
                raise FlowError(f"two counts of max {match.group(1)} violations")
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"slew", "capacitance", "fanout"}:
        raise FlowError(f"electrical counts incomplete: {sorted(counts)}")
    return sum(counts.values())


def figures(work):
    work = Path(work)
    route_log = read(work / STAGES / "5_2_route.log")
    violations = route_violations(read(work / REPORTS / "5_route_drc.rpt"), route_log)
    violations += antenna_violations(route_log)
    for corner in ("slow", "fast"):
        violations += electrical_violations(read(work / TIMING / f"{corner}_electrical.rpt"))
    return {
        "violations": violations,
        "setup_slack_ns": worst_slack(read(work / TIMING / "slow_setup.rpt"), "max"),
        "hold_slack_ns": worst_slack(read(work / TIMING / "fast_hold.rpt"), "min"),
    }


def run(root, work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(
            ["bash", str(root / "flow" / "run.sh"), str(work)],
            stdout=output, stderr=subprocess.STDOUT, cwd=root,
        )
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed ({log}):\n{tail}")
    return figures(work)


def main():
    root = Path.cwd()
    work = root / (os.environ.get("SIGNOFF_DIR") or "build/flow")
    result = run(root, work)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
