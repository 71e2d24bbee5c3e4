#!/usr/bin/env python3
# =============================================================================
# measure.py  Pulse, gain and linearity figures from bench waveforms
# =============================================================================
"""Figures that the benches print from the waveforms that their decks write.

Each bench deck writes `wave.txt` with ngspice's wrdata into its run folder
($SIGNOFF_DIR). Every figure is printed as "name = number". Any missing,
short or garbled input raises MeasureError and exits non-zero, so that the
run fails instead of printing a figure.
"""

import math
import os
import re
import sys

# Charge stimulus. The pixel benches drive a transconductor of 1 uS from the
# stimulus node, so its voltage reads as the current leaving the input. The
# test-capacitor benches write the test source, and a step of it falls by
# STEP_VOLTS or more.
PIXEL_SIEMENS = 1e-6
STEP_VOLTS = 1e-3
FLAT_VOLTS = 1e-9
# The function bench holds a copy of Ct (Xctcopy), and reads the capacitance
# between test and in from the netlist that it simulated.
FUNCTION_DECK = "benches/function.sp"
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
# A charge pulse starts where its current first exceeds this share of its peak.
PULSE_EDGE_SHARE = 0.02
# Baseline: mean output over this window before a pulse starts.
BASELINE_WINDOW = 0.5e-6
# Peaking time runs from this share of the amplitude to the peak.
PEAKING_SHARE = 0.05
# A peak is sought within this time after its charge pulse starts.
PULSE_WINDOW = 8e-6
# A pulse read apart from later falls peaks at the first minimum, at least
# PEAK_FLOOR deep, from which the output climbs back by RECOVERY_SHARE of its
# depth.
PEAK_FLOOR = 1e-3
RECOVERY_SHARE = 0.25

# Leak bench: the feedback capacitor, the high leakage, and the window over
# which the slope of out1 - in is taken before the second charge.
FEEDBACK_FARAD = 300e-15
LEAK_HIGH_AMPERE = 2e-9
SLOPE_WINDOW = 2e-6

# Test steps of the wake's static reference, whose mean gives the final
# baseline and gain
REFERENCE_STEPS = 2

