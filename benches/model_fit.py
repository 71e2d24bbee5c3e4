#!/usr/bin/env python3
# =============================================================================
# model_fit.py  Stage figures of the model from block runs
# =============================================================================
"""Fits each stage of the real-number model to the block run that holds it,
runs the model in Icarus and measures it as the benches measure transistors.

The stage responses below step exactly as model/mudex.sv steps them, so a
figure fitted here is the figure that the model uses. Every missing, short
or garbled input raises FitError.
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
COPIES = 20
STEP = 10e-9
# The model's fitted parameters, in the order of its header
PARAMETERS = ["RC_FACTOR", "TAU_CSA_NS", "RESET_LOW_MV", "RESET_HIGH_MV", "COPY_ERROR",
              "TAU_AMP_NS", "CI_FF", "RI_MOHM", "INT_NONLINEAR", "SK_GAIN", "TAU_S_US",
              "SK_DAMPING", "TAU_OUT_NS", "FOLLOWER_GAIN", "FOLLOWER_NONLIN", "TAU_FOLLOWER_NS",
              "BASELINE_V", "FLOOR_V", "SLEEP_V", "HOLD_V", "RECOVERY_MV", "RECOVERY_US",
              "BIAS_START_US"]
# Set by the user rather than fitted: noise off unless ENC_E is given
NOISE_PARAMETERS = ["ENC_E", "SEED"]

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCES = ["rtl/seq.sv", "model/mudex.sv", "model/mudex_bench.sv"]

# Fit windows around a charge, and the instants of the tail after the peak
WINDOW_BEFORE = 1e-6
WINDOW_AFTER = 11.9e-6
TAIL_US = (1, 3, 6)
# Samples within this time of the lowest one place the peak by a parabola
PEAK_SPAN = 0.1e-6
# Recovery fit: from this long after the release of hold to the baseline
# window of the charge
RECOVERY_SKIP = 20e-6
RECOVERY_BOUNDS_US = (1.0, 1000.0)
# A decay within this share of a bound has run into it
RECOVERY_BOUND_SHARE = 0.01


class FitError(Exception):
    pass


def tap_sum(code):
    """Share of R_nom that code k leaves in each tapped resistor."""
    if not 0 <= code <= 7 or code != int(code):
        raise FitError(f"code {code} out of range")
    return 0.76 + 0.08 * code


# -----------------------------------------------------------------------------
# Stage responses, stepped as the model steps them
# -----------------------------------------------------------------------------

def lag(values, tau, step=STEP):
    """First-order lag of unity gain, exact for a value held over each step."""
    if not tau > 0:
        raise FitError(f"time constant {tau} is not positive")
    pole = 1 - math.exp(-step / tau)
    state, result = 0.0, []
    for value in values:
        state += pole * (value - state)
        result.append(state)
    return result


def sallen_key(values, tau, damping, gain=1.0, step=STEP):
    """tau^2 y'' + 2 damping tau y' + y = gain u by the trapezoidal rule."""
    if not tau > 0 or not damping > 0:
        raise FitError(f"Sallen-Key time constant {tau} or damping {damping} is not positive")
    a = step / (2 * tau)
    near, far = 1 + a * a + 2 * damping * a, 1 - a * a - 2 * damping * a
    fall = slope = previous = 0.0
    result = []
    for value in values:
        next_slope = (slope * far + a * (gain * (previous + value) - 2 * fall)) / near
        fall += a * (slope + next_slope)
        slope, previous = next_slope, value
        result.append(fall)
    return result


def front_response(current, tau_csa, tau_amp, tau_i, transresistance):
    """Fall of out2 for a current into the input: both rises and Ri || Ci."""
    return [transresistance * value for value in lag(lag(lag(current, tau_csa), tau_amp), tau_i)]


def back_response(fall2, gain, tau_s, damping, tau_out):
    """Fall of out3 for a fall of out2: Sallen-Key stage and output filter."""
    return lag(sallen_key(fall2, tau_s, damping, gain), tau_out)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def nelder_mead(cost, start, scale=0.3, iterations=400):
    """Minimum of `cost` near `start` by the downhill simplex, deterministic."""
    points = [list(start)]
    for index in range(len(start)):
        point = list(start)
        point[index] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=lambda i: values[i])
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) <= 1e-12 * (abs(values[0]) + 1e-30):
            break
        centre = [sum(p[i] for p in points[:-1]) / (len(points) - 1) for i in range(len(start))]
        worst = points[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=lambda i: values[i])
    return points[best], values[best]


