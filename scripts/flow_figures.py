#!/usr/bin/env python3
"""Batrel logic flow figures"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("setup_violations", "hold_violations", "slew_violations", "capacitance_violations",
          "fanout_violations")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def read_corners(text):
    """Slack and violation counts of each corner from the flow's corner report."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[-1] != "end":
        raise ValueError("the corner report does not end with 'end', so it is cut short")
    corners = {}
    current = None
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"cannot read the corner report line '{line}'")
        key, value = words
        if key == "corner":
            if value in corners:
                raise ValueError(f"corner {value} is reported twice")
            current = corners[value] = {}
            continue
        if current is None:
            raise ValueError(f"'{line}' comes before any corner")
        if key in current:
            raise ValueError(f"{key} is reported twice")
        if key in SLACKS and re.fullmatch(NUMBER, value):
            current[key] = float(value)
        elif key in COUNTS and re.fullmatch(r"\d+", value):
            current[key] = int(value)
        else:
            raise ValueError(f"cannot read the corner report line '{line}'")
    for corner in CORNERS:
        if corner not in corners:
            raise ValueError(f"corner {corner} is missing from the corner report")
        missing = [key for key in SLACKS + COUNTS if key not in corners[corner]]
        if missing:
            raise ValueError(f"corner {corner} lacks {', '.join(missing)}")
    extra = sorted(set(corners) - set(CORNERS))
    if extra:
        raise ValueError(f"the corner report has corners {extra} that the flow does not set")
    return corners


def count_drc(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ValueError(f"cannot read the DRC report line '{line.strip()}'")
    if text.strip() and count == 0:
        raise ValueError("the DRC report has text but no violation")
    return count


def figures(corners, drc):
    """Worst slack over the corners and every violation counted."""
    result = {
        "setup_slack_ns": min(corners[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(corners[corner]["hold_slack_ns"] for corner in CORNERS),
        "drc_violations": drc,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    result["violations"] = drc + sum(corners[corner][key] for corner in CORNERS for key in COUNTS)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py REPORTS_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    print(f"flow figures: reading {folder}", flush=True)
    corners = read_corners((folder / "6_corners.rpt").read_text())
    drc = count_drc((folder / "5_route_drc.rpt").read_text())
    for name, value in figures(corners, drc).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