# Loops of the loop bench, in the order of its injections: the charge
# amplifier with hold open at 10 pA and at 2 nA and with hold closed, the
# integrator, the Sallen-Key amplifier, the shaper's reference buffer and the
# bias block's vgf buffer.
LOOPS = ["csa", "csa", "csa", "int", "sk", "ref", "vgf"]
# The core bench opens only the charge amplifier's loop.
CORE_LOOPS = ["csa"]
# Loops of the rail bench, in the order of its injections: the shunt, the
# pass device's copy and the servo.
RAIL_LOOPS = ["shunt", "mirror", "trim"]
# Frequencies at which the rail bench reports the rejection and the noise at
# vq, and the band in which it seeks the worst rejection.
REJECTION_POINTS = [("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("10m", 1e7)]
NOISE_POINTS = [("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1m", 1e6)]
REJECTION_BAND = (1e3, 1e7)

ELECTRON_FC = 1.602176634e-4
# Sources listed by the noise bench, largest first
NOISE_SOURCES = 8
# Supply current of the awake channel at the typical corner. An ENC taken
# from an operating point that draws less than half of it comes from a
# channel that is not awake, and is refused.
ACTIVE_SUPPLY_UA = 700


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_wrdata_columns(path, columns, width):
    """Scale and `columns` vectors from an ngspice wrdata file.

    wrdata writes each vector as its scale followed by its value, or by its
    real and imaginary parts, so a vector takes `width` columns and returns
    `width` - 1 lists.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    scale, values = [], [[[] for _ in range(width - 1)] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width * columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width * columns}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if any(not math.isfinite(value) for value in numbers):
                raise MeasureError(f"{path}:{number}: not a finite number")
            scale.append(numbers[0])
            for index in range(columns):
                for part in range(width - 1):
                    values[index][part].append(numbers[width * index + 1 + part])
    if len(scale) < 10:
        raise MeasureError(f"{path}: only {len(scale)} points")
    return scale, values


def read_complex(path, columns):
    """Frequency and `columns` complex vectors from an ngspice wrdata file."""
    frequency, values = read_wrdata_columns(path, columns, 3)
    return frequency, [[complex(re, im) for re, im in zip(*pair)] for pair in values]


def read_wrdata(path, columns):
    """Time and `columns` value vectors from an ngspice wrdata file."""
    time, values = read_wrdata_columns(path, columns, 2)
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [parts[0] for parts in values]


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?")
SPICE_SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A SPICE value with its scale suffix, or None where it is no plain number."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def netlist_statements(path):
    """(line number, lower-case fields) of each statement of a SPICE file,
    with continuation lines joined and comments cut."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist {path}")
    statements = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not statements:
                    raise MeasureError(f"{path}:{number}: continuation without a statement")
                statements[-1][1].extend(line[1:].split())
            else:
                statements.append((number, line.split()))
    return statements


def instance_parts(fields):
    """Nodes, model and parameters of a subcircuit instance line."""
    words = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return words[:-1], words[-1] if words else "", parameters


def ct_capacitance(path, first="test", second="in"):
    """The MIMs and the other capacitance between `first` and `second`.

    Returns the (w, l) of each MIM device between the two nodes, and the sum
    in F of every plain capacitor between them, both from the one subcircuit
    that holds the MIMs (the extracted core, or the charge amplifier of the
    schematic). A MIM with parameters other than w and l, or a capacitor
    between the nodes whose value does not read, fails.
    """
    pair = {first, second}
    mims, plain, subcircuit = {}, {}, None
    for number, fields in netlist_statements(path):
        head = fields[0]
        if head == ".subckt":
            subcircuit = fields[1] if len(fields) > 1 else ""
        elif head == ".ends":
            subcircuit = None
        elif head.startswith("x"):
            nodes, model, parameters = instance_parts(fields)
            if model != MIM_DEVICE or set(nodes) != pair or len(nodes) != 2:
                continue
            size = [spice_number(parameters.get(key, "")) for key in ("w", "l")]
            if set(parameters) != {"w", "l"} or None in size:
                raise MeasureError(f"{path}:{number}: unreadable {MIM_DEVICE} '{' '.join(fields)}'")
            mims.setdefault(subcircuit, []).append(tuple(size))
        elif head.startswith("c") and len(fields) >= 3 and set(fields[1:3]) == pair:
            value = spice_number(fields[3]) if len(fields) == 4 else None
            if value is None or value < 0:
                raise MeasureError(f"{path}:{number}: unreadable capacitor '{' '.join(fields)}'")
            plain[subcircuit] = plain.get(subcircuit, 0.0) + value
    if len(mims) != 1:
        raise MeasureError(f"{path}: {MIM_DEVICE} between {first} and {second} in {len(mims)} "
                           "subcircuits, expected 1")
    subcircuit, sizes = next(iter(mims.items()))
    return sizes, plain.get(subcircuit, 0.0)


def copy_size(path):
    """(w, l) of the copy of Ct, Xctcopy, in a bench deck."""
    found = []
    for number, fields in netlist_statements(path):
        if fields[0] != "xctcopy":
            continue
        nodes, model, parameters = instance_parts(fields)
        size = [spice_number(parameters.get(key, "")) for key in ("w", "l")]
        if model != MIM_DEVICE or len(nodes) != 2 or set(parameters) != {"w", "l"} or None in size:
            raise MeasureError(f"{path}:{number}: the copy of Ct is no plain {MIM_DEVICE}")
        found.append(tuple(size))
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} copies of Ct, expected 1")
    return found[0]


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"instant {when:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean_over(time, values, start, stop):
    """Time average of a waveform between two instants (trapezoids)."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    points = [start] + [t for t in time if start < t < stop] + [stop]
    samples = [value_at(time, values, t) for t in points]
    area = sum((points[i + 1] - points[i]) * (samples[i] + samples[i + 1]) / 2
               for i in range(len(points) - 1))
    return area / (stop - start)


def pulses(time, stimulus, siemens):
    """(start, stop, charge in fC) of each charge pulse in the stimulus."""
    peak = max(abs(value) for value in stimulus)
    if peak <= 0:
        raise MeasureError("the stimulus holds no charge pulse")
    threshold = PULSE_EDGE_SHARE * peak
    found, start = [], None
    for index, value in enumerate(stimulus):
        if start is None and abs(value) > threshold:
            start = index
        elif start is not None and abs(value) <= threshold:
            found.append((start, index))
            start = None
    if start is not None:
        raise MeasureError("the last charge pulse runs past the end of the run")
    result = []
    for first, last in found:
        first = max(first - 1, 0)
        charge = sum((time[i + 1] - time[i]) * (stimulus[i] + stimulus[i + 1]) / 2
                     for i in range(first, last))
        result.append((time[first], time[last], charge * siemens * 1e15))
    return result


def source_steps(time, source):
    """(start, fall in V) of each falling step of the test source of at
    least STEP_VOLTS."""
    found, falling, start = [], False, None
    for index in range(len(source) - 1):
        fall = source[index] - source[index + 1]
        if not falling and fall > FLAT_VOLTS:
            falling, start, level = True, time[index], source[index]
        elif falling and fall <= FLAT_VOLTS:
            falling = False
            if level - source[index] >= STEP_VOLTS:
                found.append((start, level - source[index]))
    if falling:
        raise MeasureError("the test source is still falling at the end of the run")
    return found


def shaped_pulse(time, output, start, stop):
    """Baseline, amplitude and peaking time of the falling pulse after `start`.

    The pulse falls from the baseline. Its peak is the lowest output between
    `start` and the earlier of `stop` and PULSE_WINDOW later, and the peaking
    time runs from the first crossing of PEAKING_SHARE of the amplitude to
    that peak.
    """
    stop = min(stop, start + PULSE_WINDOW)
    baseline = mean_over(time, output, start - BASELINE_WINDOW, start)
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    if len(window) < 3:
        raise MeasureError(f"too few points between {start:.4g} and {stop:.4g} s")
    lowest = min(window, key=lambda i: output[i])
    amplitude = baseline - output[lowest]
    if amplitude <= 0:
        raise MeasureError(f"no falling pulse after {start:.4g} s")
    level = baseline - PEAKING_SHARE * amplitude
    crossing = None
    for i in window:
        if i >= lowest:
            break
        if output[i] > level >= output[i + 1]:
            share = (output[i] - level) / (output[i] - output[i + 1])
            crossing = time[i] + share * (time[i + 1] - time[i])
            break
    if crossing is None:
        raise MeasureError(f"the pulse after {start:.4g} s never crosses {PEAKING_SHARE:.0%}")
    return baseline, amplitude, time[lowest] - crossing


def isolated_pulse(time, output, start, stop):
    """Baseline and amplitude of the falling pulse after `start`, apart from
    any later fall of the output.

    The baseline is the mean over BASELINE_WINDOW before `start`. The peak is
    the first minimum after `start` from which the output climbs back by
    RECOVERY_SHARE of its depth before `stop`. A pulse that never climbs back,
    or whose minimum lies more than PULSE_WINDOW after `start`, has run into a
    later fall and gives no figure.
    """
    baseline = mean_over(time, output, start - BASELINE_WINDOW, start)
    lowest = None
    for index, when in enumerate(time):
        if when < start:
            continue
        if when > stop:
            break
        if lowest is None or output[index] < output[lowest]:
            lowest = index
            continue
        depth = baseline - output[lowest]
        if depth >= PEAK_FLOOR and output[index] - output[lowest] >= RECOVERY_SHARE * depth:
            if time[lowest] - start > PULSE_WINDOW:
                raise MeasureError(f"the pulse after {start:.4g} s peaks {time[lowest] - start:.3g} s "
                                   "later, so it cannot be told from a later fall")
            return baseline, depth
    raise MeasureError(f"the pulse after {start:.4g} s never climbs back by {RECOVERY_SHARE:.0%} "
                       f"of its depth before {stop:.4g} s")


def line_fit(charges, amplitudes):
    """Least-squares slope and intercept."""
    count = len(charges)
    if count < 2 or count != len(amplitudes):
        raise MeasureError("a line fit needs two or more paired points")
    mean_charge = sum(charges) / count
    mean_amplitude = sum(amplitudes) / count
    spread = sum((q - mean_charge) ** 2 for q in charges)
    if spread == 0:
        raise MeasureError("a line fit needs two different charges")
    slope = sum((q - mean_charge) * (a - mean_amplitude)
                for q, a in zip(charges, amplitudes)) / spread
    return slope, mean_amplitude - slope * mean_charge


def nonlinearity_pct(charges, amplitudes):
    """Largest deviation from the best-fit line, in % of the full-scale fit."""
    slope, intercept = line_fit(charges, amplitudes)
    full_scale = slope * max(charges) + intercept
    if full_scale <= 0:
        raise MeasureError("the fit has no positive full scale")
    worst = max(abs(a - (slope * q + intercept)) for q, a in zip(charges, amplitudes))
    return 100 * worst / full_scale


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def hit(folder):
    """Gain, peaking time and INL of a train of charge pulses."""
    time, (output, stimulus) = read_wrdata(os.path.join(folder, "wave.txt"), 2)
    found = pulses(time, stimulus, PIXEL_SIEMENS)
    if len(found) < 3:
        raise MeasureError(f"{len(found)} charge pulses, expected at least 3")
    figures = []
    charges, amplitudes = [], []
    for index, (start, _, charge) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else time[-1]
        _, amplitude, peaking = shaped_pulse(time, output, start, stop)
        charges.append(charge)
        amplitudes.append(amplitude * 1e3)
        figures.append(("tpeak_us", peaking * 1e6))
    slope, _ = line_fit(charges, amplitudes)
    figures.append(("gain_mv_fc", slope))
    figures.append(("inl_pct", nonlinearity_pct(charges, amplitudes)))
    return figures


def leak_changes(time, output, found):
    """Signed gain change in % and baseline shift in mV from the first charge
    pulse, at the low leakage, to the second, at the high one.

    Each pulse is read after its own charge against the baseline just before
    it, so that the fall of the baseline at the leakage step is never taken
    for the first pulse.
    """
    if len(found) != 2:
        raise MeasureError(f"{len(found)} charge pulses, expected 2")
    (first, _, charge_low), (second, _, charge_high) = found
    base_low, amp_low = isolated_pulse(time, output, first, second)
    base_high, amp_high = isolated_pulse(time, output, second, time[-1])
    gain_low = amp_low / charge_low
    gain_high = amp_high / charge_high
    return 100 * (gain_high / gain_low - 1), 1e3 * (base_high - base_low)


def leak(folder):
    """Gain change and baseline shift between the two leakage levels.

    The deck injects the same charge once at each level. The figures are
    magnitudes because the baseline falls as the leakage rises. The share of
    the high leakage that the reset device carries when the second charge
    arrives is the rest of what the feedback capacitor still carries while
    out1 climbs.
    """
    time, (output, stimulus, feedback) = read_wrdata(os.path.join(folder, "wave.txt"), 3)
    found = pulses(time, stimulus, PIXEL_SIEMENS)
    gain_change, baseline_shift = leak_changes(time, output, found)
    second = found[1][0]
    slope = (value_at(time, feedback, second) - value_at(time, feedback, second - SLOPE_WINDOW)) / SLOPE_WINDOW
    share = 100 * (1 - FEEDBACK_FARAD * slope / LEAK_HIGH_AMPERE)
    return [("gain_change_pct", abs(gain_change)),
            ("baseline_shift_mv", abs(baseline_shift)),
            ("reset_share_pct", share)]


def rising_edge(time, signal, after=None):
    """First instant at which a logic signal rises through half its highest
    level. With `after`, the signal must first fall below a quarter of that
    level after that instant, so that an unknown level near half the supply
    at the start is not taken for the edge."""
    level = max(signal) / 2
    if level <= 0:
        raise MeasureError("a logic signal never rises")
    low = after is None
    for index in range(1, len(signal)):
        if not low:
            low = time[index] > after and signal[index] < level / 2
            continue
        if signal[index - 1] < level <= signal[index]:
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError("a logic signal never rises")


def function(folder, netlist=None, deck=FUNCTION_DECK):
    """Peak of the one test charge after the wake, the charge that reached
    the input, and when ready rose.

    The test source also charges the rest of the test line's load, so the
    charge is taken through the capacitance between test and in alone, times
    the fall of the source. The netlist (by default the one that signoff
    simulated, $SIGNOFF_NETLIST) gives the MIMs between the two nodes and the
    parasitic capacitance beside them. Each MIM counts at the value that the
    deck printed for its copy of Ct (mim_ff), at the same corner, and the
    input counts as held still by the amplifier.
    """
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST names no netlist")
    time, (output, source, _, ready, enable) = read_wrdata(os.path.join(folder, "wave.txt"), 5)
    found = source_steps(time, source)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} test charges, expected 1")
    start, fall = found[0]
    _, amplitude, peaking = shaped_pulse(time, output, start, time[-1])
    enabled = rising_edge(time, enable)
    raised = rising_edge(time, ready, after=enabled)

    # capacitance between test and in
    mim_farad = printed_value(os.path.join(folder, "run.log"), "mim_ff") * 1e-15
    if mim_farad <= 0:
        raise MeasureError(f"the copy of Ct reads {mim_farad:.4g} F")
    sizes, parasitic = ct_capacitance(netlist)
    size = copy_size(deck)
    if any(abs(w - size[0]) > 1e-9 or abs(l - size[1]) > 1e-9 for w, l in sizes):
        raise MeasureError(f"a MIM between test and in is not {size[0]:g} by {size[1]:g} um, as its copy is")
    farad = len(sizes) * mim_farad + parasitic
    return [("peak_mv", amplitude * 1e3), ("charge_fc", farad * fall * 1e15), ("ct_ff", farad * 1e15),
            ("tpeak_us", peaking * 1e6), ("ready_us", (raised - enabled) * 1e6)]


def pulse_results(time, output, events):
    """(start, baseline, gain) of each (start, size) event, None where no
    pulse shows. The gain is the amplitude per unit of the event's size."""
    if not events:
        raise MeasureError("no charge or test step")
    results = []
    for index, (start, size) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        try:
            baseline, amplitude, _ = shaped_pulse(time, output, start, stop)
            results.append((start, baseline, amplitude / size))
        except MeasureError:
            results.append((start, None, None))
    return results