def golden_minimum(cost, low, high, iterations):
    """Minimum of a one-variable `cost` between `low` and `high` by golden
    section."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def scaled_residual(model, target):
    """Least-squares scale of `model` onto `target`, and the residual."""
    energy = sum(m * m for m in model)
    if energy <= 0:
        return 0.0, sum(t * t for t in target)
    scale = sum(m * t for m, t in zip(model, target)) / energy
    return scale, sum((scale * m - t) ** 2 for m, t in zip(model, target))


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def grid(start, stop, step=STEP):
    count = int(round((stop - start) / step))
    return [start + step * index for index in range(count + 1)]


def resample(time, values, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise FitError(f"the fit window {instants[0]:.4g} to {instants[-1]:.4g} s lies outside the run")
    result, index = [], 0
    for when in instants:
        while index + 2 < len(time) and time[index + 1] <= when:
            index += 1
        span = time[index + 1] - time[index]
        share = (when - time[index]) / span if span > 0 else 0.0
        result.append(values[index] + share * (values[index + 1] - values[index]))
    return result


def falls(time, values, start, stop):
    """Fall of a waveform from its mean over WINDOW_BEFORE ahead of `start`,
    on the model's grid from there to `stop`."""
    instants = grid(start - WINDOW_BEFORE, stop)
    samples = resample(time, values, instants)
    before = [s for t, s in zip(instants, samples) if t < start]
    level = sum(before) / len(before)
    return instants, [level - s for s in samples], level


def signal_current(time, current, instants, start):
    """Input current on the grid, less the leakage that flows before `start`,
    whose fall is already in the level that the falls are taken from."""
    samples = resample(time, current, instants)
    before = [c for t, c in zip(instants, samples) if t < start]
    leak = sum(before) / len(before)
    return [c - leak for c in samples]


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
    if determinant <= 1e-12 * s2 * s4:
        raise FitError("a quadratic fit needs three different charges")
    return (t1 * s4 - t2 * s3) / determinant, (s2 * t2 - s3 * t1) / determinant


# -----------------------------------------------------------------------------
# Stage fits
# -----------------------------------------------------------------------------

def fit_front(time, out2, current, start):
    """Rise of the charge amplifier and of the integrator's amplifier, tau_i
    and the transresistance N Ri from the front run's out2 after one charge.

    The two rises enter the pulse alike, so the shorter is given to the
    charge amplifier.
    """
    instants, fall, _ = falls(time, out2, start, start + WINDOW_AFTER)
    drive = signal_current(time, current, instants, start)
    if max(fall) <= -min(fall):
        raise FitError("out2 does not fall after the charge")

    def shape(point):
        tau_csa, tau_amp, tau_i = (math.exp(p) for p in point)
        return front_response(drive, tau_csa, tau_amp, tau_i, 1.0)

    def cost(point):
        return scaled_residual(shape(point), fall)[1]

    best, _ = nelder_mead(cost, [math.log(30e-9), math.log(90e-9), math.log(1e-6)])
    transresistance, residual = scaled_residual(shape(best), fall)
    tau_csa, tau_amp, tau_i = sorted(math.exp(p) for p in best[:2]) + [math.exp(best[2])]
    return {"tau_csa": tau_csa, "tau_amp": tau_amp, "tau_i": tau_i, "transresistance": transresistance,
            "rms": math.sqrt(residual / len(fall))}


def fit_back(time2, out2, time3, out3, start):
    """K, tau_s, damping and the output filter from the replay's out3 against
    the out2 that it replays, after one charge."""
    _, fall2, _ = falls(time2, out2, start, start + WINDOW_AFTER)
    _, fall3, _ = falls(time3, out3, start, start + WINDOW_AFTER)
    if max(fall3) <= -min(fall3):
        raise FitError("out3 does not fall after the charge")

    def shape(point):
        tau_s, damping, tau_out = (math.exp(p) for p in point)
        return back_response(fall2, 1.0, tau_s, damping, tau_out)

    def cost(point):
        return scaled_residual(shape(point), fall3)[1]

    best, _ = nelder_mead(cost, [math.log(1.1e-6), math.log(1.0), math.log(100e-9)])
    gain, residual = scaled_residual(shape(best), fall3)
    tau_s, damping, tau_out = (math.exp(p) for p in best)
    return {"gain": gain, "tau_s": tau_s, "damping": damping, "tau_out": tau_out,
            "rms": math.sqrt(residual / len(fall3))}


