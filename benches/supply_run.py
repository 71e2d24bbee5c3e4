#!/usr/bin/env python3
# =============================================================================
# supply_run.py  Channel and logic supply currents from two runs
# =============================================================================
"""Active power and sleep current of the channel with its sequencer.

    supply_run.py

A command bench of the sign-off tool. The channel woken by the RTL sequencer
gives the analog currents (benches/supply.sp), and the synthesised sequencer
alone, as kit-cell transistors with the clock running, gives the logic
currents (benches/logic_supply.sp). Kit-cell transistors cost more per time
step than the whole channel, so they are kept out of its 25 us run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import tuned_run  # noqa: E402

CHANNEL_DECK = "benches/supply.sp"
LOGIC_DECK = "benches/logic_supply.sp"


def figures(folder):
    """Power and sleep current from the two runs' logs, with their parts."""
    channel = os.path.join(folder, "channel.log")
    logic = os.path.join(folder, "logic.log")
    supply = measure.printed_value(channel, "supply_v")
    active_analog = measure.printed_value(channel, "i_active_analog_ua")
    sleep_analog = measure.printed_value(channel, "i_sleep_analog_ua")
    active_logic = measure.printed_value(logic, "i_active_logic_ua")
    sleep_logic = measure.printed_value(logic, "i_sleep_logic_ua")
    return [("p_active_mw", supply * (active_analog + active_logic) / 1e3),
            ("i_sleep_ua", sleep_analog + sleep_logic),
            ("i_active_logic_ua", active_logic),
            ("i_sleep_analog_ua", sleep_analog),
            ("i_sleep_logic_ua", sleep_logic)]


def main(arguments):
    if arguments:
        print("usage: supply_run.py", file=sys.stderr)
        return 2
    try:
        corner = tuned_run.Corner()
        corner.run(CHANNEL_DECK, "channel")
        corner.run(LOGIC_DECK, "logic")
        results = figures(corner.folder)
    except (tuned_run.RunError, measure.MeasureError) as error:
        print(f"supply_run: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