def final_values(results):
    """Mean baseline and gain of results that must each make a pulse."""
    if not results or any(baseline is None for _, baseline, _ in results):
        raise MeasureError("a charge that gives a final value makes no pulse")
    return (sum(baseline for _, baseline, _ in results) / len(results),
            sum(gain for _, _, gain in results) / len(results))


def reference_values(path):
    """Final baseline and gain from the REFERENCE_STEPS test steps of the
    static reference.

    Gains are taken per volt of the test step. Every step of the wake and of
    its reference drives the same test line, so they compare exactly, while
    the charge integrated from the source's current picks up the simulator's
    ringing on that stiff node, which differs with the time steps taken.
    """
    time, (output, source, _) = read_wrdata(path, 3)
    results = pulse_results(time, output, source_steps(time, source))
    if len(results) != REFERENCE_STEPS:
        raise MeasureError(f"{len(results)} test steps in {path}, expected {REFERENCE_STEPS}")
    return final_values(results)


def settling(results, final_baseline, final_gain, limit_mv, limit_pct):
    """Start of the first test charge from which every later one is settled.

    A charge is settled when its baseline lies within limit_mv of the final
    one and its gain within limit_pct. A charge that makes no falling pulse
    is unsettled, and so must the last one not be.
    """
    settled = None
    for start, baseline, gain in reversed(results):
        if (baseline is None or abs(baseline - final_baseline) > limit_mv * 1e-3
                or abs(gain / final_gain - 1) > limit_pct / 100):
            break
        settled = start
    if settled is None:
        raise MeasureError("the channel is not settled at its last test charge")
    return settled


