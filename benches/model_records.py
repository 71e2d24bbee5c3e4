#!/usr/bin/env python3
# =============================================================================
# model_records.py  Linearity, leakage and wake records of the model
# =============================================================================
"""Sweeps the fitted model and checks it against transistor points.

    model_records.py

A command bench of the sign-off tool, outside CI (make model-records). The
model is fitted at the corner as the model bench fits it. It is then swept
over charge (0.2 to 8 fC in 40 steps, and on to 50 fC), over leakage (10 pA
to 2 nA, gain and baseline) and over the leakage of its wake. The whole
channel gives a few points of each sweep, and the differences are printed.
The tables go to model_records.txt in $SIGNOFF_DIR.
"""

import math
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
import tuned_run  # noqa: E402

STATIC_DECK = "benches/model/static.sp"
WAKE_DECK = "benches/model/wake_point.sp"

IN_RANGE_FC = [0.2 * step for step in range(1, 41)]
PAST_RANGE_FC = [10.0 + 2.0 * step for step in range(21)]
LEAKAGES = [10e-12 * 10 ** (step * math.log10(200) / 10) for step in range(11)]
# Charges of the static deck, as (start ns, fC), in its order
STATIC_CHARGES = [(5000.0, 4.0), (20000.0, 0.2), (35000.0, 2.0), (50000.0, 8.0),
                  (65000.0, 12.0), (80000.0, 20.0), (95000.0, 30.0), (110000.0, 50.0)]
STATIC_LEAKS = {"10p": 10e-12, "100p": 100e-12, "500p": 500e-12, "2n": 2e-9}
WAKE_LEAKS = {"10p": 10e-12, "200p": 200e-12, "2n": 2e-9}
SPACING_NS = 15000.0
LEAK_CHARGE_FC = 4.0


# -----------------------------------------------------------------------------
# Model sweeps
# -----------------------------------------------------------------------------

def model_linearity(vvp, folder, charges):
    """Amplitude (V) of each charge at 10 pA, once the baseline has
    recovered from the wake, as on the static channel."""
    starts = [(model_fit.HIT_START_NS + SPACING_NS * index, fc) for index, fc in enumerate(charges)]
    time, out, _, _ = model_fit.run_model(vvp, model_fit.stimulus(model_fit.LEAK_LOW, starts),
                                          folder, "record_linearity")
    return [amplitude for _, amplitude, _, _ in
            model_fit.pulse_train(time, out, model_fit.found_charges(starts))]


def settle_ns(leak):
    """Time after the wake before a static point. The model's reset device
    climbs at I / Cf once hold opens, so the wait is three climbs of 0.3 V,
    from 200 us to 6 ms."""
    return max(200e3, min(6e6, 300e-15 * 0.3 / leak * 1e9 * 3))


def model_leakage(vvp, folder, leak, name):
    """Baseline (V) and gain (mV/fC) of 4 fC once the model carries `leak`."""
    start = 1000.0 + settle_ns(leak)
    charges = [(start, LEAK_CHARGE_FC)]
    time, out, _, _ = model_fit.run_model(vvp, model_fit.stimulus(leak, charges), folder, name)
    _, amplitude, _, baseline = model_fit.pulse_train(time, out, model_fit.found_charges(charges))[0]
    return baseline, 1e3 * amplitude / LEAK_CHARGE_FC


# -----------------------------------------------------------------------------
# Transistor points
# -----------------------------------------------------------------------------

def static_points(corner, code):
    """Amplitudes of the static channel's charges at 10 pA, and baseline and
    gain of 4 fC at each leakage of STATIC_LEAKS."""
    corner.run(STATIC_DECK, "static", {"code": code})
    time, (out, charge) = measure.read_wrdata(os.path.join(corner.folder, "static_sweep.txt"), 2)
    # The stimulus's own charges: the detection threshold of the largest
    # would clip the edges of the smallest.
    found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
    if len(found) < len(STATIC_CHARGES) - 1:
        raise measure.MeasureError(f"{len(found)} charges found in the static sweep")
    sweep = [(q, amplitude) for q, amplitude, _, _ in
             model_fit.pulse_train(time, out, model_fit.found_charges(STATIC_CHARGES))]
    leakage = {}
    for name in STATIC_LEAKS:
        time, (out, charge) = measure.read_wrdata(os.path.join(corner.folder, f"static_{name}"), 2)
        found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
        q, amplitude, _, baseline = model_fit.pulse_train(time, out, found)[0]
        leakage[name] = (baseline, 1e3 * amplitude / q)
    return sweep, leakage


