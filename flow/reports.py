#!/usr/bin/env python3
"""Prints the flow's figures from our final timing log and the router's DRC report."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports a slack of about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_final_log(text):
    """Slack of each check and corner, antenna violations and cell count from final.tcl's log."""
    slacks = {}
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "slack":
            if len(words) != 4 or words[1] not in CHECKS or words[2] not in CORNERS:
                raise ReportError(f"unparsed slack line: {line.strip()}")
            key = (words[1], words[2])
            if key in slacks:
                raise ReportError(f"{words[1]} slack at {words[2]} given twice")
            try:
                value = float(words[3])
            except ValueError:
                raise ReportError(f"unparsed slack line: {line.strip()}") from None
            if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                raise ReportError(f"no constrained {words[1]} path at {words[2]} ({words[3]})")
            slacks[key] = value
        elif words[0] in ("antenna_violations", "cells"):
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"unparsed line: {line.strip()}")
            if words[0] in counts:
                raise ReportError(f"{words[0]} given twice")
            counts[words[0]] = int(words[1])

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    missing += [name for name in ("antenna_violations", "cells") if name not in counts]
    if missing:
        raise ReportError("the timing log has no " + ", ".join(missing))
    return slacks, counts


def count_drc(text):
    """Violations in a detailed router's DRC report, where each one starts with 'violation type:'."""
    count = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if count == 0 and text.strip():
        raise ReportError("the DRC report has text but no violation entry")
    return count


def figures(final_log, drc_report):
    slacks, counts = read_final_log(final_log)
    drc = count_drc(drc_report)
    result = {}
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(slacks[(check, corner)] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    result["violations"] = drc + counts["antenna_violations"]
    result["drc_violations"] = drc
    result["antenna_violations"] = counts["antenna_violations"]
    result["cells"] = counts["cells"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: reports.py FINAL_LOG DRC_REPORT", file=sys.stderr)
        return 2
    try:
        texts = [Path(name).read_text() for name in argv]
        values = figures(*texts)
    except (OSError, ReportError) as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
