#!/usr/bin/env python3
# =============================================================================
# tuned_run.py  Tuning transient, then a deck at the code found
# =============================================================================
"""Runs the tuning deck and then one bench deck at the code that it found.

    tuned_run.py DECK BENCH

A command bench of the sign-off tool. Both decks are built from the corner's
header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the kit cells that
they instantiate and the project's own includes, and run in $SIGNOFF_DIR.
The second deck gets `.param code=N` and must not set code itself. The
figures of BENCH in measure.py are printed after the code.

The co-simulated sequencer cannot start again for a second analysis in one
ngspice run, so a deck that needs a static operating point at the tuned code
(the noise deck's .noise, the leak deck's start, the wake's reference) takes
the code from a separate run.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

TUNING_DECK = "benches/tuning.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set num_threads=1\n"
             "set ng_nomodcheck\n"
             "set ngbehavior=hsa\n")
CODE_LINE = re.compile(r"^code\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


class RunError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------

def inline(path, root, seen=()):
    """Text of a project deck with its project includes inlined and $ROOT set."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    full = os.path.join(root, path)
    try:
        with open(full) as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"cannot read {full}: {error}") from None
    lines = []
    for line in text.replace("$ROOT", root).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            lines.append(inline(fields[1], root, seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_subcircuits(path, text):
    """The kit's subcircuits that `text` instantiates, as SPICE text."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", text))
    found, keep, current = set(), [], None
    try:
        handle = open(path)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    with handle:
        for line in handle:
            fields = line.split()
            if current is None and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in wanted:
                current = fields[1]
            if current is not None:
                keep.append(line.rstrip("\n"))
                if fields and fields[0].lower() == ".ends":
                    found.add(current)
                    current = None
    missing = sorted(wanted - found)
    if missing:
        raise RunError(f"no subcircuit in {path} for {', '.join(missing)}")
    return "\n".join(keep)


def compose(deck, root, header, netlist, kit, params):
    """A whole deck: title, corner header, netlist, kit cells, parameters, body."""
    body = inline(deck, root)
    title, _, rest = body.partition("\n")
    parts = [title, f".include {header}", f".include {netlist}", kit_subcircuits(kit, rest)]
    parts += [f".param {name}={value}" for name, value in params.items()]
    parts.append(rest)
    return "\n".join(parts) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def write_spiceinit(folder):
    """ngspice's start-up file for the runs in `folder`: one thread."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run(text, folder, name):
    """Runs one deck in batch and returns what it printed.

    Standard error goes to a file of its own, because ngspice's notes there
    can land in the middle of a printed line.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    errors = os.path.join(folder, f"{name}.err")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output, open(errors, "w") as error_output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=output, stderr=error_output)
    with open(log) as handle:
        printed = handle.read()
    with open(errors) as handle:
        complaints = handle.read()
    if result.returncode != 0 or any(re.search(r"^Error|\berror:", output, re.MULTILINE | re.IGNORECASE)
                                     for output in (printed, complaints)):
        raise RunError(f"ngspice failed on {deck}, see {log} and {errors}")
    return printed


class Corner:
    """One corner's run folder, header and netlist, from the sign-off tool's
    environment, with the project's root and the kit's cells."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise RunError(f"{error.args[0]} is not set") from None
        self.root = os.getcwd()
        self.kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
        write_spiceinit(self.folder)

    def run(self, deck, name, params=None):
        """Runs a project deck at this corner and returns what it printed."""
        text = compose(deck, self.root, self.header, self.netlist, self.kit, params or {})
        return run(text, self.folder, name)


def tuned_code(printed):
    """The code that the tuning deck printed, a whole number from 0 to 7."""
    found = CODE_LINE.findall(printed)
    if len(found) != 1:
        raise RunError(f"the tuning deck printed {len(found)} codes, expected 1")
    value = float(found[0])
    if value != int(value) or not 0 <= value <= 7:
        raise RunError(f"the tuning deck printed code {found[0]}")
    return int(value)


def report(code, figures):
    """Prints the code and each figure as "name = number"."""
    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in measure.BENCHES:
        print("usage: tuned_run.py DECK BENCH", file=sys.stderr)
        return 2
    deck, bench = arguments
    try:
        corner = Corner()
        code = tuned_code(corner.run(TUNING_DECK, "tuning"))
        corner.run(deck, "run", {"code": code})
        figures = measure.BENCHES[bench](corner.folder)
    except (RunError, measure.MeasureError) as error:
        print(f"tuned_run: {error}", file=sys.stderr)
        return 1
    report(code, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