def wake_points(corner):
    """Transistor wake-up time at each leakage of WAKE_LEAKS."""
    times = {}
    for name in WAKE_LEAKS:
        corner.run(WAKE_DECK, f"wake_{name}", {"ileak": name})
        path = os.path.join(corner.folder, f"wake_{name}.txt")
        shutil.move(os.path.join(corner.folder, "wake_point.txt"), path)
        time, (out, charge, ready, enable) = measure.read_wrdata(path, 4)
        found = measure.pulses(time, charge, measure.PIXEL_SIEMENS)
        results = measure.pulse_results(time, out, [(start, charge) for start, _, charge in found])
        final_baseline, final_gain = measure.final_values(results[-2:])
        settled = measure.settling(results[:-2], final_baseline, final_gain, limit_mv=10, limit_pct=2)
        enabled = measure.rising_edge(time, enable)
        raised = measure.rising_edge(time, ready, after=enabled)
        times[name] = 1e6 * (max(settled, raised) - enabled)
    return times


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def records(corner):
    """The three records as text, and the figures to print."""
    code, parameters, _, _ = model_run.fit_corner(corner)
    vvp = model_fit.compile_model(corner.root, corner.folder,
                                  os.environ.get("PDK_ROOT", "/opt/pdk"), parameters)
    folder = corner.folder
    lines, figures = [], []

    # linearity
    sweep, leakage = static_points(corner, code)
    in_range = model_linearity(vvp, folder, IN_RANGE_FC)
    past_range = model_linearity(vvp, folder, PAST_RANGE_FC)
    amplitudes = [1e3 * a for a in in_range]
    slope, intercept = measure.line_fit(IN_RANGE_FC, amplitudes)
    inl = measure.nonlinearity_pct(IN_RANGE_FC, amplitudes)
    full_scale = slope * max(IN_RANGE_FC) + intercept
    lines.append(f"1. Linearity at 10 pA, code {code}: gain {slope:.4f} mV/fC, INL {inl:.4f}% of full scale")
    lines.append(f"{'charge (fC)':>12} {'model (mV)':>11} {'line dev (%FS)':>15}")
    for q, a in zip(IN_RANGE_FC + PAST_RANGE_FC, amplitudes + [1e3 * a for a in past_range]):
        lines.append(f"{q:12.2f} {a:11.3f} {100 * (a - slope * q - intercept) / full_scale:15.4f}")
    lines.append("")
    lines.append("Transistor points (static channel, same code)")
    lines.append(f"{'charge (fC)':>12} {'channel (mV)':>13} {'model (mV)':>11} {'diff (%)':>9}")
    checks = sorted(sweep)
    model_points = model_linearity(vvp, folder, [q for q, _ in checks])
    worst_in, worst_past = 0.0, 0.0
    for (q, a), m in zip(checks, model_points):
        difference = 100 * (m / a - 1)
        if q <= 8.0 + 1e-6:
            worst_in = max(worst_in, abs(difference))
        else:
            worst_past = max(worst_past, abs(difference))
        lines.append(f"{q:12.2f} {1e3 * a:13.3f} {1e3 * m:11.3f} {difference:9.2f}")
    figures += [("record_inl_pct", inl), ("linearity_diff_in_range_pct", worst_in),
                ("linearity_diff_past_range_pct", worst_past)]
    lines.append("")

    # leakage
    model_leak = {leak: model_leakage(vvp, folder, leak, f"record_leak_{index}")
                  for index, leak in enumerate(LEAKAGES + list(STATIC_LEAKS.values()))}
    base_low = model_leak[LEAKAGES[0]][0]
    gain_low = model_leak[LEAKAGES[0]][1]
    lines.append("2. Leakage, 4 fC once the reset device carries the leakage")
    lines.append(f"{'leak (pA)':>10} {'baseline (V)':>13} {'shift (mV)':>11} {'gain (mV/fC)':>13} {'change (%)':>11}")
    for leak in LEAKAGES:
        baseline, gain = model_leak[leak]
        lines.append(f"{leak * 1e12:10.1f} {baseline:13.4f} {1e3 * (base_low - baseline):11.2f} "
                     f"{gain:13.4f} {100 * (gain / gain_low - 1):11.3f}")
    lines.append("")
    lines.append("Transistor points (static channel, same code)")
    lines.append(f"{'leak':>6} {'channel base (V)':>17} {'model base (V)':>15} {'diff (mV)':>10} "
                 f"{'channel gain':>13} {'model gain':>11} {'diff (%)':>9}")
    worst_base, worst_gain = 0.0, 0.0
    for name, leak in STATIC_LEAKS.items():
        channel_base, channel_gain = leakage[name]
        model_base, model_gain = model_leak[leak]
        worst_base = max(worst_base, abs(1e3 * (model_base - channel_base)))
        worst_gain = max(worst_gain, abs(100 * (model_gain / channel_gain - 1)))
        lines.append(f"{name:>6} {channel_base:17.4f} {model_base:15.4f} {1e3 * (model_base - channel_base):10.2f} "
                     f"{channel_gain:13.4f} {model_gain:11.4f} {100 * (model_gain / channel_gain - 1):9.2f}")
    figures += [("leakage_diff_baseline_mv", worst_base), ("leakage_diff_gain_pct", worst_gain)]
    lines.append("")

    # wake
    lines.append("3. Wake-up time: enable to a settled channel or to ready, whichever is later")
    lines.append(f"{'leak (pA)':>10} {'model (us)':>11}")
    for index, leak in enumerate(LEAKAGES):
        lines.append(f"{leak * 1e12:10.1f} {model_fit.wake_time(vvp, folder, leak, f'record_wake_{index}'):11.3f}")
    lines.append("")
    lines.append("Transistor points (whole channel woken by its sequencer)")
    lines.append(f"{'leak':>6} {'channel (us)':>13} {'model (us)':>11} {'diff (us)':>10}")
    worst_wake = 0.0
    for name, us in wake_points(corner).items():
        model_us = model_fit.wake_time(vvp, folder, WAKE_LEAKS[name], f"record_wake_{name}")
        worst_wake = max(worst_wake, abs(model_us - us))
        lines.append(f"{name:>6} {us:13.3f} {model_us:11.3f} {model_us - us:10.3f}")
    figures.append(("wake_diff_us", worst_wake))
    return lines, figures


def main(arguments):
    if arguments:
        print("usage: model_records.py", file=sys.stderr)
        return 2
    try:
        corner = tuned_run.Corner()
        lines, figures = records(corner)
    except (tuned_run.RunError, measure.MeasureError, model_fit.FitError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(corner.folder, "model_records.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
