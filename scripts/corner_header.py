#!/usr/bin/env python3
# =============================================================================
# corner_header.py  SKY130 model header for one signed-off corner
# =============================================================================
"""Prints the model includes, temperature and supply of one corner.

    corner_header.py LIMITS.toml CORNER

The corners are read from the locked limits, so that the operating-point
decks run exactly where the benches do.
"""

import os
import sys
import tomllib

PASSIVES = {None: "typical", "high": "high", "low": "low"}
PARAMETER_SETS = {None: "nom", "high": "high", "low": "low"}


def header(corner, pdk_root):
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    res, cap = corner.get("res"), corner.get("cap")
    if res != cap:
        raise ValueError(f"corner {corner['name']} moves res and cap apart")
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    lines.append(f".include {combined}/continuous/parameters_fet_{corner['process']}.spice")
    lines.append(f".include {combined}/continuous/parameters_res_{PARAMETER_SETS[res]}.spice")
    lines.append(f".include {combined}/continuous/parameters_cap_{PARAMETER_SETS[cap]}.spice")
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines.append(f".include {combined}/corners/{corner['process']}.spice")
    rescap = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    lines.append(f".include {combined}/rescap/{rescap}.spice")
    lines.append(f".include {combined}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: corner_header.py LIMITS.toml CORNER", file=sys.stderr)
        return 2
    with open(arguments[0], "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if arguments[1] not in corners:
        print(f"corner_header: no corner {arguments[1]}", file=sys.stderr)
        return 1
    sys.stdout.write(header(corners[arguments[1]], os.environ.get("PDK_ROOT", "/opt/pdk")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
