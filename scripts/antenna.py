#!/usr/bin/env python3
# =============================================================================
# antenna.py  Magic's antenna check on every drawn GDS
# =============================================================================
"""Runs Magic's antenna check on drawn layouts and judges its report.

    antenna.py --rcfile MAGICRC --script ANTENNA_TCL --work FOLDER GDS [GDS ...]

Each GDS is checked with its file name as the top cell (core.gds holds core),
in a folder of its own under FOLDER. Every violating gate is printed with its
layer and ratio, then one summary line with the count of each GDS. The exit
status is 1 on any violation and on any GDS that could not be judged: a
missing file, a Magic error, a time-out, or a report without its closing line
or with a block that does not parse.
"""

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass

import magic_batch

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = r"\((-?\d+) (-?\d+)\)"
FINISHED = "antennacheck finished."

# The four lines after "Cell: NAME" in every violation block
BLOCK = (
    re.compile(r"Antenna violation detected at plane (\w+)"),
    re.compile(rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})"),
    re.compile(rf"Gate rect {POINT} to {POINT}"),
    re.compile(rf"Antenna rect {POINT} to {POINT}"),
)
BLOCK_WORDS = ("Antenna violation", "Effective antenna ratio", "Gate rect", "Antenna rect")

# Magic's messages for a layout that it did not read or a script that failed
MAGIC_ERRORS = re.compile(
    r"^(Error|Cannot open|.*couldn't be read|Creating new cell|Warning: +There is nothing here to extract)",
    re.I)


class AntennaError(Exception):
    pass


@dataclass
class Violation:
    gate: str
    layer: str
    ratio: float
    limit: float


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def parse(text, cell):
    """Violations of Magic's antenna report for `cell`, in the report's order."""
    lines = [line.strip() for line in text.splitlines()]
    for number, line in enumerate(lines, 1):
        if MAGIC_ERRORS.match(line):
            raise AntennaError(f"line {number}: Magic reports '{line}'")

    marker = [line for line in lines if line.startswith("antenna cell:")]
    if len(marker) != 1:
        raise AntennaError("no single 'antenna cell:' line, so the layout was not read")
    match = re.fullmatch(r"antenna cell: (\S+) box (-?\d+) (-?\d+) (-?\d+) (-?\d+)", marker[0])
    if not match or match.group(1) != cell:
        raise AntennaError(f"'{marker[0]}' does not name cell {cell}")
    x1, y1, x2, y2 = (int(value) for value in match.groups()[1:])
    if x2 <= x1 or y2 <= y1:
        raise AntennaError(f"cell {cell} is empty")

    if "Running antenna checks." not in lines:
        raise AntennaError("the antenna check did not start")
    start = lines.index("Running antenna checks.") + 1
    if FINISHED not in lines[start:]:
        raise AntennaError(f"no '{FINISHED}' line, so the report is cut short")
    end = lines.index(FINISHED, start)

    violations = []
    index = start
    while index < end:
        line = lines[index]
        if not line.startswith("Cell: "):
            if line.startswith(BLOCK_WORDS):
                raise AntennaError(f"'{line}' outside a violation block")
            index += 1
            continue
        gate = line[len("Cell: "):].strip()
        if not re.fullmatch(r"\S+", gate):
            raise AntennaError(f"unreadable gate in '{line}'")
        found = []
        for offset, pattern in enumerate(BLOCK, 1):
            row = lines[index + offset] if index + offset < end else ""
            match = pattern.fullmatch(row)
            if not match:
                raise AntennaError(f"garbled block of {gate}: '{row}'")
            found.append(match)
        ratio, limit = float(found[1].group(1)), float(found[1].group(2))
        if not ratio > limit > 0:
            raise AntennaError(f"garbled block of {gate}: ratio {ratio:g} is no violation of limit {limit:g}")
        violations.append(Violation(gate, found[0].group(1), ratio, limit))
        index += 1 + len(BLOCK)

    for line in lines[end + 1:]:
        if line.startswith(("Cell: ",) + BLOCK_WORDS):
            raise AntennaError(f"'{line}' after the closing line")
    return violations


def worst(violations):
    return max(violations, key=lambda violation: violation.ratio / violation.limit, default=None)


# -----------------------------------------------------------------------------
# Magic
# -----------------------------------------------------------------------------

def check(gds, rcfile, script, work, magic="magic", timeout=1800):
    """Magic's antenna report on one GDS, as text, with its top cell's name."""
    if not os.path.isfile(gds):
        raise AntennaError(f"missing GDS {gds}")
    for path in (rcfile, script):
        if not os.path.isfile(path):
            raise AntennaError(f"missing {path}")
    cell = os.path.splitext(os.path.basename(gds))[0]
    folder = os.path.join(work, cell)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    environment = dict(os.environ, ANTENNA_GDS=os.path.abspath(gds), ANTENNA_CELL=cell)
    printed = magic_batch.run(rcfile, script, folder, environment, "antenna.log", AntennaError,
                              magic=magic, timeout=timeout)
    return printed, cell


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="antenna.py")
    parser.add_argument("--rcfile", required=True)
    parser.add_argument("--script", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--magic", default="magic")
    parser.add_argument("--timeout", type=float, default=1800)
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(arguments)

    failed = False
    counts = []
    for gds in options.gds:
        try:
            text, cell = check(gds, options.rcfile, options.script, options.work,
                               options.magic, options.timeout)
            violations = parse(text, cell)
        except AntennaError as error:
            print(f"antenna: {gds}: {error}", file=sys.stderr)
            counts.append(f"{gds} not judged")
            failed = True
            continue
        for violation in violations:
            print(f"antenna: {gds}: {violation.gate} on {violation.layer}, "
                  f"ratio {violation.ratio:g} > {violation.limit:g}")
        summary = f"{gds} {len(violations)} violation{'' if len(violations) == 1 else 's'}"
        if violations:
            summary += f" (worst {worst(violations).gate} on {worst(violations).layer})"
            failed = True
        counts.append(summary)
    print(f"antenna summary: {', '.join(counts)}, {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
