"""Route violations and sign-off slacks of one flow run, as name = number lines."""

import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*"),
    re.compile(r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+"),
)
SECTION = re.compile(r"^== (\w+)$", re.M)
UNITS = {" time 1ns", " capacitance 1pF"}
ANNOTATED = ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
WORST = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def route_violations(log, report):
    """Violations left by the last detailed_route: its final count, which its report must list."""
    done = log.rfind(ROUTE_DONE)
    if done < 0:
        raise FlowError("route log: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log[:done])
    if not counts:
        raise FlowError("route log: no violation count")
    count = int(counts[-1])

    kind = 0
    entries = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not DRC_LINES[kind].fullmatch(line):
            raise FlowError(f"route report, line {number}: unexpected {line!r}")
        entries += kind == 0
        kind = (kind + 1) % len(DRC_LINES)
    if kind != 0:
        raise FlowError("route report: last violation cut short")
    if entries != count:
        raise FlowError(f"route report lists {entries} violations, the log counts {count}")
    return count


def sections(report):
    """The report's '== name' sections, each as its text."""
    marks = list(SECTION.finditer(report))
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        end = following.start() if following else len(report)
        if mark.group(1) in found:
            raise FlowError(f"timing report: section {mark.group(1)} twice")
        found[mark.group(1)] = report[mark.end():end].strip("\n")
    return found


def worst_slacks(report):
    """Worst setup and hold slack, ns, of one corner's sign-off report."""
    if re.search(r"^(Error|\[ERROR)", report, re.M):
        raise FlowError("timing report: the STA session reported an error")
    parts = sections(report)
    for name in ("units", "check_setup", "parasitics", "worst"):
        if name not in parts:
            raise FlowError(f"timing report: no {name} section")
    if not UNITS <= set(parts["units"].splitlines()):
        raise FlowError("timing report: time is not in ns or capacitance not in pF")
    if parts["check_setup"].strip():
        raise FlowError(f"timing report: check_setup: {parts['check_setup'].strip()}")
    if parts["parasitics"].splitlines() != ANNOTATED:
        raise FlowError("timing report: nets without extracted parasitics")

    slack = {}
    for line in parts["worst"].splitlines():
        match = WORST.fullmatch(line)
        if not match or match.group(1) in slack:
            raise FlowError(f"timing report: unexpected {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"timing report: unreadable slack {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"timing report: no constrained path ({line!r})")
        slack[match.group(1)] = value
    if set(slack) != {"max", "min"}:
        raise FlowError("timing report: setup or hold slack missing")
    return slack["max"], slack["min"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--slow", required=True, help="sign-off STA report at the slow corner")
    parser.add_argument("--fast", required=True, help="sign-off STA report at the fast corner")
    args = parser.parse_args()
    try:
        violations = route_violations(read(args.route_log), read(args.route_report))
        setup_slow, hold_slow = worst_slacks(read(args.slow))
        setup_fast, hold_fast = worst_slacks(read(args.fast))
    except FlowError as error:
        sys.exit(f"figures.py: {error}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")


if __name__ == "__main__":
    main()
