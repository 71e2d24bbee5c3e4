#!/usr/bin/env python3
# =============================================================================
# model_run.py  Model fit at one corner and its agreement
# =============================================================================
"""Fits the real-number model's stages to block runs and checks it against
the channel.

    model_run.py

A command bench of the sign-off tool. At the code that the tuning run finds,
the core (with the bias block) answers pixel charges at 10 pA and 2 nA, the
shaper and buffer replay its out2, the bias block starts from its enable, the
shaper's swing is swept and the channel sleeps. Each stage of the model is
fitted to the run that holds it. One whole-channel run, woken by the
sequencer, takes 4 fC and then 1.3 fC from the pixel's current source at
10 pA, and gives the level during hold and the baseline's recovery ahead of
its first charge. The model is driven by the same stimulus and compared with
it on peak, peak time and tail at each charge, and on the output asleep and
during hold. The rows judge the 4 fC figures, and the small_ figures of
1.3 fC are records. recovery_at_bound is 1 when the recovery's decay sits at
a bound of its search. The noise deck gives the ENC of the corner for the
model's noise.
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
LEVELS_DECK = "benches/model/levels.sp"
CHANNEL_DECK = "benches/model/channel.sp"
NOISE_DECK = "benches/noise.sp"
# End of the front run at 10 pA, for the shaper's replay
REPLAY_STOP = "89u"
# Largest gaps between the channel run's charges and the model's stimulus
CHARGE_TIMING = 0.05e-6
CHARGE_SHARE = 0.01


def log_value(folder, run, name):
    """The one value that a run of this corner printed as `name = number`."""
    return measure.printed_value(os.path.join(folder, f"{run}.log"), name)


def front_wave(folder, level):
    """Time, out2, input current and charges of the front run at one leakage."""
    time, (out2, charge) = measure.read_wrdata(os.path.join(folder, f"front_{level}.txt"), 2)
    current = [measure.PIXEL_SIEMENS * value for value in charge]
    found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
    return time, out2, current, found


def replay(corner, code, time, out2):
    """Shaper and buffer run on the front run's out2 at 10 pA (time, out,
    out3)."""
    folder = corner.folder
    with open(os.path.join(folder, "out2.txt"), "w") as handle:
        for when, value in zip(time, out2):
            handle.write(f"{when:.9e} {value:.9e}\n")
    corner.run(BACK_DECK, "back_low", {"code": code, "stop": REPLAY_STOP})
    shutil.move(os.path.join(folder, "back.txt"), os.path.join(folder, "back_low.txt"))
    back_time, (out, out3) = measure.read_wrdata(os.path.join(folder, "back_low.txt"), 2)
    return back_time, out, out3


def read_channel(folder):
    """Time, out, charges, en rise and hold release of the whole-channel run."""
    time, (out, charge, ready, enable, hold) = measure.read_wrdata(os.path.join(folder, "channel.txt"), 5)
    found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
    if len(found) != len(model_fit.AGREEMENT_CHARGES):
        raise measure.MeasureError(f"{len(found)} charges in the channel run, "
                                   f"expected {len(model_fit.AGREEMENT_CHARGES)}")
    enabled = measure.rising_edge(time, enable)
    released = model_fit.falling_edge(time, hold)
    if not enabled < released < found[0][0]:
        raise measure.MeasureError("the channel run does not release hold between the wake and its charge")
    if not measure.rising_edge(time, ready, after=released) < found[0][0]:
        raise measure.MeasureError("the channel run's charge comes before ready")
    check_charges(found, model_fit.AGREEMENT_CHARGES)
    return time, out, found, enabled, released


def check_charges(found, charges):
    """The channel run's charges must be the model's, as (start ns, fC)."""
    for (start, _, delivered), (model_start, model_fc) in zip(found, charges):
        if abs(start - 1e-9 * model_start) > CHARGE_TIMING or abs(delivered / model_fc - 1) > CHARGE_SHARE:
            raise measure.MeasureError(f"the channel run's charge of {delivered:.4g} fC at {1e6 * start:.4g} us "
                                       f"is not the model's {model_fc:g} fC at {1e-3 * model_start:g} us")


def fit_corner(corner):
    """The tuned code, the model's parameters at one corner, the
    whole-channel run and the recovery fit (offset V, decay s, at a bound),
    from the tuning run, the block runs and that run."""
    folder = corner.folder
    code = tuned_run.tuned_code(corner.run(tuned_run.TUNING_DECK, "tuning"))
    # The model's replica raises tuned at RC_FACTOR x 6.16 us, so the factor
    # is taken from the trip seen at tuned. The comparator's delay on top of
    # the crossing decides the code where the count sits on a boundary
    # (ff_hot, code 6 against 7).
    rc_factor = log_value(folder, "tuning", "trip_us") / model_fit.REPLICA_CROSSING_US

    # block runs
    corner.run(FRONT_DECK, "front", {"code": code})
    time, out2, current, found = front_wave(folder, "low")
    high_time, high_out2, _, high_found = front_wave(folder, "high")
    back_time, out, out3 = replay(corner, code, time, out2)
    corner.run(BIAS_DECK, "bias")
    corner.run(SWING_DECK, "swing", {"code": code})
    corner.run(LEVELS_DECK, "levels", {"code": code})
    corner.run(CHANNEL_DECK, "channel")
    channel = read_channel(folder)

    # stages
    start = found[0][0]
    front = model_fit.fit_front(time, out2, current, start)
    back = model_fit.fit_back(time, out2, back_time, out3, start)
    follower = model_fit.fit_follower(back_time, out3, out, start, back_time[-1] - model_fit.STEP)
    baseline_low, _, _ = measure.shaped_pulse(back_time, out, start, found[1][0])
    stages = {
        "front": front, "back": back, "follower": follower,
        "int_nonlinear": model_fit.fit_int_nonlinearity(time, out2, current, found, front),
        "out2_low": measure.mean_over(time, out2, start - measure.BASELINE_WINDOW, start),
        "out2_high": measure.mean_over(high_time, high_out2, high_found[0][0] - measure.BASELINE_WINDOW,
                                       high_found[0][0]),
    }
    channel_time, channel_out, channel_found, enabled, released = channel
    # The bias start leaves the shaper at either rail or still swinging when
    # hold opens, a large-signal state that no block run reproduces, so the
    # hold level is read from the wake of the whole-channel run.
    _, hold_window = model_fit.level_windows(enabled, released)
    recovery = model_fit.fit_recovery(channel_time, channel_out, released, channel_found[0][0],
                                      baseline_low, back, follower)
    levels = {
        "baseline_low": baseline_low,
        "reset_low_mv": log_value(folder, "front", "reset_low_mv"),
        "reset_high_mv": log_value(folder, "front", "reset_high_mv"),
        "bias_start_us": log_value(folder, "bias", "bias_start_us"),
        "floor_v": log_value(folder, "swing", "floor_v"),
        "sleep_v": log_value(folder, "levels", "sleep_v"),
        "hold_v": measure.mean_over(channel_time, channel_out, *hold_window),
        "recovery": recovery[:2],
    }
    parameters = model_fit.fit(code, rc_factor, stages, levels)
    model_fit.write_parameters(parameters, os.path.join(folder, "parameters.txt"))
    return code, parameters, channel, recovery


def noise_enc(corner, code):
    """ENC of the corner (e) from the noise deck at the tuned code."""
    corner.run(NOISE_DECK, "run", {"code": code})
    figures = dict(measure.noise(corner.folder))
    return figures["enc_e"]


def pulse_figures(label, time, out, model_time, model_out, charge, stop):
    """Peak, peak instant and tails of the model against the whole-channel
    run after one charge, named with `label` (empty for 4 fC)."""
    start, _, delivered = charge
    transistor = model_fit.pulse_shape(time, out, start, stop)
    model = model_fit.pulse_shape(model_time, model_out, start, stop)
    figures = [(f"channel_{label}peak_mv", 1e3 * transistor[0]), (f"channel_{label}charge_fc", delivered),
               (f"model_{label}peak_mv", 1e3 * model[0]),
               (f"{label}agree_pct", 100 * abs(model[0] / transistor[0] - 1)),
               (f"channel_{label}peak_time_us", 1e6 * transistor[1]),
               (f"model_{label}peak_time_us", 1e6 * model[1]),
               (f"{label}peak_time_us", 1e6 * abs(model[1] - transistor[1]))]
    tails = [abs(m - t) for m, t in zip(model[2], transistor[2])]
    for delay, channel_tail, model_tail, difference in zip(model_fit.TAIL_US, transistor[2], model[2], tails):
        figures += [(f"channel_{label}tail_{delay}us_pct", channel_tail),
                    (f"model_{label}tail_{delay}us_pct", model_tail),
                    (f"{label}tail_{delay}us_pct", difference)]
    figures.append((f"{label}tail_pct", max(tails)))
    return figures


def comparison(channel, model_time, model_out):
    """Figures of the model against the whole-channel run: the 4 fC charge,
    the small charge after it, and the levels asleep and in hold."""
    time, out, found, enabled, released = channel
    large, small = found
    figures = pulse_figures("", time, out, model_time, model_out, large, small[0])
    figures += pulse_figures("small_", time, out, model_time, model_out, small, time[-1])
    sleep, hold = model_fit.level_windows(enabled, released)
    for name, (low, high) in (("sleep", sleep), ("hold", hold)):
        channel_level = measure.mean_over(time, out, low, high)
        model_level = measure.mean_over(model_time, model_out, low, high)
        figures += [(f"channel_{name}_v", channel_level), (f"model_{name}_v", model_level),
                    (f"{name}_mv", 1e3 * abs(model_level - channel_level))]
    return figures


def main(arguments):
    if arguments:
        print("usage: model_run.py", file=sys.stderr)
        return 2
    try:
        corner = tuned_run.Corner()
        code, parameters, channel, (_, _, recovery_at_bound) = fit_corner(corner)
        channel_code = log_value(corner.folder, "channel", "code")

        vvp = model_fit.compile_model(corner.root, corner.folder,
                                      os.environ.get("PDK_ROOT", "/opt/pdk"), parameters)
        model_time, model_out = model_fit.agreement_run(vvp, corner.folder, model_fit.LEAK_LOW)
        figures = comparison(channel, model_time, model_out)
        figures += model_fit.model_figures(vvp, corner.folder)
        enc = noise_enc(corner, code)
    except (tuned_run.RunError, measure.MeasureError, model_fit.FitError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(corner.folder, "parameters.txt"), "a") as handle:
        handle.write(f"ENC_E = {enc:.6g}\n")
    print(f"code = {code}")
    print(f"channel_code = {channel_code:g}")
    for key in model_fit.PARAMETERS:
        print(f"parameter {key} = {parameters[key]:.6g}")
    print(f"enc_e = {enc:.6g}")
    print(f"recovery_at_bound = {int(recovery_at_bound)}")
    print(f"recovery_mv = {parameters['RECOVERY_MV']:.6g}")
    print(f"recovery_us = {parameters['RECOVERY_US']:.6g}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
