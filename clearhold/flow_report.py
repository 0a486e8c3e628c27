"""Routing violations and slacks of the clock generator's routed block"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "clkgen", "base")
CORNERS = ("slow", "fast")
EDGES = ("hold", "track")
PHASES = ("p1", "p1b", "p1e", "p2", "p2b")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_SLACK = re.compile(rf"^(\w+)_slack_ns = ({_NUMBER})\s*$")


class ReportError(Exception):
    """A report that is missing or cannot be read."""


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as f:
        return f.read()


def last_count(pattern, text, path):
    found = pattern.findall(text)
    if not found:
        raise ReportError(f"{path}: no line matching '{pattern.pattern}'")
    return int(found[-1])


def route_violations(drc_report, route_log):
    """Detailed routing's violations: the DRC report's entries, checked against its log."""
    entries = sum(1 for line in drc_report.splitlines()
                  if line.strip().startswith("violation type:"))
    logged = last_count(_ROUTE_COUNT, route_log, "detailed route log")
    if entries != logged:
        raise ReportError(f"routing DRC report lists {entries} violations, its log {logged}")
    return entries


def antenna_violations(route_log):
    """Nets that break the antenna rule after detailed routing."""
    return last_count(_ANTENNA_NETS, route_log, "detailed route log")


def edge_slacks(text, path):
    """Slack of each phase in one timing run; the loop must have been cut by hand."""
    slacks = {}
    for line in text.splitlines():
        if re.match(r"^\s*Error", line):
            raise ReportError(f"{path}: {line.strip()}")
        if line.rstrip().endswith(" loop"):
            raise ReportError(f"{path}: the timer cut a loop on its own ({line.strip()})")
        found = _SLACK.match(line)
        if found:
            port = found.group(1)
            if port in slacks:
                raise ReportError(f"{path}: slack of {port} twice")
            slacks[port] = float(found.group(2))
    missing = [port for port in PHASES if port not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {' '.join(missing)}")
    return slacks


def figures(work):
    """The flow's figures from the reports in its work folder."""
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    drc = route_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log)
    antennas = antenna_violations(route_log)
    read(os.path.join(reports, "drt_antennas.log"))
    result = {"drc_violations": drc, "antenna_violations": antennas,
              "violations": drc + antennas}
    worst_ports = {}
    for corner in CORNERS:
        worst = None
        for edge in EDGES:
            path = os.path.join(work, "timing", f"{corner}-{edge}.log")
            slacks = edge_slacks(read(path), path)
            port = min(slacks, key=slacks.get)
            result[f"slack_{corner}_{edge}_ns"] = slacks[port]
            if worst is None or slacks[port] < worst[0]:
                worst = (slacks[port], f"{edge} edge, clk to {port}")
        result[f"slack_{corner}_ns"] = worst[0]
        worst_ports[corner] = worst[1]
    return result, worst_ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=WORK, help="the flow's work folder")
    args = parser.parse_args()
    print(f"flow_report: reading {args.work}", file=sys.stderr)
    try:
        result, worst_ports = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner, where in worst_ports.items():
        print(f"* worst at {corner}: {where}")
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
