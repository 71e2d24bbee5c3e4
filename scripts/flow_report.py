#!/usr/bin/env python3
# =============================================================================
# flow_report.py  Figures of the sequencer's routed layout from the flow's reports
# =============================================================================
"""Prints the figures of the stock flow's routed sequencer.

    flow_report.py REPORT_LOG ROUTE_LOG DRC_REPORT

REPORT_LOG is the output of flow/report.tcl, ROUTE_LOG the detailed router's
log and DRC_REPORT its final violation report (empty when clean). Standard
output gets exactly

    setup_slack_ns = X    worst of the slow and fast corners (recovery and
    hold_slack_ns = Y     removal, gating and max_delay bounds included)
    violations = N        routing DRC plus antenna violations

A report that is missing, incomplete or garbled stops it with an error, as
does a timing report without the 5% derates or with check_setup findings.
"""

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
SIDES = ("max", "min")
DERATE = 0.05
# OpenSTA's slack where no path is timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def section(text, name, path):
    """The lines between '== NAME' and the next '== ' heading."""
    match = re.search(rf"^== {re.escape(name)}\n(.*?)(?=^== |\Z)", text, re.M | re.S)
    if not match:
        raise ReportError(f"{path}: no section '== {name}'")
    return [line for line in match.group(1).splitlines() if line.strip()]


def derates(lines, path):
    """The early and late factors on cell and net delays; both must reach 5%."""
    found = {}
    for line in lines:
        match = re.fullmatch(rf"set_timing_derate\s+(-early|-late)((?:\s+-\w+)*)\s+({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed derate '{line.strip()}'")
        kinds = match.group(2).split() or ["-cell_delay", "-net_delay"]
        for kind in kinds:
            found[(match.group(1)[1:], kind[1:])] = float(match.group(3))
    for kind in ("cell_delay", "net_delay"):
        early, late = found.get(("early", kind)), found.get(("late", kind))
        if early is None or late is None:
            raise ReportError(f"{path}: no early and late derate on {kind}")
        if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
            raise ReportError(f"{path}: {kind} derated {early:g} early and {late:g} late, less than 5%")
    return found


def timing(path):
    """{(side, corner): worst slack in ns} and the antenna violations of flow/report.tcl's log."""
    text = read(path)
    errors = [line for line in text.splitlines() if re.match(r"(Error|\[ERROR)", line)]
    if errors:
        raise ReportError(f"{path}: {errors[0]}")
    findings = section(text, "check_setup", path)
    if findings:
        raise ReportError(f"{path}: check_setup reports {findings[0].strip()}")
    derates(section(text, "derate", path), path)
    slacks = {}
    for side in SIDES:
        for corner in CORNERS:
            values = re.findall(rf"^worst slack {side} {corner} = (\S+)\s*$", text, re.M)
            if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
                raise ReportError(f"{path}: no single worst {side} slack at the {corner} corner")
            value = float(values[0])
            if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
                raise ReportError(f"{path}: no path timed for {side} at the {corner} corner")
            slacks[(side, corner)] = value
    antennas = [match.group(1) for line in section(text, "antennas", path)
                for match in [re.fullmatch(r"antenna violations = (\d+)", line.strip())] if match]
    if len(antennas) != 1:
        raise ReportError(f"{path}: no antenna count")
    return slacks, int(antennas[0])


def routing(log_path, drc_path):
    """Violations left by the detailed router: its last count, or the report's if that lists more."""
    text = read(log_path)
    if "Complete detail routing" not in text:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError(f"{log_path}: no violation count")
    listed = sum(1 for line in read(drc_path).splitlines() if re.match(r"\s*violation type:", line))
    return max(int(counts[-1]), listed)


def main(arguments):
    if len(arguments) != 3:
        print("usage: flow_report.py REPORT_LOG ROUTE_LOG DRC_REPORT", file=sys.stderr)
        return 2
    try:
        slacks, antennas = timing(arguments[0])
        drc = routing(arguments[1], arguments[2])
    except (ReportError, ValueError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"flow_report: {corner} corner, setup {slacks[('max', corner)]:.3f} ns, "
              f"hold {slacks[('min', corner)]:.3f} ns", file=sys.stderr)
    print(f"flow_report: {drc} routing and {antennas} antenna violations", file=sys.stderr)
    print(f"setup_slack_ns = {min(slacks[('max', corner)] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[('min', corner)] for corner in CORNERS):.3f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
