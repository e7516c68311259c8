"""Trim controller flow figures"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"(\S+) (\S+) (-?\d+\.\d+)")

# OpenSTA gives a slack of about 1e30 when no path is timed.
UNTIMED_NS = 1.0e6

VIOLATION_LINE = re.compile(r"violation type: \S.*")
SOURCES_LINE = re.compile(r"\tsrcs:( \S+)*")
BOX_LINE = re.compile(r"\tbbox = \(-?\d+\.\d+, -?\d+\.\d+\) - \(-?\d+\.\d+, -?\d+\.\d+\) on Layer \S+")


class FlowReportError(ValueError):
    pass


def route_violations(text):
    """Count the violations in a detailed router DRC report; an empty report has none."""
    count = 0
    open_violation = False
    for number, line in enumerate(text.splitlines(), 1):
        if VIOLATION_LINE.fullmatch(line):
            if open_violation:
                raise FlowReportError(f"DRC report line {number}: violation without a bbox")
            count += 1
            open_violation = True
        elif SOURCES_LINE.fullmatch(line) and open_violation:
            continue
        elif BOX_LINE.fullmatch(line) and open_violation:
            open_violation = False
        else:
            raise FlowReportError(f"DRC report line {number}: cannot read {line!r}")
    if open_violation:
        raise FlowReportError("DRC report ends inside a violation")
    return count


def corner_slacks(text):
    """Read 'CORNER CHECK SLACK' lines into {(corner, check): slack_ns}, one for each corner and check."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowReportError(f"slack report line {number}: cannot read {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FlowReportError(f"slack report line {number}: {key[0]} {key[1]} given twice")
        slack = float(match[3])
        if abs(slack) >= UNTIMED_NS:
            raise FlowReportError(f"slack report line {number}: no path timed for {key[0]} {key[1]}")
        slacks[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"slack report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over both corners."""
    return tuple(min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS)


def check_constrained(text):
    """Fail on anything that check_setup reports."""
    if text.strip():
        raise FlowReportError("check_setup reports:\n" + text.strip())


def figures(drc_texts, slack_text, check_text):
    """Figures of the bench; the DRC reports check one layout, so the largest count is taken."""
    if not drc_texts:
        raise FlowReportError("no DRC report given")
    check_constrained(check_text)
    setup, hold = worst_slacks(corner_slacks(slack_text))
    violations = max(route_violations(text) for text in drc_texts)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", type=Path, action="append", required=True, help="detailed router DRC report")
    parser.add_argument("--slack", type=Path, required=True, help="worst slack at each corner and check")
    parser.add_argument("--check", type=Path, required=True, help="check_setup report")
    args = parser.parse_args(argv)

    try:
        drc_texts = [path.read_text() for path in args.drc]
        found = figures(drc_texts, args.slack.read_text(), args.check.read_text())
    except (OSError, FlowReportError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