def wake_results(folder):
    """The wake's charges, its final baseline and gain from the static
    reference, and the instants at which en and ready rose."""
    time, (output, source, _, ready, enable) = read_wrdata(os.path.join(folder, "wave.txt"), 5)
    results = pulse_results(time, output, source_steps(time, source))
    final_baseline, final_gain = reference_values(os.path.join(folder, "reference.txt"))
    enabled = rising_edge(time, enable)
    raised = rising_edge(time, ready, after=enabled)
    return results, final_baseline, final_gain, enabled, raised


def wake_figures(results, final_baseline, final_gain, enabled, raised):
    """Enable to a settled channel, how that compares with ready, and how far
    baseline and gain still lie from their final values after ready."""
    settled = settling(results, final_baseline, final_gain, limit_mv=10, limit_pct=2)
    after = [(baseline, gain) for start, baseline, gain in results if start >= raised]
    if not after or any(baseline is None for baseline, _ in after):
        raise MeasureError("no settled test charge after ready")
    drift_mv = max(abs(baseline - final_baseline) for baseline, _ in after) * 1e3
    drift_pct = max(abs(gain / final_gain - 1) for _, gain in after) * 100
    return [("wake_us", (max(settled, raised) - enabled) * 1e6),
            ("settle_us", (settled - enabled) * 1e6),
            ("ready_us", (raised - enabled) * 1e6),
            ("ready_early_us", max(0.0, settled - raised) * 1e6),
            ("drift_mv", drift_mv),
            ("drift_pct", drift_pct)]


