#!/usr/bin/env python3
"""DWA flow figures from the timing log and the router's DRC report"""
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives 1e30 for a check with no constrained path
UNCONSTRAINED = 1e29

SLACK_LINE = re.compile(r"^corner (\S+) (\S+) (\S+)$")
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)$")


class PostError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    return path.read_text()


def read_slacks(text):
    """Slack of each (corner, check) in the timing log."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise PostError(f"unknown slack line: {line!r}")
        if (corner, check) in slacks:
            raise PostError(f"slack printed twice: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise PostError(f"unreadable slack: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED:
            raise PostError(f"no constrained path: {line!r}")
        slacks[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise PostError(f"timing log lacks {', '.join(missing)}")
    return slacks


def read_antenna_nets(text):
    counts = [match.group(1) for match in map(ANTENNA_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise PostError(f"timing log holds {len(counts)} antenna counts, expected one")
    if not counts[0].isdigit():
        raise PostError(f"unreadable antenna count: {counts[0]!r}")
    return int(counts[0])


def count_drc(text):
    """Violations in a detailed router's DRC report, which is empty when there are none."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise PostError("DRC report holds text but no violation entry")
    return count


def figures(timing_text, drc_text):
    slacks = read_slacks(timing_text)
    return {
        "setup_slack_ns": min(slacks[corner, "setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold_slack_ns"] for corner in CORNERS),
        "violations": count_drc(drc_text) + read_antenna_nets(timing_text),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: dwa_flow_post.py TIMING_LOG DRC_REPORT")
        return 2
    try:
        results = figures(read_text(argv[1]), read_text(argv[2]))
    except PostError as error:
        print(f"dwa_flow_post: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
