#!/usr/bin/env python3
# =============================================================================
# wake_run.py  Wake from sleep, then its static reference
# =============================================================================
"""Runs the wake deck, then the channel at rest at the code that the wake
found, and prints the wake's figures against that reference.

    wake_run.py [whole]

A command bench of the sign-off tool, run in $SIGNOFF_DIR from the corner's
header and netlist as benches/tuned_run.py builds them. The wake deck stops
after the second test charge past ready, with its clock stopped soon after
ready and a largest step of 20 ns. With `whole` it runs as the wake bench
ran before it had a reference (126 us, 5 ns steps, the clock running to
the end), and the distance of its last two charges from the reference is
printed as well.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import tuned_run  # noqa: E402

WAKE_DECK = "benches/wake.sp"
REFERENCE_DECK = "benches/wake_reference.sp"

# Stop, largest time step and clock cycles of each form of the wake run.
# ready rises 45.25 us after en, at 46.25 us.
SHORT = {"wake_stop": "74u", "wake_step": "20n", "wake_cycles": 490}
WHOLE = {"wake_stop": "126u", "wake_step": "5n", "wake_cycles": 100000}


def main(arguments):
    if arguments not in ([], ["whole"]):
        print("usage: wake_run.py [whole]", file=sys.stderr)
        return 2
    whole = arguments == ["whole"]
    try:
        corner = tuned_run.Corner()
        printed = corner.run(WAKE_DECK, "run", WHOLE if whole else SHORT)
        code = tuned_run.tuned_code(printed)
        corner.run(REFERENCE_DECK, "reference", {"code": code})
        figures = (measure.wake_tail if whole else measure.wake)(corner.folder)
    except (tuned_run.RunError, measure.MeasureError) as error:
        print(f"wake_run: {error}", file=sys.stderr)
        return 1
    tuned_run.report(code, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