def fit_follower(time, out3, out, start, stop):
    """Gain, quadratic term (per volt) and time constant of out against out3
    over the whole charge train, falls taken from the level before `start`."""
    instants, fall3, _ = falls(time, out3, start, stop)
    _, fall, _ = falls(time, out, start, stop)

    def solve(tau):
        tracked = lag(fall3, tau)
        s2 = sum(x * x for x in tracked)
        s3 = sum(x ** 3 for x in tracked)
        s4 = sum(x ** 4 for x in tracked)
        t1 = sum(x * y for x, y in zip(tracked, fall))
        t2 = sum(x * x * y for x, y in zip(tracked, fall))
        determinant = s2 * s4 - s3 ** 2
        if determinant <= 0:
            raise FitError("out3 does not move in the follower fit")
        c1 = (t1 * s4 - t2 * s3) / determinant
        c2 = (s2 * t2 - s3 * t1) / determinant
        residual = sum((c1 * x + c2 * x * x - y) ** 2 for x, y in zip(tracked, fall))
        return c1, c2, residual

    # log tau from 1 to 100 ns
    tau = math.exp(golden_minimum(lambda log_tau: solve(math.exp(log_tau))[2],
                                  math.log(1e-9), math.log(100e-9), 30))
    c1, c2, residual = solve(tau)
    if c1 <= 0:
        raise FitError(f"follower gain {c1} is not positive")
    return {"gain": c1, "nonlinear": c2 / c1, "tau": tau, "rms": math.sqrt(residual / len(fall))}


def peak_falls(instants, fall, found):
    """Largest fall after each charge, before the next."""
    peaks = []
    for index, (start, _, _) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else instants[-1]
        window = [f for t, f in zip(instants, fall) if start <= t < stop]
        if not window:
            raise FitError(f"no samples after the charge at {start:.4g} s")
        peaks.append(max(window))
    return peaks


def fit_int_nonlinearity(time, out2, current, found, front):
    """Quadratic term of out2 (per volt): its measured peaks against the
    linear front response over the whole charge train."""
    start = found[0][0]
    instants, fall, _ = falls(time, out2, start, time[-1] - STEP)
    drive = signal_current(time, current, instants, start)
    linear = front_response(drive, front["tau_csa"], front["tau_amp"], front["tau_i"],
                            front["transresistance"])
    c1, c2 = quadratic_through_origin(peak_falls(instants, linear, found), peak_falls(instants, fall, found))
    return c2 / c1 ** 2


def recovery_gain(tau, back, follower):
    """Fall of out per volt of an out2 offset decaying with `tau`, once the
    stages have taken up its decay."""
    s = -1 / tau
    sallen_key_gain = back["gain"] / (back["tau_s"] ** 2 * s * s + 2 * back["damping"] * back["tau_s"] * s + 1)
    return follower["gain"] * sallen_key_gain / (1 + back["tau_out"] * s) / (1 + follower["tau"] * s)


def fit_recovery(time, out, release, charge, baseline, back, follower):
    """Offset of out2 at the release of hold (V), its decay (s) and whether
    the decay sits at a bound of RECOVERY_BOUNDS_US, from the channel run's
    baseline ahead of its charge against the static baseline.

    A decay at the upper bound leaves a nearly constant offset and one at the
    lower bound a step that is gone before the fit window. Either is returned
    rather than refused, so that the model can still be run and compared.
    """
    start, stop = release + RECOVERY_SKIP, charge - measure.BASELINE_WINDOW
    if stop - start < 2e-6:
        raise FitError(f"only {1e6 * (stop - start):.2g} us of baseline between the release and the charge")
    instants = grid(start, stop, 50e-9)
    short = [baseline - value for value in resample(time, out, instants)]

    def solve(log_tau):
        tau = math.exp(log_tau)
        shape = [recovery_gain(tau, back, follower) * math.exp(-(t - release) / tau) for t in instants]
        offset, residual = scaled_residual(shape, short)
        return offset, residual

    low, high = (math.log(bound * 1e-6) for bound in RECOVERY_BOUNDS_US)
    tries = [low + (high - low) * index / 60 for index in range(61)]
    best = min(tries, key=lambda value: solve(value)[1])
    low, high = max(low, best - (high - low) / 60), min(high, best + (high - low) / 60)
    log_tau = golden_minimum(lambda value: solve(value)[1], low, high, 40)
    decay = math.exp(log_tau)
    at_bound = any(abs(decay / (1e-6 * bound) - 1) <= RECOVERY_BOUND_SHARE for bound in RECOVERY_BOUNDS_US)
    return solve(log_tau)[0], decay, at_bound


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def output_fall(fall3, follower):
    return follower["gain"] * fall3 * (1 + follower["nonlinear"] * fall3)


