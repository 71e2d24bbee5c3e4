#!/usr/bin/env python3
# =============================================================================
# model_fit.py  Model parameters from block runs, and model runs
# =============================================================================
"""Fits the real-number model's parameters to the block runs of one corner,
runs the model in Icarus and measures it as the benches measure transistors.

Every missing, short or garbled input raises FitError.
"""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

# Replica crossing at the typical corner (time-constant tuning, section 4)
REPLICA_CROSSING_US = 6.16
LEAK_LOW = 10e-12
LEAK_HIGH = 2e-9
# The model's parameters, in the order of its header
PARAMETERS = ["RC_FACTOR", "GAIN_MV_FC", "NONLINEARITY", "TAU_US", "GAIN_LEAK_PCT",
              "BASELINE_V", "BASELINE_MV_NA", "RESET_LOW_MV", "RESET_HIGH_MV",
              "BIAS_START_US", "FLOOR_V"]

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCES = ["rtl/seq.sv", "model/mudex.sv", "model/mudex_bench.sv"]


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Shape
# -----------------------------------------------------------------------------

def cr_rc2(u):
    """CR-RC2 pulse at u = t / tau, scaled to 1 at its peak (u = 2)."""
    return (u / 2) ** 2 * math.exp(2 - u)


def rise_share(share):
    """u = t / tau at which the CR-RC2 pulse first reaches `share` of its peak."""
    if not 0 < share < 1:
        raise FitError(f"share {share} lies outside (0, 1)")
    low, high = 0.0, 2.0
    for _ in range(80):
        middle = (low + high) / 2
        if cr_rc2(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tau_from_peaking(peaking):
    """Time constant of the CR-RC2 pulse whose PEAKING_SHARE-to-peak time is `peaking`."""
    if not peaking > 0:
        raise FitError(f"peaking time {peaking} is not positive")
    return peaking / (2 - rise_share(measure.PEAKING_SHARE))


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def quadratic_through_origin(charges, amplitudes):
    """(c1, c2) of amplitude = c1 q + c2 q^2 by least squares."""
    if len(charges) < 3 or len(charges) != len(amplitudes):
        raise FitError("a quadratic fit needs three or more paired points")
    s2 = sum(q ** 2 for q in charges)
    s3 = sum(q ** 3 for q in charges)
    s4 = sum(q ** 4 for q in charges)
    t1 = sum(q * a for q, a in zip(charges, amplitudes))
    t2 = sum(q ** 2 * a for q, a in zip(charges, amplitudes))
    determinant = s2 * s4 - s3 ** 2
    if determinant <= 0:
        raise FitError("a quadratic fit needs three different charges")
    return (t1 * s4 - t2 * s3) / determinant, (s2 * t2 - s3 * t1) / determinant


def pulse_train(time, output, found):
    """(charge fC, amplitude V, peaking s, baseline V) of each charge."""
    results = []
    for index, (start, _, charge) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else time[-1]
        baseline, amplitude, peaking = measure.shaped_pulse(time, output, start, stop)
        results.append((charge, amplitude, peaking, baseline))
    return results


def fit(code, rc_factor, low, high, reset_low_mv, reset_high_mv, bias_start_us, floor_v):
    """Model parameters from the block runs.

    `low` is the pulse train at 10 pA and `high` the first charge of the run
    at 2 nA, each as pulse_train returns them. The first charge of both is
    the same, so it gives the gain change and the baseline shift.
    """
    if len(low) < 3 or not high:
        raise FitError(f"{len(low)} charges at 10 pA and {len(high)} at 2 nA")
    if not 0 <= code <= 7 or not rc_factor > 0:
        raise FitError(f"code {code} or RC factor {rc_factor} out of range")
    if abs(low[0][0] / high[0][0] - 1) > 0.01:
        raise FitError("the first charges at the two leakages differ")
    if not reset_high_mv > reset_low_mv > 0:
        raise FitError(f"reset drops {reset_low_mv} and {reset_high_mv} mV are not rising with leakage")
    charges = [q for q, _, _, _ in low]
    amplitudes = [a for _, a, _, _ in low]
    c1, c2 = quadratic_through_origin(charges, amplitudes)
    if c1 <= 0:
        raise FitError(f"the gain {c1} is not positive")
    peaking = sum(p for _, _, p, _ in low) / len(low)
    tau = tau_from_peaking(peaking)
    base_low, base_high = low[0][3], high[0][3]
    slope = (base_low - base_high) / (LEAK_HIGH - LEAK_LOW)
    gain_low = low[0][1] / low[0][0]
    gain_high = high[0][1] / high[0][0]
    return {
        "RC_FACTOR": rc_factor,
        "GAIN_MV_FC": c1 * 1e3,
        "NONLINEARITY": c2 / c1 ** 2,
        "TAU_US": tau * 1e6 / (rc_factor * (0.76 + 0.08 * code)),
        "GAIN_LEAK_PCT": 100 * (gain_high / gain_low - 1),
        "BASELINE_V": base_low + slope * LEAK_LOW,
        "BASELINE_MV_NA": slope * 1e-6,
        "RESET_LOW_MV": reset_low_mv,
        "RESET_HIGH_MV": reset_high_mv,
        "BIAS_START_US": bias_start_us,
        "FLOOR_V": floor_v,
    }


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def compile_model(root, folder, pdk_root, parameters, name="mudex_bench"):
    """Compiles the model's bench with its parameters, the sequencer and the
    kit's cells, and returns the compiled file."""
    kit = os.path.join(pdk_root, KIT_VERILOG)
    target = os.path.join(folder, f"{name}.vvp")
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f"-I{kit}", "-s", "mudex_bench",
               "-o", target]
    command += [f"-Pmudex_bench.{key}={parameters[key]:.9g}" for key in PARAMETERS]
    command += [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    command += [os.path.join(root, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise FitError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def stimulus(leak, charges, wake_ns=1000.0, stop_ns=None, steps=()):
    """Breakpoints (ns, A, en) of a wake at `wake_ns` with constant leakage,
    charges given as (start ns, fC) collected over 100 ns with 10 ns edges,
    and leakage steps as (start ns, new A) over 1 us."""
    events = [(start, "charge", fc) for start, fc in charges]
    events += [(start, "step", amps) for start, amps in steps]
    events.sort()
    points = [(0.0, leak, 0), (wake_ns, leak, 0), (wake_ns, leak, 1)]
    level = leak
    for start, kind, value in events:
        if start <= points[-1][0]:
            raise FitError(f"stimulus events overlap at {start} ns")
        if kind == "charge":
            current = value * 1e-15 / 100e-9
            points += [(start, level, 1), (start + 10, level + current, 1),
                       (start + 100, level + current, 1), (start + 110, level, 1)]
        else:
            points += [(start, level, 1), (start + 1000, value, 1)]
            level = value
    end = stop_ns if stop_ns is not None else points[-1][0] + 12000
    if end <= points[-1][0]:
        raise FitError("the stimulus ends before its last event")
    points.append((end, level, 1))
    return points


def run_model(vvp, points, folder, name):
    """Runs the model on one stimulus and returns time, out, ready and the
    input current."""
    stimulus_path = os.path.join(folder, f"{name}.stim")
    wave_path = os.path.join(folder, f"{name}.txt")
    with open(stimulus_path, "w") as handle:
        for time, current, enable in points:
            handle.write(f"{time:.6f} {current:.9e} {enable}\n")
    command = ["vvp", "-n", vvp] + [f"+stimulus={stimulus_path}", f"+wave={wave_path}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise FitError(f"the model run {name} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return read_model_wave(wave_path)


def read_model_wave(path):
    """Time, out, ready and input current of a model run."""
    if not os.path.isfile(path):
        raise FitError(f"no model waveform {path}")
    time, out, ready, current = [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 4:
                raise FitError(f"{path}:{number}: {len(fields)} fields, expected 4")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise FitError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: not a finite number")
            time.append(values[0])
            out.append(values[1])
            ready.append(values[2])
            current.append(values[3])
    if len(time) < 10:
        raise FitError(f"{path}: only {len(time)} points")
    return time, out, ready, current


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------

WAKE_NS = 1000.0
# Hit charges after ready, 12 us apart, and the one charge of the agreement
HIT_CHARGES_FC = [0.2, 0.5, 1, 2, 4, 6, 8]
HIT_START_NS = 45000.0
SPACING_NS = 12000.0
AGREEMENT_FC = 4.0
AGREEMENT_NS = 45000.0
AGREEMENT_STOP_NS = 55000.0


def found_charges(charges):
    """(start s, stop s, fC) of charges given as (start ns, fC)."""
    return [(start * 1e-9, (start + 110) * 1e-9, fc) for start, fc in charges]


def hit_figures(time, out, charges):
    """Gain, mean peaking time and INL of a charge train."""
    train = pulse_train(time, out, found_charges(charges))
    fcs = [q for q, _, _, _ in train]
    amplitudes = [1e3 * a for _, a, _, _ in train]
    slope, _ = measure.line_fit(fcs, amplitudes)
    return [("gain_mv_fc", slope),
            ("tpeak_us", 1e6 * sum(p for _, _, p, _ in train) / len(train)),
            ("inl_pct", measure.nonlinearity_pct(fcs, amplitudes))]


def model_figures(vvp, folder):
    """The model's own gain, peaking time, INL, baseline shift and wake-up time."""
    figures = []

    charges = [(HIT_START_NS + SPACING_NS * index, fc) for index, fc in enumerate(HIT_CHARGES_FC)]
    time, out, _, _ = run_model(vvp, stimulus(LEAK_LOW, charges), folder, "model_hit")
    figures += hit_figures(time, out, charges)

    # 4 fC at 10 pA, the leakage up to 2 nA, and 4 fC once Mf carries it
    charges = [(45000.0, 4.0), (200000.0, 4.0)]
    points = stimulus(LEAK_LOW, charges, steps=[(60000.0, LEAK_HIGH)])
    time, out, _, _ = run_model(vvp, points, folder, "model_leak")
    (_, low, _, base_low), (_, high, _, base_high) = pulse_train(time, out, found_charges(charges))
    figures.append(("baseline_shift_mv", 1e3 * abs(base_high - base_low)))
    figures.append(("gain_change_pct", 100 * abs(high / low - 1)))

    figures.append(("wake_us", wake_time(vvp, folder, LEAK_HIGH, "model_wake")))
    return figures


def wake_time(vvp, folder, leak, name):
    """Enable to a settled channel or to ready, whichever is later, as the
    wake bench measures it: 4 fC every 10 us from 6 us, at one leakage."""
    charges = [(6000.0 + 10000.0 * index, 4.0) for index in range(12)]
    time, out, ready, _ = run_model(vvp, stimulus(leak, charges, stop_ns=126000.0), folder, name)
    results = measure.charge_results(time, out, found_charges(charges))
    settled, _, _ = measure.settling(results, limit_mv=10, limit_pct=2)
    enabled = WAKE_NS * 1e-9
    raised = measure.rising_edge(time, ready, after=enabled / 2)
    return 1e6 * (max(settled, raised) - enabled)


def agreement_peak(vvp, folder, leak):
    """Model peak (V) of 4 fC after the wake, as the channel run drives it."""
    charges = [(AGREEMENT_NS, AGREEMENT_FC)]
    points = stimulus(leak, charges, stop_ns=AGREEMENT_STOP_NS)
    time, out, _, _ = run_model(vvp, points, folder, "model_agree")
    _, amplitude, _, _ = pulse_train(time, out, found_charges(charges))[0]
    return amplitude


def write_parameters(parameters, path):
    """The fitted parameters as iverilog -P lines, for a user of the model."""
    with open(path, "w") as handle:
        for key in PARAMETERS:
            handle.write(f"{key} = {parameters[key]:.6g}\n")
