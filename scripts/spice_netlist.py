#!/usr/bin/env python3
# =============================================================================
# spice_netlist.py  Kit-cell SPICE netlist from a Yosys JSON netlist
# =============================================================================
"""Writes a mapped Yosys netlist as one SPICE subcircuit of kit cells.

    spice_netlist.py NETLIST.json TOP KIT_CELLS.spice OUTPUT.sp

Pins are placed in the order of the kit's own .subckt line. Bus bits become
NAME_index ports in the module's port order, followed by vdd and vss.
"""

import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def kit_pin_orders(path, wanted):
    """Pin order of each wanted cell, from the kit's .subckt lines."""
    orders = {}
    try:
        handle = open(path)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    with handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in wanted:
                orders[fields[1]] = fields[2:]
    missing = sorted(set(wanted) - set(orders))
    if missing:
        raise NetlistError(f"no subcircuit in {path} for {', '.join(missing)}")
    return orders


def net_names(module):
    """A readable name for every bit, from the module's net names."""
    names = {}
    for name, net in sorted(module.get("netnames", {}).items(),
                            key=lambda item: (item[1].get("hide_name", 0), item[0])):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(bits) == 1 else f"{clean}_{index}"
    return names


def bit_name(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undriven bit '{bit}'")
        return CONSTANTS[bit]
    return names.get(bit, f"n{bit}")


def convert(netlist, top, kit_path):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    names = net_names(module)

    ports, owners = [], {}
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            port_name = name if len(bits) == 1 else f"{name}_{index}"
            ports.append(port_name)
            if isinstance(bit, int):
                if bit in owners:
                    raise NetlistError(f"ports {owners[bit]} and {port_name} share one net")
                owners[bit] = port_name
                names[bit] = port_name
            else:
                raise NetlistError(f"port {port_name} is tied to a constant")

    cells = module.get("cells", {})
    orders = kit_pin_orders(kit_path, {cell["type"] for cell in cells.values()})

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for instance, cell in sorted(cells.items()):
        connections = cell.get("connections", {})
        nodes = []
        for pin in orders[cell["type"]]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                # Yosys leaves out the unused output of a tie cell altogether,
                # so only a pin that it names and leaves empty is an error.
                if pin in cell.get("port_directions", {}):
                    raise NetlistError(f"pin {pin} of {instance} is unconnected")
                nodes.append(f"{re.sub(r'[^A-Za-z0-9_]', '_', instance.lstrip(chr(92) + '$'))}_{pin}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits")
            nodes.append(bit_name(bits[0], names))
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        lines.append(f"{name} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    netlist_path, top, kit_path, output_path = arguments
    try:
        with open(netlist_path) as handle:
            netlist = json.load(handle)
        text = convert(netlist, top, kit_path)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    with open(output_path, "w") as handle:
        handle.write(f"* {top}: kit cells, written by scripts/spice_netlist.py from {netlist_path}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