def static_fall3(leak, front, copy_error, int_nonlinear, back):
    fall2 = front["transresistance"] * (1 + copy_error) * leak
    return back["gain"] * fall2 * (1 + int_nonlinear * fall2)


def fit(code, rc_factor, stages, levels):
    """The model's parameters from the stage fits and levels of one corner.

    `stages` holds front, back and follower as their fits return them, the
    quadratic term of out2 and the levels of out2 at both leakages. `levels`
    holds the baseline of out at 10 pA, the reset drops, the bias start, the
    floor, the sleep and hold levels and the recovery (offset, decay).
    """
    tap = tap_sum(code)
    if not rc_factor > 0:
        raise FitError(f"RC factor {rc_factor} is not positive")
    front, back, follower = stages["front"], stages["back"], stages["follower"]
    if not levels["reset_high_mv"] > levels["reset_low_mv"] > 0:
        raise FitError(f"reset drops {levels['reset_low_mv']} and {levels['reset_high_mv']} mV "
                       "are not rising with leakage")
    if not front["transresistance"] > 0 or not back["gain"] > 0:
        raise FitError("a stage gain is not positive")

    # the copies' DC share from out2's fall between the two leakages
    out2_shift = stages["out2_low"] - stages["out2_high"]
    copy_error = out2_shift / (front["transresistance"] * (LEAK_HIGH - LEAK_LOW)) - 1
    ri = front["transresistance"] / COPIES
    fall3 = static_fall3(LEAK_LOW, front, copy_error, stages["int_nonlinear"], back)
    offset, decay = levels["recovery"]
    return {
        "RC_FACTOR": rc_factor,
        "TAU_CSA_NS": 1e9 * front["tau_csa"],
        "RESET_LOW_MV": levels["reset_low_mv"],
        "RESET_HIGH_MV": levels["reset_high_mv"],
        "COPY_ERROR": copy_error,
        "TAU_AMP_NS": 1e9 * front["tau_amp"],
        "CI_FF": 1e15 * front["tau_i"] / ri,
        "RI_MOHM": 1e-6 * ri / tap,
        "INT_NONLINEAR": stages["int_nonlinear"],
        "SK_GAIN": back["gain"],
        "TAU_S_US": 1e6 * back["tau_s"] / tap,
        "SK_DAMPING": back["damping"],
        "TAU_OUT_NS": 1e9 * back["tau_out"],
        "FOLLOWER_GAIN": follower["gain"],
        "FOLLOWER_NONLIN": follower["nonlinear"],
        "TAU_FOLLOWER_NS": 1e9 * follower["tau"],
        "BASELINE_V": levels["baseline_low"] + output_fall(fall3, follower),
        "FLOOR_V": levels["floor_v"],
        "SLEEP_V": levels["sleep_v"],
        "HOLD_V": levels["hold_v"],
        "RECOVERY_MV": 1e3 * offset,
        "RECOVERY_US": 1e6 * decay,
        "BIAS_START_US": levels["bias_start_us"],
    }


# -----------------------------------------------------------------------------
# Pulse shape
# -----------------------------------------------------------------------------

def determinant3(rows):
    return (rows[0][0] * (rows[1][1] * rows[2][2] - rows[1][2] * rows[2][1])
            - rows[0][1] * (rows[1][0] * rows[2][2] - rows[1][2] * rows[2][0])
            + rows[0][2] * (rows[1][0] * rows[2][1] - rows[1][1] * rows[2][0]))


