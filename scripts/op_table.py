#!/usr/bin/env python3
# =============================================================================
# op_table.py  Operating-point record of every block and corner
# =============================================================================
"""Writes the record of the operating-point decks to standard output.

    op_table.py BUILD/op "CORNERS" "BLOCKS"

Each log is ngspice's standard output of one deck at one corner. Node
voltages come from its prints, devices from its `show` tables. A deck that
prints a name again, for a second operating point, has it numbered, and the
regions are those of its last table. A log that is missing or holds no table
stops the record with an error.
"""

import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ("id", "vgs", "vds", "vth", "vdsat")


class RecordError(Exception):
    pass


def parse(path):
    """Node voltages and device rows of one log."""
    if not os.path.isfile(path):
        raise RecordError(f"no log {path}")
    nodes, devices, group = {}, [], None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            match = re.fullmatch(rf"(\S+) = ({NUMBER})", line.strip())
            if match and "#" not in match.group(1) and not match.group(1).startswith("m."):
                name, count = match.group(1), 1
                while name in nodes:
                    count += 1
                    name = f"{match.group(1)} ({count})"
                nodes[name] = float(match.group(2))
                continue
            if fields[0] == "model" and group is not None:
                group["names"] = [field.split(":")[0] for field in fields[1:]]
                group["kinds"] = ["p" if ":p" in field else "n" for field in fields[1:]]
            elif fields[0] == "device":
                group = {"names": fields[1:], "kinds": [], "values": {}}
                devices.append(group)
            elif group is not None and fields[0] in FIELDS and len(fields) > 1:
                group["values"][fields[0]] = [float(field) for field in fields[1:]]
    rows = []
    for group in devices:
        if any(len(group["values"].get(field, [])) != len(group["names"]) for field in FIELDS):
            raise RecordError(f"{path}: an incomplete device table for {' '.join(group['names'])}")
        for index, name in enumerate(group["names"]):
            values = {field: group["values"][field][index] for field in FIELDS}
            rows.append((name, group["kinds"][index] if group["kinds"] else "?", values))
    if not rows:
        raise RecordError(f"{path}: no device table")
    return nodes, rows


def region(values):
    """Saturated, linear, weak (below threshold) or off."""
    if abs(values["id"]) < 1e-12:
        return "off"
    if values["vgs"] < values["vth"]:
        return "weak" if values["vds"] > 0.1 else "weak lin"
    return "sat" if values["vds"] > values["vdsat"] else "lin"


def main(arguments):
    if len(arguments) != 3:
        print("usage: op_table.py BUILD/op CORNERS BLOCKS", file=sys.stderr)
        return 2
    folder, corners, blocks = arguments[0], arguments[1].split(), arguments[2].split()
    out = ["Operating points, written by scripts/op_table.py from `make op`.", ""]
    try:
        for block in blocks:
            parsed = {corner: parse(os.path.join(folder, corner, f"{block}.log")) for corner in corners}
            out.append(f"== {block}")
            out.append("")
            names = sorted(set().union(*(nodes.keys() for nodes, _ in parsed.values())))
            out.append(f"{'node':32s}" + "".join(f" {corner:>10s}" for corner in corners))
            for name in names:
                cells = [parsed[corner][0].get(name) for corner in corners]
                out.append(f"{name:32s}" + "".join(f" {value:10.4g}" if value is not None else f" {'-':>10s}"
                                                   for value in cells))
            out.append("")
            out.append(f"{'device':24s}" + "".join(f" {corner:>10s}" for corner in corners))
            devices = {}
            for corner in corners:
                for name, kind, values in parsed[corner][1]:
                    devices.setdefault(name, {})[corner] = region(values)
            for name in sorted(devices):
                out.append(f"{name:24s}" + "".join(f" {devices[name].get(corner, '-'):>10s}" for corner in corners))
            out.append("")
    except (RecordError, ValueError) as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
