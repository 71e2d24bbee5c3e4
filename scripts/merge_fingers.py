#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py  Extracted MOS fingers merged into schematic devices
# =============================================================================
"""Merges the fingers of an extracted netlist into the schematic's devices.

    merge_fingers.py SCHEMATIC.sp CELL EXTRACTED.spice OUTPUT.spice

Magic extracts every finger of a multi-finger transistor as a device of its
own, which makes a channel transient several times slower than the schematic
with no change in what it computes. Each schematic transistor of CELL
(flattened, with net names as the extraction writes them, x1/n as x1_n) is
matched to the extracted fingers that share its model, gate, bulk, the pair
of drain and source, its length and its finger width. Those fingers become
one device with the schematic's finger count, and their junction areas and
perimeters are summed. Fingers that no schematic device claims (shorted
dummies) are kept as they are, and so is everything else in the netlist:
capacitors, resistors and the wiring capacitance.
"""

import os
import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def logical_lines(path, seen=()):
    """Lines of a SPICE file with continuations joined, comments cut and
    .include followed relative to the file."""
    if path in seen:
        raise MergeError(f"{path} includes itself")
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error}") from None
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
            continue
        fields = line.split()
        if fields[0].lower() == ".include":
            target = os.path.join(os.path.dirname(path), fields[1].strip("'\""))
            lines.extend(logical_lines(target, seen + (path,)))
            continue
        lines.append(line.strip())
    return lines


def instance(line):
    """(name, nodes, model, parameters) of an X line."""
    fields = line.split()
    names = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields[len(names):]:
        if "=" not in field:
            raise MergeError(f"parameter without a value in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if len(names) < 3:
        raise MergeError(f"instance without nodes and model: {line}")
    return names[0], names[1:-1], names[-1], parameters


def subcircuits(lines):
    """Subcircuit name -> (ports, body lines)."""
    found, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MergeError(f"nested .subckt {fields[1]}")
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def number(text):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"not a plain number: {text}") from None


# -----------------------------------------------------------------------------
# Schematic devices
# -----------------------------------------------------------------------------

def schematic_devices(path, cell):
    """Every transistor of `cell`, flattened: (name, model, d, g, s, b, w, l, nf)."""
    cells = subcircuits(logical_lines(path))
    if cell not in cells:
        raise MergeError(f"no subcircuit {cell} in {path}")
    devices = []

    def walk(name, mapping, prefix):
        ports, body = cells[name]
        for line in body:
            if not line[0] in "xX":
                continue
            label, nodes, model, parameters = instance(line)

            def net(node):
                return mapping.get(node, f"{prefix}{node}".lower())

            if MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise MergeError(f"transistor with {len(nodes)} nodes: {line}")
                nf = int(number(parameters.get("nf", "1")))
                devices.append((f"{prefix}{label}".lower(), model, *[net(node) for node in nodes],
                                number(parameters["w"]), number(parameters["l"]), nf))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise MergeError(f"{label} gives {len(nodes)} nodes to {model}")
                walk(model, {port: net(node) for port, node in zip(inner_ports, nodes)},
                     f"{prefix}{label}_".lower())

    walk(cell, {port: port for port in cells[cell][0]}, "")
    return devices


def key(model, drain, gate, source, bulk, finger_width, length):
    return (model, gate, bulk, frozenset((drain, source)), round(finger_width, 4), round(length, 4))


# -----------------------------------------------------------------------------
# Merge
# -----------------------------------------------------------------------------

def merge(schematic_path, cell, extracted_path):
    """The extracted netlist as text, its fingers merged as the schematic draws them."""
    lines = logical_lines(extracted_path)
    cells = subcircuits(lines)
    if cell not in cells:
        raise MergeError(f"no subcircuit {cell} in {extracted_path}")
    ports, body = cells[cell]

    fingers, kept = {}, []
    for line in body:
        if line[0] in "xX":
            label, nodes, model, parameters = instance(line)
            if MOS_MODEL.match(model):
                nf = int(number(parameters.get("nf", "1")))
                width, length = number(parameters["w"]), number(parameters["l"])
                group = key(model, *nodes, width / nf, length)
                fingers.setdefault(group, []).append((nf, parameters, line))
                continue
        kept.append(line)

    devices = []
    claimed = {}
    for name, model, drain, gate, source, bulk, width, length, nf in schematic_devices(schematic_path, cell):
        group = key(model, drain, gate, source, bulk, width / nf, length)
        claimed.setdefault(group, []).append((name, model, drain, gate, source, bulk, width, length, nf))

    for group, wanted in claimed.items():
        available = fingers.pop(group, [])
        count = sum(nf for nf, _, _ in available)
        if count != sum(device[-1] for device in wanted):
            raise MergeError(f"{wanted[0][0]}: the schematic draws {sum(d[-1] for d in wanted)} fingers, "
                             f"the extraction has {count}")
        if any(nf != 1 for nf, _, _ in available):
            raise MergeError(f"{wanted[0][0]}: extracted devices with several fingers")
        for name, model, drain, gate, source, bulk, width, length, nf in wanted:
            taken, available = available[:nf], available[nf:]
            sums = {part: sum(number(parameters.get(part, "0")) for _, parameters, _ in taken)
                    for part in JUNCTIONS}
            junctions = " ".join(f"{part}={sums[part]:.6g}" for part in JUNCTIONS)
            devices.append(f"X{name} {drain} {gate} {source} {bulk} {model} "
                           f"w={width:.6g} l={length:.6g} nf={nf} {junctions}")

    unclaimed = [line for group in fingers.values() for _, _, line in group]
    header = f"* {cell}, extracted by Magic, fingers merged as in the schematic (generated by merge_fingers.py)"
    return "\n".join([header, f".subckt {cell} {' '.join(ports)}"] + devices + unclaimed + kept
                     + [f".ends {cell}"]) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print("usage: merge_fingers.py SCHEMATIC.sp CELL EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    schematic, cell, extracted, output = arguments
    try:
        text = merge(schematic, cell, extracted)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
