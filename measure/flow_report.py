# ============================================================================
# flow_report.py      routing and slack figures from the flow's reports
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Violations left by the last detailed-route pass.

    The DRC report lists each violation from a 'violation type:' line and is
    empty when the route is clean; the route log's last count must agree.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                        route_log, re.MULTILINE)
    if not counts:
        raise FlowReportError("the route log holds no final violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and listed == 0:
        raise FlowReportError("the DRC report lists no violation it can read")
    if listed != logged:
        raise FlowReportError(f"the DRC report lists {listed} violations, the route log {logged}")
    return logged


def worst_slacks(sta_log):
    """(setup, hold) worst slack in ns from one corner's OpenSTA log."""
    for line in sta_log.splitlines():
        if re.match(r"^(Error|Warning)\b", line):
            raise FlowReportError(f"timing run reported: {line.strip()}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sta_log, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"worst slack {kind} is not a number: {found[0]}")
        slacks.append(float(found[0]))
    return tuple(slacks)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description="Flow figures from its reports")
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--slow", required=True, help="OpenSTA log at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log at the fast corner")
    arguments = parser.parse_args()
    try:
        violations = route_violations(read(arguments.drc), read(arguments.route_log))
        setup_slow, hold_slow = worst_slacks(read(arguments.slow))
        setup_fast, hold_fast = worst_slacks(read(arguments.fast))
    except FlowReportError as error:
        sys.exit(f"flow report: {error}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")


if __name__ == "__main__":
    main()
