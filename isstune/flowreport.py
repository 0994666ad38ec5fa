# ------------------------------------------------------------------------------
# flowreport.py   figures from the stock flow's reports and logs
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re

__all__ = [
    "FlowReportError",
    "make_variables",
    "drc_violations",
    "route_summary",
    "worst_slack",
    "derates",
    "sta_script",
]


class FlowReportError(ValueError):
    """A report or log that is missing a section or holds a line that cannot be read."""


# ---- Patterns ----
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX = re.compile(
    rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER}|-?INF)\s*$")
DERATE = re.compile(rf"^set_timing_derate\s+-(early|late)\s+({NUMBER})\s*$")
VARIABLE = re.compile(r"^([A-Z][A-Z0-9_]*): ?(.*)$")

# OpenSTA prints INF, or a slack near 1e30, for a check with no constrained path.
NO_PATH = 1e29


def make_variables(text, names):
    """Values of `names` from the lines `NAME: value` that the flow's print-NAME targets write."""
    found = {}
    for line in text.splitlines():
        match = VARIABLE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowReportError(f"the flow's Makefile gave no value for {', '.join(missing)}")
    return found


def drc_violations(text):
    """Count of markers in the detailed router's DRC report (-output_drc).

    Each marker is three lines: its type, its sources and its box. An empty report means a
    clean route; any line outside that pattern is an error."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"DRC report: {len(lines)} lines do not make whole three-line markers")
    for i in range(0, len(lines), 3):
        kind, sources, box = lines[i:i + 3]
        for pattern, line in ((DRC_TYPE, kind), (DRC_SOURCES, sources), (DRC_BOX, box)):
            if not pattern.match(line):
                raise FlowReportError(f"DRC report: cannot read line {line.strip()!r}")
    return len(lines) // 3


def _last_count(text, pattern, marker, what):
    counts = []
    for line in text.splitlines():
        if marker in line:
            match = pattern.search(line)
            if not match:
                raise FlowReportError(f"route log: cannot read {what} line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError(f"route log: no {what} line ({marker})")
    return counts[-1]


def route_summary(text):
    """The detailed route's last violation count and the last antenna check's net violations."""
    drc = _last_count(text, ROUTE_COUNT, "DRT-0199", "violation count")
    antenna = _last_count(text, ANTENNA_NETS, "ANT-0002", "antenna check")
    return drc, antenna


def worst_slack(text, check):
    """Worst slack in ns of `check` ("max" for setup, "min" for hold) over every
    `worst slack` line of an OpenSTA log."""
    if check not in ("max", "min"):
        raise ValueError(f"check must be max or min, not {check!r}")
    slacks = []
    for line in text.splitlines():
        if not line.lstrip().startswith("worst slack"):
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowReportError(f"timing log: cannot read {line.strip()!r}")
        if match.group(1) == check:
            value = float(match.group(2))
            if not math.isfinite(value) or abs(value) >= NO_PATH:
                raise FlowReportError(f"timing log: no constrained {check} path ({line.strip()!r})")
            slacks.append(value)
    if not slacks:
        raise FlowReportError(f"timing log: no 'worst slack {check}' line")
    return min(slacks)


def derates(text):
    """The global early and late derates of an SDC written by the flow."""
    found = {}
    for line in text.splitlines():
        if line.strip().startswith("set_timing_derate"):
            match = DERATE.match(line.strip())
            if not match:
                raise FlowReportError(f"SDC: cannot read {line.strip()!r}")
            found[match.group(1)] = float(match.group(2))
    missing = [edge for edge in ("early", "late") if edge not in found]
    if missing:
        raise FlowReportError(f"SDC: no global {' or '.join(missing)} derate")
    return found


def sta_script(liberty, odb, spef, sdc):
    """OpenROAD script that times the final layout with one corner's Liberty loaded."""
    reads = "\n".join(f"read_liberty {{{path}}}" for path in liberty)
    return (
        f"{reads}\n"
        f"read_db {{{odb}}}\n"
        f"read_spef {{{spef}}}\n"
        f"read_sdc {{{sdc}}}\n"
        "set_propagated_clock [all_clocks]\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "report_checks -path_delay max -digits 4\n"
        "report_checks -path_delay min -digits 4\n"
    )
