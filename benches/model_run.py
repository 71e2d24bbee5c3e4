#!/usr/bin/env python3
# =============================================================================
# model_run.py  Model fit at one corner and its agreement
# =============================================================================
"""Fits the real-number model to block runs and checks it against the channel.

    model_run.py

A command bench of the sign-off tool. At the code that the tuning run finds,
the core (with the bias block) answers pixel charges at 10 pA and 2 nA, the
shaper and buffer replay its out2, the bias block starts from its enable and
the shaper's swing is swept. The model's parameters are fitted to these runs
and the model runs in Icarus. One whole-channel run, woken by the sequencer,
takes 4 fC from the pixel's current source at 10 pA, and the model's peak
for the same stimulus is compared with it.
"""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
import tuned_run  # noqa: E402

FRONT_DECK = "benches/model/front.sp"
BACK_DECK = "benches/model/back.sp"
BIAS_DECK = "benches/model/bias.sp"
SWING_DECK = "benches/model/swing.sp"
CHANNEL_DECK = "benches/model/channel.sp"
# End of each front run, for the shaper's replay
FRONT_STOP = {"low": "89u", "high": "17u"}


def log_value(folder, run, name):
    """The one value that a run of this corner printed as `name = number`."""
    return measure.printed_value(os.path.join(folder, f"{run}.log"), name)


def replay(corner, code, level):
    """Shaper and buffer run on the front run's out2 at one leakage, and its
    pulse train against the front run's charges."""
    folder = corner.folder
    time, (out2, charge) = measure.read_wrdata(os.path.join(folder, f"front_{level}.txt"), 2)
    with open(os.path.join(folder, "out2.txt"), "w") as handle:
        for when, value in zip(time, out2):
            handle.write(f"{when:.9e} {value:.9e}\n")
    corner.run(BACK_DECK, f"back_{level}", {"code": code, "stop": FRONT_STOP[level]})
    shutil.move(os.path.join(folder, "back.txt"), os.path.join(folder, f"back_{level}.txt"))
    back_time, (out,) = measure.read_wrdata(os.path.join(folder, f"back_{level}.txt"), 1)
    found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
    return model_fit.pulse_train(back_time, out, found)


def channel_peak(folder):
    """Peak (V) of the 4 fC charge in the whole-channel run."""
    time, (out, charge, _, _) = measure.read_wrdata(os.path.join(folder, "channel.txt"), 4)
    found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} charges in the channel run, expected 1")
    start, _, charge_fc = found[0]
    _, amplitude, _ = measure.shaped_pulse(time, out, start, time[-1])
    return amplitude, charge_fc


def fit_corner(corner):
    """The tuned code and the model's parameters at one corner, from the
    tuning run and the block runs."""
    folder = corner.folder
    code = tuned_run.tuned_code(corner.run(tuned_run.TUNING_DECK, "tuning"))
    # The model's replica raises tuned at RC_FACTOR x 6.16 us, so the factor
    # is taken from the trip seen at tuned. The comparator's delay on top of
    # the crossing decides the code where the count sits on a boundary
    # (ff_hot, code 6 against 7).
    rc_factor = log_value(folder, "tuning", "trip_us") / model_fit.REPLICA_CROSSING_US

    corner.run(FRONT_DECK, "front", {"code": code})
    low = replay(corner, code, "low")
    high = replay(corner, code, "high")
    corner.run(BIAS_DECK, "bias")
    corner.run(SWING_DECK, "swing", {"code": code})
    parameters = model_fit.fit(code, rc_factor, low, high,
                               log_value(folder, "front", "reset_low_mv"),
                               log_value(folder, "front", "reset_high_mv"),
                               log_value(folder, "bias", "bias_start_us"),
                               log_value(folder, "swing", "floor_v"))
    model_fit.write_parameters(parameters, os.path.join(folder, "parameters.txt"))
    return code, parameters


def main(arguments):
    if arguments:
        print("usage: model_run.py", file=sys.stderr)
        return 2
    try:
        corner = tuned_run.Corner()
        code, parameters = fit_corner(corner)

        corner.run(CHANNEL_DECK, "channel")
        channel_code = log_value(corner.folder, "channel", "code")
        transistor, delivered = channel_peak(corner.folder)

        vvp = model_fit.compile_model(corner.root, corner.folder,
                                      os.environ.get("PDK_ROOT", "/opt/pdk"), parameters)
        model = model_fit.agreement_peak(vvp, corner.folder, model_fit.LEAK_LOW)
        figures = model_fit.model_figures(vvp, corner.folder)
    except (tuned_run.RunError, measure.MeasureError, model_fit.FitError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"channel_code = {channel_code:g}")
    for key in model_fit.PARAMETERS:
        print(f"parameter {key} = {parameters[key]:.6g}")
    print(f"channel_peak_mv = {1e3 * transistor:.6g}")
    print(f"channel_charge_fc = {delivered:.6g}")
    print(f"model_peak_mv = {1e3 * model:.6g}")
    print(f"agree_pct = {100 * abs(model / transistor - 1):.6g}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
