#!/usr/bin/env python3
# =============================================================================
# logic_run.py  Sequencer bench and reset test in Icarus
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")

SEQUENCER = "rtl/seq.sv"
MODEL = "model/mudex.sv"
BENCH = "benches/logic/logic_bench.sv"
RESET_TEST = "benches/logic/logic_reset.sv"

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
FAILURES = re.compile(r"^failures = (\d+)$")
FAILED = re.compile(r"^failed: (.+)$")
BENCH_SUMMARY = re.compile(r"^logic bench: (\d+) lanes, (\d+) checks$")
UNKNOWNS = re.compile(r"^unknowns = (\d+)$")
UNKNOWN = re.compile(r"^unknown: (\S+) in (\d+) samples, the first at [0-9.]+ ns$")
RESET_SUMMARY = re.compile(r"^reset test: (\d+) samples of (\d+) outputs, ready rose (\d+) times$")
COMPILER_TROUBLE = re.compile(r"\b(error|sorry)\b", re.IGNORECASE)


class RunError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def lines_of(text, name):
    """Lines of a simulation log, which must end with its $finish."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not FINISH.match(lines[-1]):
        raise RunError(f"the {name} did not reach its $finish")
    return lines[:-1]


def read_failures(text):
    """Failed checks of the bench: their number and the listed checks."""
    figures, listed, summaries = [], [], []
    for line in lines_of(text, "logic bench"):
        if match := FAILURES.match(line):
            figures.append(int(match.group(1)))
        elif match := FAILED.match(line):
            if "=" in line:
                raise RunError(f"failed check reads like a figure: {line}")
            listed.append(match.group(1))
        elif match := BENCH_SUMMARY.match(line):
            summaries.append((int(match.group(1)), int(match.group(2))))
        else:
            raise RunError(f"unexpected line in the logic bench: {line}")
    if len(figures) != 1 or len(summaries) != 1:
        raise RunError(f"the logic bench printed {len(figures)} failure counts and {len(summaries)} summaries, expected 1 each")
    lanes, checks = summaries[0]
    if lanes < 1 or checks < 1:
        raise RunError(f"the logic bench made {checks} checks in {lanes} lanes")
    if figures[0] != len(listed):
        raise RunError(f"the logic bench counted {figures[0]} failures and listed {len(listed)}")
    return figures[0], listed


def read_unknowns(text):
    """Unknown output samples of the reset test: their number and the outputs."""
    figures, listed, summaries = [], [], []
    for line in lines_of(text, "reset test"):
        if match := UNKNOWNS.match(line):
            figures.append(int(match.group(1)))
        elif match := UNKNOWN.match(line):
            listed.append((match.group(1), int(match.group(2))))
        elif match := RESET_SUMMARY.match(line):
            summaries.append(tuple(int(group) for group in match.groups()))
        else:
            raise RunError(f"unexpected line in the reset test: {line}")
    if len(figures) != 1 or len(summaries) != 1:
        raise RunError(f"the reset test printed {len(figures)} unknown counts and {len(summaries)} summaries, expected 1 each")
    samples, outputs, wakes = summaries[0]
    if samples < 1 or outputs < 1:
        raise RunError(f"the reset test took {samples} samples of {outputs} outputs")
    if wakes < 1:
        raise RunError("the reset test never saw ready rise")
    if figures[0] != sum(count for _, count in listed):
        raise RunError(f"the reset test counted {figures[0]} unknowns and listed {sum(count for _, count in listed)}")
    return figures[0], [f"{output} in {count} samples" for output, count in listed]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(name, top, sources, kit, folder):
    """Compiles `sources` with the kit's cells under Icarus, runs the top and
    returns what it printed."""
    image = os.path.join(folder, f"{name}.vvp")
    command = (["iverilog", "-g2012", *DEFINES, f"-I{kit}", "-s", top, "-o", image]
               + [os.path.join(kit, file) for file in KIT_FILES] + list(sources))
    log = os.path.join(folder, f"{name}.compile.log")
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"cannot run iverilog: {error}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or COMPILER_TROUBLE.search(result.stdout):
        raise RunError(f"iverilog failed on the {name}, see {log}")

    log = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(["vvp", "-n", image], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"cannot run vvp: {error}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RunError(f"vvp failed on the {name}, see {log}")
    return result.stdout


def main(arguments):
    parser = argparse.ArgumentParser(prog="logic_run.py")
    parser.add_argument("--model", default=MODEL, help="channel model source")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("logic_run: SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)

    runs = [("reset test", "logic_reset", "logic_reset", [SEQUENCER, RESET_TEST], read_unknowns, "unknowns"),
            ("logic bench", "logic_bench", "logic_bench", [SEQUENCER, options.model, BENCH], read_failures, "failures")]
    trouble = False
    for title, name, top, sources, reader, figure in runs:
        try:
            for path in [kit, *sources]:
                if not os.path.exists(path):
                    raise RunError(f"{path} is missing")
            value, listed = reader(simulate(name, top, sources, kit, folder))
        except RunError as error:
            print(f"logic_run: {title}: {error}", file=sys.stderr)
            trouble = True
            continue
        for entry in listed:
            print(f"{title} failed: {entry}")
        print(f"{figure} = {value}")
    return 1 if trouble else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
