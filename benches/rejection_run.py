#!/usr/bin/env python3
# =============================================================================
# rejection_run.py  Supply rejection and dip on each supply pin
# =============================================================================
"""Ripple and the design dip on each supply pin, referred to the input.

    rejection_run.py

A command bench of the sign-off tool. The decks run at the code that the
tuning deck finds, with one supply pin driven at a time. Each pin's figures
are printed with the worst over the pins.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import rejection  # noqa: E402
import tuned_run  # noqa: E402

REJECTION_DECK = "benches/rejection.sp"
DIP_DECK = "benches/dip.sp"
# Supply pins, each driven in turn (vss stays ideal as the reference)
SUPPLY_PINS = ["vdd"]
LEAKAGES = ["10p", "2n"]
DIP_LEAKAGE = "2n"
DRIVE = re.compile(r"\{drive_(\w+)\}")


def deck_pins(text):
    """Supply pins that a deck drives, by its drive parameters."""
    return set(DRIVE.findall(text))


def check_pins(deck, found, pins):
    """Fails unless the deck drives exactly the pins of the list."""
    faults = [f"drives no pin {pin}" for pin in sorted(set(pins) - found)]
    faults += [f"drives an unlisted pin {pin}" for pin in sorted(found - set(pins))]
    if faults:
        raise tuned_run.RunError(f"{deck} {', '.join(faults)}")


def drives(pin, pins):
    """Deck parameters that put the ripple on `pin` alone."""
    return {f"drive_{name}": int(name == pin) for name in pins}


def run_tagged(corner, deck, tag, params, outputs):
    """Runs a deck as NAME_TAG and keeps each file that it writes as
    STEM_TAG.txt, so that later runs leave it alone."""
    name = os.path.splitext(os.path.basename(deck))[0]
    paths = {os.path.join(corner.folder, f"{output}.txt"): os.path.join(corner.folder, f"{output}_{tag}.txt")
             for output in outputs}
    for path in [*paths, *paths.values()]:
        if os.path.exists(path):
            os.remove(path)
    corner.run(deck, f"{name}_{tag}", params)
    for written, kept in paths.items():
        if not os.path.isfile(written):
            raise tuned_run.RunError(f"{deck} wrote no {os.path.basename(written)}")
        os.replace(written, kept)


def figures(folder, pins):
    """Each pin's rejection at each leakage and its dip, and the worst."""
    results, worst_rejection, worst_dip = [], [], []
    for pin in pins:
        per_leakage, per_electron = [], {}
        for leakage in LEAKAGES:
            tag = f"{pin}_{leakage}"
            per_electron[leakage] = rejection.volts_per_electron(os.path.join(folder, f"charge_{tag}.txt"))
            value, hertz = rejection.rejection(os.path.join(folder, f"ripple_{tag}.txt"), per_electron[leakage])
            results.append((f"{pin}_charge_{leakage}_mv_fc", per_electron[leakage] / measure.ELECTRON_FC * 1e3))
            results.append((f"{pin}_rejection_{leakage}_e_mv", value))
            results.append((f"{pin}_worst_{leakage}_khz", hertz / 1e3))
            per_leakage.append((leakage, value, hertz))
        _, value, hertz = rejection.worst(per_leakage)
        results.append((f"{pin}_rejection_e_mv", value))
        results.append((f"{pin}_worst_khz", hertz / 1e3))
        worst_rejection.append((pin, value))

        value = rejection.dip(os.path.join(folder, f"dip_{pin}.txt"), per_electron[DIP_LEAKAGE])
        results.append((f"{pin}_dip_e", value))
        worst_dip.append((pin, value))
    results.append(("rejection_e_mv", rejection.worst(worst_rejection)[1]))
    results.append(("dip_e", rejection.worst(worst_dip)[1]))
    return results


def main(arguments):
    if arguments:
        print("usage: rejection_run.py", file=sys.stderr)
        return 2
    try:
        corner = tuned_run.Corner()
        for deck in (REJECTION_DECK, DIP_DECK):
            check_pins(deck, deck_pins(tuned_run.inline(deck, corner.root)), SUPPLY_PINS)
        code = tuned_run.tuned_code(corner.run(tuned_run.TUNING_DECK, "tuning"))
        for pin in SUPPLY_PINS:
            for leakage in LEAKAGES:
                params = {"code": code, "ileak": leakage, **drives(pin, SUPPLY_PINS)}
                run_tagged(corner, REJECTION_DECK, f"{pin}_{leakage}", params, ["ripple", "charge"])
            params = {"code": code, "ileak": DIP_LEAKAGE, **drives(pin, SUPPLY_PINS)}
            run_tagged(corner, DIP_DECK, pin, params, ["dip"])
        results = figures(corner.folder, SUPPLY_PINS)
    except (tuned_run.RunError, measure.MeasureError) as error:
        print(f"rejection_run: {error}", file=sys.stderr)
        return 1
    tuned_run.report(code, results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