def wake(folder):
    """The wake's figures from its run folder."""
    return wake_figures(*wake_results(folder))


def wake_tail(folder):
    """The wake's figures, and how far its last two test charges lie from the
    static reference, signed, for the record of the whole wake."""
    results, final_baseline, final_gain, enabled, raised = wake_results(folder)
    tail = results[-2:]
    if len(tail) < 2 or any(baseline is None for _, baseline, _ in tail):
        raise MeasureError("the last two test charges must make pulses")
    figures = wake_figures(results, final_baseline, final_gain, enabled, raised)
    for label, (_, baseline, gain) in zip(("before_last", "last"), tail):
        figures.append((f"{label}_baseline_mv", (baseline - final_baseline) * 1e3))
        figures.append((f"{label}_gain_pct", (gain / final_gain - 1) * 100))
    return figures


def noise_totals(path):
    """Integrated output noise in V rms, whole and by device, from run.log.

    ngspice prints each device's total and then its parts, whose names extend
    the total's name by a dot or an underscore. Only the totals are kept.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no simulator log {path}")
    total, named = None, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) != 2 or not fields[0].strip().startswith("onoise_total"):
                continue
            name = fields[0].strip()
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}: unreadable noise line {line.strip()}") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}: noise of {name} is {value}")
            if name == "onoise_total":
                total = value
            else:
                named[name[len("onoise_total_"):]] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no integrated output noise")
    devices = {name: value for name, value in named.items()
               if not any(name.startswith(other + "." ) or name.startswith(other + "_")
                          for other in named if other != name)}
    return total, devices


def noise_groups(devices):
    """Noise by instance, with the simulator's type prefix and the kit's inner names cut."""
    groups = {}
    for name, value in devices.items():
        path = name.split(".")
        if len(path[0]) == 1:
            path = path[1:]
        for index, part in enumerate(path):
            if index and part.startswith(("msky130", "rbody", "rhead", "x0")):
                path = path[:index]
                break
        key = ".".join(path)
        groups[key] = groups.get(key, 0.0) + value ** 2
    return {key: math.sqrt(value) for key, value in groups.items()}


def printed_value(path, name):
    """The one value that a deck printed as "name = number" in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"no simulator log {path}")
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    found.append(float(fields[1]))
                except ValueError:
                    raise MeasureError(f"{path}: unreadable line {line.strip()}") from None
    if len(found) != 1 or not math.isfinite(found[0]):
        raise MeasureError(f"{path}: {len(found)} readable values of {name}, expected 1")
    return found[0]