def parabola_vertex(times, values):
    """Instant and value of the vertex of the least-squares parabola."""
    if len(times) < 3:
        raise FitError("a parabola needs three or more points")
    centre = times[len(times) // 2]
    xs = [t - centre for t in times]
    sums = [sum(x ** k for x in xs) for k in range(5)]
    moments = [sum(x ** k * y for x, y in zip(xs, values)) for k in range(3)]
    matrix = [[sums[0], sums[1], sums[2]], [sums[1], sums[2], sums[3]], [sums[2], sums[3], sums[4]]]
    determinant = determinant3(matrix)
    if determinant == 0:
        raise FitError("the points around the peak do not place a parabola")

    def replaced(column):
        rows = [row[:] for row in matrix]
        for row, moment in zip(rows, moments):
            row[column] = moment
        return determinant3(rows)

    c0, c1, c2 = (replaced(column) / determinant for column in range(3))
    if c2 <= 0:
        raise FitError("the pulse has no rounded peak")
    x = -c1 / (2 * c2)
    return centre + x, c0 + c1 * x + c2 * x * x


def pulse_shape(time, out, start, stop):
    """Amplitude (V), peak instant after `start` (s) and the tail at
    TAIL_US after the peak (% of the amplitude) of a falling pulse."""
    baseline, amplitude, _ = measure.shaped_pulse(time, out, start, stop)
    window = [i for i, t in enumerate(time) if start <= t <= min(stop, start + measure.PULSE_WINDOW)]
    lowest = min(window, key=lambda i: out[i])
    near = [i for i in window if abs(time[i] - time[lowest]) <= PEAK_SPAN]
    peak, _ = parabola_vertex([time[i] for i in near], [out[i] for i in near])
    tails = []
    for delay in TAIL_US:
        when = peak + delay * 1e-6
        if when > time[-1]:
            raise FitError(f"the run ends before the tail {delay} us after the peak")
        tails.append(100 * (baseline - measure.value_at(time, out, when)) / amplitude)
    return amplitude, peak - start, tails


def falling_edge(time, signal):
    """First instant at which a logic signal falls through half its highest level."""
    level = max(signal) / 2
    for index in range(1, len(signal)):
        if signal[index - 1] >= level > signal[index]:
            share = (signal[index - 1] - level) / (signal[index - 1] - signal[index])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise FitError("a logic signal never falls")


def level_windows(enabled, released):
    """Windows of the sleep level before en rises and of the hold level before
    hold opens."""
    return (enabled - 0.5e-6, enabled - 0.05e-6), (released - 1.5e-6, released - 0.1e-6)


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
    unknown = [key for key in parameters if key not in PARAMETERS + NOISE_PARAMETERS]
    if unknown:
        raise FitError(f"the model has no parameter {', '.join(unknown)}")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f"-I{kit}", "-s", "mudex_bench",
               "-o", target]
    for key in PARAMETERS + NOISE_PARAMETERS:
        if key in parameters:
            value = parameters[key]
            command.append(f"-Pmudex_bench.{key}={int(value)}" if key == "SEED" else
                           f"-Pmudex_bench.{key}={value:.9g}")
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
# Hit charges 12 us apart, once the baseline has recovered from the wake as
# the channel's static benches find it
HIT_CHARGES_FC = [0.2, 0.5, 1, 2, 4, 6, 8]
HIT_START_NS = 200000.0
SPACING_NS = 12000.0

# Agreement charges after ready: 4 fC, on which the rows are judged, then a
# small charge once that pulse has decayed, read as a record
AGREEMENT_FC = 4.0
AGREEMENT_NS = 50000.0
SMALL_FC = 1.3
SMALL_NS = 65000.0
AGREEMENT_CHARGES = [(AGREEMENT_NS, AGREEMENT_FC), (SMALL_NS, SMALL_FC)]
AGREEMENT_STOP_NS = 75000.0


def found_charges(charges):
    """(start s, stop s, fC) of charges given as (start ns, fC)."""
    return [(start * 1e-9, (start + 110) * 1e-9, fc) for start, fc in charges]


def pulse_train(time, output, found):
    """(charge fC, amplitude V, peaking s, baseline V) of each charge."""
    results = []
    for index, (start, _, charge) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else time[-1]
        baseline, amplitude, peaking = measure.shaped_pulse(time, output, start, stop)
        results.append((charge, amplitude, peaking, baseline))
    return results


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
    charges = [(HIT_START_NS, 4.0), (HIT_START_NS + 200000.0, 4.0)]
    points = stimulus(LEAK_LOW, charges, steps=[(HIT_START_NS + 15000.0, LEAK_HIGH)])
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
    found = found_charges(charges)
    results = measure.pulse_results(time, out, [(start, charge) for start, _, charge in found])
    final_baseline, final_gain = measure.final_values(results[-2:])
    settled = measure.settling(results[:-2], final_baseline, final_gain, limit_mv=10, limit_pct=2)
    enabled = WAKE_NS * 1e-9
    raised = measure.rising_edge(time, ready, after=enabled / 2)
    return 1e6 * (max(settled, raised) - enabled)


def agreement_run(vvp, folder, leak):
    """Model waveform of the agreement charges after the wake, as the channel
    run drives it."""
    points = stimulus(leak, AGREEMENT_CHARGES, stop_ns=AGREEMENT_STOP_NS)
    time, out, _, _ = run_model(vvp, points, folder, "model_agree")
    return time, out


def write_parameters(parameters, path):
    """The fitted parameters as iverilog -P lines, for a user of the model."""
    with open(path, "w") as handle:
        for key in PARAMETERS + NOISE_PARAMETERS:
            if key in parameters:
                handle.write(f"{key} = {parameters[key]:.6g}\n")
