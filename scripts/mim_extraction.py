#!/usr/bin/env python3
# =============================================================================
# mim_extraction.py  Plate capacitance extracted beside the kit's lone MIM
# =============================================================================
"""Extracts the kit's MIM cell alone and checks the capacitance that Magic
puts between its plates beside the device.

    mim_extraction.py --rcfile MAGICRC --script MIM_TCL --pending PENDING --work FOLDER

Magic's extraction with the kit's rules counts the metal 4 to metal 3 overlap
above the MIM, which the top plate shields in silicon, so every drawn MIM of
the core reads high by that capacitance. The pending row core_mim_extraction
holds the figure. The check prints the extracted figure and exits with status
1 when it lies more than 10% from the row's, and when it cannot be judged: a
missing row or figure, a Magic error, a time-out, or an extraction without
the device, without a capacitor between its plates, or with a line that does
not parse.
"""

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass

import magic_batch

ROW = "core_mim_extraction"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
SIDE_UM = 12.1                                       # Ct and Cf of the core
TOLERANCE = 0.10
FINISHED = "mim extraction finished."

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE = re.compile(r"alone shows (\d+\.\d+) fF between its plates")

# Lines of ext2spice's output for one MIM cell
DEVICE_LINE = re.compile(rf"X\S* (\S+) (\S+) {DEVICE} l=({NUMBER}) w=({NUMBER})")
CAPACITOR_LINE = re.compile(rf"C\S* (\S+) (\S+) ({NUMBER})([afpnum]?)(?: \$ .*)?")


class ExtractionError(Exception):
    pass


@dataclass
class Extraction:
    top: str
    bottom: str
    farad: float


# -----------------------------------------------------------------------------
# Pending row
# -----------------------------------------------------------------------------

def pending_figure(text):
    """The plate capacitance in F that the pending row gives."""
    rows = [line for line in text.splitlines() if line.split(None, 1)[:1] == [ROW]]
    if len(rows) != 1:
        raise ExtractionError(f"{len(rows)} pending rows {ROW}, expected 1")
    reason = rows[0].split(None, 1)[1] if len(rows[0].split(None, 1)) == 2 else ""
    if not reason.startswith("tool:"):
        raise ExtractionError(f"the reason of pending row {ROW} does not start with 'tool:'")
    found = FIGURE.findall(reason)
    if len(found) != 1:
        raise ExtractionError(f"pending row {ROW} gives {len(found)} figures "
                              f"'alone shows N fF between its plates', expected 1")
    figure = float(found[0])
    if figure <= 0:
        raise ExtractionError(f"pending row {ROW} gives {figure:g} fF")
    return figure * 1e-15


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def parse(text, side=SIDE_UM):
    """The MIM's plates and the capacitance between them beside the device."""
    devices, capacitors, subcircuits, ends = [], [], 0, 0
    for number, line in enumerate((line.strip() for line in text.splitlines()), 1):
        if not line or line.startswith("*"):
            continue
        head = line.split()[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head == ".ends":
            ends += 1
        elif head.startswith("x"):
            match = DEVICE_LINE.fullmatch(line)
            if not match:
                raise ExtractionError(f"line {number}: unreadable device '{line}'")
            devices.append(match.groups())
        elif head.startswith("c"):
            match = CAPACITOR_LINE.fullmatch(line)
            if not match:
                raise ExtractionError(f"line {number}: unreadable capacitor '{line}'")
            first, second, value, scale = match.groups()
            capacitors.append(({first, second}, float(value) * SCALE[scale]))
        else:
            raise ExtractionError(f"line {number}: unreadable '{line}'")
    if subcircuits != 1 or ends != 1:
        raise ExtractionError(f"{subcircuits} .subckt and {ends} .ends lines, expected one of each")

    if len(devices) != 1:
        raise ExtractionError(f"{len(devices)} {DEVICE} devices, expected 1")
    top, bottom, length, width = devices[0]
    if top == bottom:
        raise ExtractionError(f"the plates of the {DEVICE} are shorted on {top}")
    if abs(float(length) - side) > 1e-6 or abs(float(width) - side) > 1e-6:
        raise ExtractionError(f"the {DEVICE} is {width} by {length} um, expected {side:g} by {side:g}")

    between = [farad for plates, farad in capacitors if plates == {top, bottom}]
    if not between:
        raise ExtractionError(f"no capacitor between the plates {top} and {bottom}")
    farad = sum(between)
    if farad <= 0:
        raise ExtractionError(f"{farad:g} F between the plates {top} and {bottom}")
    return Extraction(top, bottom, farad)


def deviation(measured, expected):
    """Relative difference of the extraction from the pending figure."""
    return measured / expected - 1


# -----------------------------------------------------------------------------
# Magic
# -----------------------------------------------------------------------------

def extract(rcfile, script, work, magic="magic", timeout=300):
    """The extracted netlist of the lone MIM cell, as text."""
    for path in (rcfile, script):
        if not os.path.isfile(path):
            raise ExtractionError(f"missing {path}")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    environment = dict(os.environ, MIM_SIDE=f"{SIDE_UM:g}")
    printed = magic_batch.run(rcfile, script, work, environment, "mim.log", ExtractionError,
                              magic=magic, timeout=timeout)

    lines = [line.strip() for line in printed.splitlines()]
    errors = [line for line in lines if re.match(r"error", line, re.I)]
    if errors:
        raise ExtractionError(f"Magic reports '{errors[0]}'")
    if FINISHED not in lines:
        raise ExtractionError(f"no '{FINISHED}' line in Magic's log")
    path = os.path.join(work, "mim.spice")
    if not os.path.isfile(path):
        raise ExtractionError(f"Magic wrote no {path}")
    with open(path) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="mim_extraction.py")
    parser.add_argument("--rcfile", required=True)
    parser.add_argument("--script", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--magic", default="magic")
    parser.add_argument("--timeout", type=float, default=300)
    options = parser.parse_args(arguments)

    try:
        if not os.path.isfile(options.pending):
            raise ExtractionError(f"missing {options.pending}")
        with open(options.pending) as handle:
            expected = pending_figure(handle.read())
        text = extract(options.rcfile, options.script, options.work, options.magic, options.timeout)
        measured = parse(text).farad
    except ExtractionError as error:
        print(f"mim extraction: {error}", file=sys.stderr)
        print("mim extraction: not judged, FAIL")
        return 1

    difference = deviation(measured, expected)
    summary = (f"mim extraction: {measured * 1e15:.2f} fF between the plates of the {SIDE_UM:g} by "
               f"{SIDE_UM:g} um cell, {difference:+.2%} from the {expected * 1e15:.2f} fF of pending row {ROW}")
    if abs(difference) > TOLERANCE:
        print(f"{summary}, more than {TOLERANCE:.0%} away, FAIL")
        return 1
    print(f"{summary}, PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