def noise(folder):
    """ENC from the integrated output noise and the peak of 1 fC, refused
    where the operating point of the noise analysis draws less than half the
    active supply current."""
    log = os.path.join(folder, "run.log")
    supply = printed_value(log, "noise_supply_ua")
    if supply < ACTIVE_SUPPLY_UA / 2:
        raise MeasureError(f"the noise operating point draws {supply:.3g} uA, under half the active "
                           f"{ACTIVE_SUPPLY_UA} uA, so the channel is not awake")
    total, devices = noise_totals(log)
    time, (output, stimulus) = read_wrdata(os.path.join(folder, "wave.txt"), 2)
    found = pulses(time, stimulus, PIXEL_SIEMENS)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} charge pulses, expected 1")
    start, _, charge = found[0]
    _, amplitude, _ = shaped_pulse(time, output, start, time[-1])
    volts_per_electron = amplitude / charge * ELECTRON_FC
    figures = [("enc_e", total / volts_per_electron), ("noise_supply_ua", supply)]
    groups = noise_groups(devices)
    for key in sorted(groups, key=groups.get, reverse=True)[:NOISE_SOURCES]:
        print(f"noise source {key}: {groups[key] / volts_per_electron:.1f} e")
    return figures


def loop_gain(forward, ret, injected):
    """Loop gain from a series voltage and a shunt current injection.

    `forward` and `ret` are the voltages on the amplifier side and on the
    feedback side in the voltage run, and `injected` is the current of the
    series source (amplifier side to feedback side) in the current run, with
    1 A pushed into the amplifier side. 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), with
    Tv = -ret/forward and Ti the ratio of the currents into the feedback side
    and into the amplifier, i / (1 - i), so that 1/(1+Ti) = 1 - i.
    """
    voltage = -ret / forward
    return 1 / (1 / (1 + voltage) + (1 - injected)) - 1


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The sweep must start where the loop gain is flat, so that its phase there
    gives the sign of the feedback. The phase is followed continuously from
    there. A phase above zero at the crossing is taken whole turns lower,
    because a loop that leads through a full turn below its crossing (the
    integrator's, through N Cf to out1 and the copies) ends up a turn above
    its true phase. A lag past -180 degrees is kept, and fails.
    """
    phases, previous = [], None
    for value in gain:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    if abs(gain[0]) <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if abs(phases[0]) > 90:
        raise MeasureError(f"the loop feeds back positively at low frequency ({phases[0]:.0f} deg)")
    for index in range(1, len(gain)):
        high, low = abs(gain[index - 1]), abs(gain[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(frequency[index - 1])
                                + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            if phase > 0:
                phase -= 360 * math.ceil(phase / 360)
            return 180 + phase, crossing
    raise MeasureError("the loop gain never falls through 1")


def loop_margins(folder, loops):
    """Phase margin of each feedback amplifier, in the deck's order of loops."""
    frequency, voltages = read_complex(os.path.join(folder, "loop_v.txt"), 2 * len(loops))
    check, currents = read_complex(os.path.join(folder, "loop_i.txt"), len(loops))
    if check != frequency:
        raise MeasureError("the two injection runs have different frequencies")
    figures = []
    for index, name in enumerate(loops):
        forward, ret = voltages[2 * index], voltages[2 * index + 1]
        gain = [loop_gain(f, r, i) for f, r, i in zip(forward, ret, currents[index])]
        margin, crossing = phase_margin(frequency, gain)
        figures.append((f"pm_{name}_deg", margin))
        figures.append((f"fc_{name}_mhz", crossing / 1e6))
    return figures


def loop(folder):
    """Phase margins of the channel's loops."""
    return loop_margins(folder, LOOPS)


def core_loop(folder):
    """Phase margin of the charge amplifier on the drawn core alone."""
    return loop_margins(folder, CORE_LOOPS)


# -----------------------------------------------------------------------------
# Quiet rail
# -----------------------------------------------------------------------------

def log_value_at(frequency, values, target):
    """Log-log interpolation of a positive spectrum at one frequency."""
    if any(value <= 0 for value in values) or any(f <= 0 for f in frequency):
        raise MeasureError("a spectrum to interpolate on log scales must be positive")
    logs = [math.log(value) for value in values]
    return math.exp(value_at([math.log(f) for f in frequency], logs, math.log(target)))


def rejection_figures(frequency, gain):
    """Rejection of the supply at vq in dB at each point and at its worst in the band.

    `gain` is vq over the supply's ripple. The worst is the largest gain among
    the swept frequencies of REJECTION_BAND.
    """
    magnitude = [abs(value) for value in gain]
    figures = [(f"rej_{name}_db", -20 * math.log10(log_value_at(frequency, magnitude, point)))
               for name, point in REJECTION_POINTS]
    band = [(value, f) for f, value in zip(frequency, magnitude)
            if REJECTION_BAND[0] <= f <= REJECTION_BAND[1]]
    if not band:
        raise MeasureError("no swept frequency lies in the rejection band")
    worst, where = max(band)
    if worst <= 0:
        raise MeasureError("the supply does not reach vq at all, so the sweep is broken")
    figures.append(("rej_worst_db", -20 * math.log10(worst)))
    figures.append(("rej_worst_khz", where / 1e3))
    return figures


def rail(folder):
    """Rejection and noise at vq, and the phase margins of the rail's loops."""
    frequency, (gain,) = read_complex(os.path.join(folder, "rejection.txt"), 1)
    figures = rejection_figures(frequency, gain)
    frequency, (density,) = read_wrdata(os.path.join(folder, "noise.txt"), 1)
    for name, point in NOISE_POINTS:
        figures.append((f"noise_{name}_nv", log_value_at(frequency, density, point) * 1e9))
    return figures + loop_margins(folder, RAIL_LOOPS)


BENCHES = {"core_loop": core_loop, "function": function, "hit": hit, "leak": leak, "loop": loop,
           "noise": noise, "rail": rail, "wake": wake, "wake_tail": wake_tail}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
