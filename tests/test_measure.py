# =============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# =============================================================================

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-9
# Resistance of the test source, across which the decks write the drop
SOURCE_OHMS = 50
PULSE_WIDTH = 100e-9


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def stimulus_volts(charge_fc, siemens=measure.PIXEL_SIEMENS):
    """Stimulus level that carries `charge_fc` in one PULSE_WIDTH rectangle."""
    return charge_fc * 1e-15 / PULSE_WIDTH / siemens


def triangle(t, start, peaking, amplitude):
    """A falling triangle: linear to -amplitude at start + peaking, back in 2 peaking."""
    if t <= start or t >= start + 3 * peaking:
        return 0.0
    if t <= start + peaking:
        return -amplitude * (t - start) / peaking
    return -amplitude * (start + 3 * peaking - t) / (2 * peaking)


def write_train(folder, events, length, baseline=0.8, extra=(), siemens=measure.PIXEL_SIEMENS):
    """wave.txt with output and stimulus for (start, charge, amplitude, peaking, base shift)."""
    lines = []
    count = int(round(length / STEP))
    for index in range(count + 1):
        t = index * STEP
        output = baseline
        stimulus = 0.0
        for start, charge, amplitude, peaking, shift in events:
            if t >= start - 1e-6:
                output += shift
            output += triangle(t, start, peaking, amplitude)
            first = round(start / STEP)
            if first <= index < first + round(PULSE_WIDTH / STEP):
                stimulus = stimulus_volts(charge, siemens)
        columns = [output, stimulus] + [signal(t) for signal in extra]
        lines.append(" ".join(f"{t:.9e} {value:.9e}" for value in columns))
    path = os.path.join(folder, "wave.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def figures(pairs):
    result = {}
    for name, value in pairs:
        result.setdefault(name, []).append(value)
    return result


# -----------------------------------------------------------------------------
# Hit
# -----------------------------------------------------------------------------

CHARGES = [0.5, 2.0, 4.0, 8.0]


def hit_events(gain_mv_fc, deviation_index=None, deviation_mv=0.0, charges=CHARGES):
    events = []
    for index, charge in enumerate(charges):
        amplitude = gain_mv_fc * charge * 1e-3
        if index == deviation_index:
            amplitude += deviation_mv * 1e-3
        events.append((2e-6 + index * 10e-6, charge, amplitude, 2e-6, 0.0))
    return events


def test_hit_linear_train_gives_gain_peaking_and_zero_inl(tmp_path):
    write_train(tmp_path, hit_events(20.0), 42e-6)
    result = figures(measure.hit(tmp_path))
    assert result["gain_mv_fc"][0] == pytest.approx(20.0, rel=1e-3)
    assert result["inl_pct"][0] < 0.05
    assert len(result["tpeak_us"]) == len(CHARGES)
    for peaking in result["tpeak_us"]:
        assert peaking == pytest.approx(0.95 * 2.0, rel=0.01)


def test_hit_gain_scales_with_amplitude(tmp_path):
    write_train(tmp_path, hit_events(10.0), 42e-6)
    assert figures(measure.hit(tmp_path))["gain_mv_fc"][0] == pytest.approx(10.0, rel=1e-3)


def test_hit_inl_takes_the_worst_point_in_either_order(tmp_path):
    # Five evenly spaced charges with a 2 mV error on the second or on the
    # fourth point. The residual there is 0.7 of the error, and the full-scale
    # fit moves by 0 or by 0.4 of it.
    for index, full_scale in ((1, 100.0), (3, 100.8)):
        write_train(tmp_path, hit_events(20.0, index, 2.0, [1.0, 2.0, 3.0, 4.0, 5.0]), 52e-6)
        inl = figures(measure.hit(tmp_path))["inl_pct"][0]
        assert inl == pytest.approx(100 * 0.7 * 2.0 / full_scale, rel=0.01)


def test_hit_rising_pulse_fails(tmp_path):
    events = [(start, charge, -amplitude, peaking, shift)
              for start, charge, amplitude, peaking, shift in hit_events(20.0)]
    write_train(tmp_path, events, 42e-6)
    with pytest.raises(measure.MeasureError):
        measure.hit(tmp_path)


def test_hit_measures_the_charge_from_the_stimulus(tmp_path):
    write_train(tmp_path, hit_events(20.0), 42e-6)
    time, (_, stimulus) = measure.read_wrdata(os.path.join(tmp_path, "wave.txt"), 2)
    charges = [charge for _, _, charge in measure.pulses(time, stimulus, measure.PIXEL_SIEMENS)]
    assert charges == pytest.approx(CHARGES, rel=0.02)


# -----------------------------------------------------------------------------
# Leak
# -----------------------------------------------------------------------------

def settled_feedback(t):
    return 0.14


def test_leak_reports_magnitudes_in_both_directions(tmp_path):
    for shift in (-0.150, 0.150):
        events = [(2e-6, 4.0, 0.080, 2e-6, 0.0), (20e-6, 4.0, 0.084, 2e-6, shift)]
        write_train(tmp_path, events, 30e-6, extra=[settled_feedback])
        result = figures(measure.leak(tmp_path))
        assert result["baseline_shift_mv"][0] == pytest.approx(150.0, rel=1e-3)
        assert result["gain_change_pct"][0] == pytest.approx(5.0, rel=0.01)


def test_leak_gain_change_is_a_magnitude_either_way(tmp_path):
    events = [(2e-6, 4.0, 0.084, 2e-6, 0.0), (20e-6, 4.0, 0.080, 2e-6, -0.1)]
    write_train(tmp_path, events, 30e-6, extra=[settled_feedback])
    result = figures(measure.leak(tmp_path))
    assert result["gain_change_pct"][0] == pytest.approx(100 * (1 - 80 / 84), rel=0.01)
    assert result["reset_share_pct"][0] == pytest.approx(100.0)


def test_leak_reset_share_follows_the_climb_of_out1(tmp_path):
    # out1 - in still climbing at 0.667 mV/us: the capacitor carries
    # 300 fF x 0.667 V/s = 0.2 nA, a tenth of the 2 nA.
    events = [(2e-6, 4.0, 0.080, 2e-6, 0.0), (20e-6, 4.0, 0.080, 2e-6, -0.1)]
    write_train(tmp_path, events, 30e-6, extra=[lambda t: 0.1 + 666.7 * t])
    result = figures(measure.leak(tmp_path))
    assert result["reset_share_pct"][0] == pytest.approx(90.0, abs=0.1)


def test_leak_needs_exactly_two_pulses(tmp_path):
    write_train(tmp_path, hit_events(20.0), 42e-6, extra=[settled_feedback])
    with pytest.raises(measure.MeasureError):
        measure.leak(tmp_path)


# -----------------------------------------------------------------------------
# Leak record with a leakage step
# -----------------------------------------------------------------------------

# The leak deck's timeline: charges at 10 and 95 us, the leakage step at 15 us
LEAK_CHARGES = (10e-6, 95e-6)
LEAK_STEP = 15e-6
LEAK_LENGTH = 101e-6
LEAK_PEAKING = 2.5e-6
STEP_TAU = 2e-6


def semi_gaussian(t, start, amplitude):
    """CR-RC2 pulse falling to -amplitude at LEAK_PEAKING after start."""
    if t <= start:
        return 0.0
    x = (t - start) / LEAK_PEAKING
    return -amplitude * (x * math.exp(1 - x)) ** 2


def leak_record(amplitudes, step_volts, step_at=LEAK_STEP, length=LEAK_LENGTH):
    """Lines of a leak wave.txt (time, out, charge and out1 - in, each with
    its own time column): two 4 fC charges with their pulses, and a baseline
    that falls by step_volts from step_at with a time constant of STEP_TAU."""
    lines = []
    for index in range(int(round(length / STEP)) + 1):
        t = index * STEP
        output = 1.3
        if t > step_at:
            output -= step_volts * (1 - math.exp(-(t - step_at) / STEP_TAU))
        stimulus = 0.0
        for start, amplitude in zip(LEAK_CHARGES, amplitudes):
            output += semi_gaussian(t, start, amplitude)
            first = round(start / STEP)
            if first <= index < first + round(PULSE_WIDTH / STEP):
                stimulus = stimulus_volts(4.0)
        lines.append(" ".join(f"{t:.10e} {value:.10e}" for value in (output, stimulus, 0.14)))
    return lines


def write_lines(folder, lines):
    with open(os.path.join(folder, "wave.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def leak_changes_of(folder):
    time, (output, stimulus, _) = measure.read_wrdata(os.path.join(folder, "wave.txt"), 3)
    return measure.leak_changes(time, output, measure.pulses(time, stimulus, measure.PIXEL_SIEMENS))


def test_leak_step_deeper_than_the_pulse_is_not_read_as_the_pulse(tmp_path):
    # The 150 mV step starts 5 us after the 80 mV pulse, inside the 8 us in
    # which a fixed window would take its fall for the pulse.
    write_lines(tmp_path, leak_record((0.080, 0.084), 0.150))
    result = figures(measure.leak(tmp_path))
    assert result["gain_change_pct"][0] == pytest.approx(5.0, abs=0.02)
    assert result["baseline_shift_mv"][0] == pytest.approx(150.0, abs=0.1)
    assert result["reset_share_pct"][0] == pytest.approx(100.0)


def test_leak_unequal_pulses_in_both_orders(tmp_path):
    # The change is taken against the gain at 10 pA: +5% when the second pulse
    # is the larger, -4.76% when the first is, and the figure is its size.
    for amplitudes, signed in (((0.080, 0.084), 5.0), ((0.084, 0.080), 100 * (80 / 84 - 1))):
        write_lines(tmp_path, leak_record(amplitudes, 0.150))
        gain_change, baseline_shift = leak_changes_of(tmp_path)
        assert gain_change == pytest.approx(signed, abs=0.02)
        assert baseline_shift == pytest.approx(-150.0, abs=0.1)
        assert figures(measure.leak(tmp_path))["gain_change_pct"][0] == pytest.approx(abs(signed), abs=0.02)


def test_leak_pulse_merged_with_the_step_fails(tmp_path):
    # A step 1 us after the charge runs into the pulse before its peak, and
    # the output never climbs back from the joint fall.
    write_lines(tmp_path, leak_record((0.080, 0.084), 0.150, step_at=11e-6))
    with pytest.raises(measure.MeasureError, match="climbs back"):
        measure.leak(tmp_path)


def test_leak_pulse_with_a_late_minimum_fails(tmp_path):
    # A slow 200 mV dip from 1 us after the charge joins the pulse, and the
    # joint minimum comes some 15 us after the charge, too late for a pulse.
    lines = leak_record((0.080, 0.084), 0.0)
    for index, line in enumerate(lines):
        t = index * STEP
        if 11e-6 < t < 40e-6:
            fields = line.split()
            dip = 0.2 * math.sin(math.pi * (t - 11e-6) / 29e-6) ** 2
            fields[1] = f"{float(fields[1]) - dip:.10e}"
            lines[index] = " ".join(fields)
    write_lines(tmp_path, lines)
    with pytest.raises(measure.MeasureError, match="later fall"):
        measure.leak(tmp_path)


def test_leak_record_cut_before_the_second_pulse_returns_fails(tmp_path):
    write_lines(tmp_path, leak_record((0.080, 0.084), 0.150, length=97e-6))
    with pytest.raises(measure.MeasureError):
        measure.leak(tmp_path)


def test_leak_garbled_record_fails(tmp_path):
    lines = leak_record((0.080, 0.084), 0.150)
    middle = len(lines) // 2
    for garbled in (lines[middle].replace("e-05", "e-0S", 1), " ".join(lines[middle].split()[:5])):
        write_lines(tmp_path, lines[:middle] + [garbled] + lines[middle + 1:])
        with pytest.raises(measure.MeasureError):
            measure.leak(tmp_path)


# -----------------------------------------------------------------------------
# Function and wake
# -----------------------------------------------------------------------------

def logic_edge(at):
    return lambda t: 1.8 if t >= at else 0.0


def write_steps(folder, events, length, extra, slow_drop=0.0, name="wave.txt", step_volts=13.333e-3):
    """wave.txt for the test-capacitor benches: output, source, drop, extra.

    Each event steps the source down by step_volts in 5 ns, and the drop across
    the 50 ohm resistor carries the event's charge in that edge. slow_drop adds a
    steady drop from 1 us to 3 us, as the input settling during a wake does.
    """
    lines = []
    for index in range(int(round(length / STEP)) + 1):
        t = index * STEP
        output, source, drop = 0.8, 0.0, 0.0
        for start, charge, amplitude, peaking, shift in events:
            if t >= start - 1e-6:
                output += shift
            output += triangle(t, start, peaking, amplitude)
            if t >= start + 5e-9:
                source -= step_volts
            first = round(start / STEP) + 1
            if first <= index < first + 5:
                drop = charge * 1e-15 / (5 * STEP) * SOURCE_OHMS
        if 1e-6 <= t < 3e-6:
            drop += slow_drop
        columns = [output, source, drop] + [signal(t) for signal in extra]
        lines.append(" ".join(f"{t:.9e} {value:.9e}" for value in columns))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_reference(folder, gain=1.0, baseline_shift=0.0, steps=2, scale=1.0):
    """reference.txt of the wake: `steps` test steps 10 us apart from 2 us,
    each `scale` times the wake's step with `scale` times its amplitude at
    `gain`, on a baseline shifted by baseline_shift."""
    events = [(2e-6 + index * 10e-6, 4.0 * scale, 0.020 * 4.0 * gain * scale, 2e-6,
               baseline_shift if index == 0 else 0.0) for index in range(steps)]
    write_steps(folder, events, 2e-6 + steps * 10e-6, [], name="reference.txt",
                step_volts=13.333e-3 * scale)


def wake_events(gains, shifts):
    """Test charges every 10 us whose gain and baseline settle in steps."""
    return [(5e-6 + index * 10e-6, 4.0, 0.020 * 4.0 * gain, 2e-6, shift)
            for index, (gain, shift) in enumerate(zip(gains, shifts))]


def unknown_then_edge(at):
    # ready reads half the supply while the logic is unknown, before reset
    return lambda t: 0.9 if t < 0.05e-6 else (1.8 if t >= at else 0.0)


FUNCTION_DECK = os.path.join(os.path.dirname(__file__), "..", measure.FUNCTION_DECK)


def function_run(folder, netlist="function_extracted.spice", mim_ff=300.0, charge=5.27):
    """A function run whose test source delivers `charge` into the whole line."""
    events = [(40e-6, charge, 0.080, 2e-6, 0.0)]
    write_steps(folder, events, 50e-6, [unknown_then_edge(31e-6), logic_edge(1e-6)], slow_drop=0.05)
    (folder / "run.log").write_text(f"code = 3\nmim_ff = {mim_ff}\n")
    return figures(measure.function(folder, os.path.join(CASES, netlist), FUNCTION_DECK))


def edited_netlist(folder, old, new):
    text = open(os.path.join(CASES, "function_extracted.spice")).read()
    assert old in text
    path = folder / "netlist.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_function_peak_charge_and_ready(tmp_path):
    result = function_run(tmp_path)
    assert result["peak_mv"][0] == pytest.approx(80.0, rel=1e-3)
    assert result["ready_us"][0] == pytest.approx(30.0, abs=0.02)
    # 300 fF of the copy and 15 fF beside it, 13.333 mV
    assert result["ct_ff"][0] == pytest.approx(315.0, rel=1e-6)
    assert result["charge_fc"][0] == pytest.approx(4.19990, rel=1e-4)


def test_function_charge_follows_the_copy_not_the_line(tmp_path):
    result = function_run(tmp_path, mim_ff=336.0, charge=8.0)
    assert result["charge_fc"][0] == pytest.approx(351.0e-15 * 13.333e-3 * 1e15, rel=1e-4)


def test_function_on_the_schematic_takes_ct_alone(tmp_path):
    result = function_run(tmp_path, netlist="function_schematic.spice")
    assert result["ct_ff"][0] == pytest.approx(300.0, rel=1e-6)
    assert result["charge_fc"][0] == pytest.approx(4.0, rel=1e-4)


def test_function_counts_every_mim_between_test_and_in(tmp_path):
    netlist = edited_netlist(tmp_path, "X49 in out1", "X49 test in")
    events = [(40e-6, 4.0, 0.080, 2e-6, 0.0)]
    write_steps(tmp_path, events, 50e-6, [logic_edge(31e-6), logic_edge(1e-6)])
    (tmp_path / "run.log").write_text("mim_ff = 300\n")
    result = figures(measure.function(tmp_path, netlist, FUNCTION_DECK))
    assert result["ct_ff"][0] == pytest.approx(615.0, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1\n", ""),
    ("X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1", "X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1 m=2"),
    ("X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1", "X277 in test sky130_fd_pr__cap_mim_m3_1 l=6.1 w=12.1"),
    ("X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1", "X277 in test sky130_fd_pr__cap_mim_m3_1 l=12.1"),
    ("Cw207 in test 1.5e-14", "Cw207 in test 1.5e-14x"),
    ("Cw207 in test 1.5e-14", "Cw207 in test"),
    ("C1 in test 1p", "X1 in test sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1"),
])
def test_function_unreadable_netlist_fails(tmp_path, old, new):
    netlist = edited_netlist(tmp_path, old, new)
    write_steps(tmp_path, [(40e-6, 4.0, 0.080, 2e-6, 0.0)], 50e-6, [logic_edge(31e-6), logic_edge(1e-6)])
    (tmp_path / "run.log").write_text("mim_ff = 300\n")
    with pytest.raises(measure.MeasureError):
        measure.function(tmp_path, netlist, FUNCTION_DECK)


@pytest.mark.parametrize("log", ["code = 3\n", "mim_ff = 300\nmim_ff = 300\n", "mim_ff = nan\n", "mim_ff = -300\n"])
def test_function_without_the_copy_value_fails(tmp_path, log):
    write_steps(tmp_path, [(40e-6, 4.0, 0.080, 2e-6, 0.0)], 50e-6, [logic_edge(31e-6), logic_edge(1e-6)])
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError):
        measure.function(tmp_path, os.path.join(CASES, "function_extracted.spice"), FUNCTION_DECK)


def test_function_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_steps(tmp_path, [(40e-6, 4.0, 0.080, 2e-6, 0.0)], 50e-6, [logic_edge(31e-6), logic_edge(1e-6)])
    (tmp_path / "run.log").write_text("mim_ff = 300\n")
    with pytest.raises(measure.MeasureError):
        measure.function(tmp_path, deck=FUNCTION_DECK)
    with pytest.raises(measure.MeasureError):
        measure.function(tmp_path, str(tmp_path / "missing.spice"), FUNCTION_DECK)


def test_copy_size_of_the_deck():
    assert measure.copy_size(FUNCTION_DECK) == (12.1, 12.1)


@pytest.mark.parametrize("old, new", [
    ("Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1", ""),
    ("Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1", "Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 m=2"),
    ("Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1", "Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_2 w=12.1 l=12.1"),
    ("Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
     "Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1\nXctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1"),
])
def test_copy_missing_or_garbled_fails(tmp_path, old, new):
    text = open(FUNCTION_DECK).read()
    assert old in text
    deck = tmp_path / "function.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(measure.MeasureError):
        measure.copy_size(str(deck))


def test_function_needs_one_test_step(tmp_path):
    events = [(20e-6, 4.0, 0.080, 2e-6, 0.0), (40e-6, 4.0, 0.080, 2e-6, 0.0)]
    write_steps(tmp_path, events, 50e-6, [logic_edge(31e-6), logic_edge(1e-6)])
    (tmp_path / "run.log").write_text("mim_ff = 300\n")
    with pytest.raises(measure.MeasureError):
        measure.function(tmp_path, os.path.join(CASES, "function_extracted.spice"), FUNCTION_DECK)


def test_wake_finds_the_first_settled_charge_either_way(tmp_path):
    # The gain settles from above in one run and from below in the other, and
    # the fourth charge (at 35 us) is the first within 2% and 10 mV.
    write_reference(tmp_path, baseline_shift=0.005)
    for sign in (1, -1):
        gains = [1 + sign * 0.2, 1 + sign * 0.1, 1 + sign * 0.03, 1 + sign * 0.01, 1, 1, 1, 1]
        shifts = [0.0] * 8
        shifts[3] = 0.005
        events = wake_events(gains, shifts)
        write_steps(tmp_path, events, 85e-6, [unknown_then_edge(30e-6), logic_edge(1e-6)], slow_drop=0.05)
        result = figures(measure.wake(tmp_path))
        assert result["settle_us"][0] == pytest.approx(34.0, abs=0.05)
        assert result["ready_us"][0] == pytest.approx(29.0, abs=0.05)
        assert result["wake_us"][0] == pytest.approx(34.0, abs=0.05)
        assert result["ready_early_us"][0] == pytest.approx(5.0, abs=0.05)
        # after ready, the charge at 35 us is still 1% off the final gain
        assert result["drift_pct"][0] == pytest.approx(1.0, abs=0.02)
        assert result["drift_mv"][0] == pytest.approx(0.0, abs=0.01)


def test_wake_baseline_step_delays_the_settled_charge(tmp_path):
    gains = [1.0] * 10
    shifts = [0.0, 0.0, 0.0, 0.0, -0.015, 0.0, 0.0, 0.004, 0.0, 0.0]
    write_reference(tmp_path, baseline_shift=-0.011)
    write_steps(tmp_path, wake_events(gains, shifts), 105e-6, [logic_edge(60e-6), logic_edge(1e-6)])
    result = figures(measure.wake(tmp_path))
    assert result["settle_us"][0] == pytest.approx(44.0, abs=0.05)
    assert result["wake_us"][0] == pytest.approx(59.0, abs=0.05)
    assert result["ready_early_us"][0] == 0.0
    # the 4 mV step at 75 us leaves the charge at 65 us, after ready, 4 mV off
    assert result["drift_mv"][0] == pytest.approx(4.0, abs=0.01)


def test_wake_drift_is_taken_against_the_reference_either_way(tmp_path):
    # The wake's last charges sit at gain 1 and 0.8 V. A reference 1% and
    # 3 mV above or below them is what they are judged against.
    write_steps(tmp_path, wake_events([1.0] * 6, [0.0] * 6), 64e-6, [logic_edge(40e-6), logic_edge(1e-6)])
    for sign in (1, -1):
        write_reference(tmp_path, gain=1 + sign * 0.01, baseline_shift=sign * 0.003)
        result = figures(measure.wake(tmp_path))
        assert result["drift_mv"][0] == pytest.approx(3.0, abs=0.01)
        assert result["drift_pct"][0] == pytest.approx(100 * abs(1 / (1 + sign * 0.01) - 1), abs=0.001)


def test_wake_gain_is_taken_per_volt_of_the_test_step(tmp_path):
    # A reference driven by half the step with half the amplitude has the
    # same gain, so the wake's charges lie on it.
    write_steps(tmp_path, wake_events([1.0] * 6, [0.0] * 6), 64e-6, [logic_edge(40e-6), logic_edge(1e-6)])
    write_reference(tmp_path, scale=0.5)
    result = figures(measure.wake(tmp_path))
    assert result["drift_pct"][0] == pytest.approx(0.0, abs=0.01)


def test_wake_without_a_charge_after_ready_fails(tmp_path):
    write_reference(tmp_path)
    write_steps(tmp_path, wake_events([1.0] * 8, [0.0] * 8), 85e-6, [logic_edge(78e-6), logic_edge(1e-6)])
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_wake_unsettled_at_its_last_charge_fails(tmp_path):
    write_reference(tmp_path)
    gains = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.03]
    write_steps(tmp_path, wake_events(gains, [0.0] * 8), 85e-6, [logic_edge(30e-6), logic_edge(1e-6)])
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.wake(tmp_path)


def test_wake_without_its_reference_fails(tmp_path):
    write_steps(tmp_path, wake_events([1.0] * 6, [0.0] * 6), 64e-6, [logic_edge(40e-6), logic_edge(1e-6)])
    with pytest.raises(measure.MeasureError, match="reference.txt"):
        measure.wake(tmp_path)


def test_wake_reference_with_one_step_fails(tmp_path):
    write_steps(tmp_path, wake_events([1.0] * 6, [0.0] * 6), 64e-6, [logic_edge(40e-6), logic_edge(1e-6)])
    write_reference(tmp_path, steps=1)
    with pytest.raises(measure.MeasureError, match="expected 2"):
        measure.wake(tmp_path)


def test_wake_tail_gives_the_last_two_charges_signed(tmp_path):
    shifts = [0.0] * 8
    shifts[7] = 0.002
    gains = [1.0] * 6 + [1.004, 0.997]
    write_steps(tmp_path, wake_events(gains, shifts), 85e-6, [logic_edge(30e-6), logic_edge(1e-6)])
    write_reference(tmp_path, baseline_shift=0.001)
    result = figures(measure.wake_tail(tmp_path))
    assert result["before_last_baseline_mv"][0] == pytest.approx(-1.0, abs=0.01)
    assert result["last_baseline_mv"][0] == pytest.approx(1.0, abs=0.01)
    assert result["before_last_gain_pct"][0] == pytest.approx(0.4, abs=0.01)
    assert result["last_gain_pct"][0] == pytest.approx(-0.3, abs=0.01)
    assert result["wake_us"][0] == pytest.approx(29.0, abs=0.05)


def test_source_steps_gives_each_fall_and_its_size():
    time = [0.0, 1.0, 1.1, 2.0, 3.0, 3.1, 4.0]
    source = [0.0, 0.0, -0.01, -0.01, -0.01, -0.03, -0.03]
    assert measure.source_steps(time, source) == [(1.0, pytest.approx(0.01)), (3.0, pytest.approx(0.02))]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.hit(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = write_train(tmp_path, hit_events(20.0), 42e-6)
    with open(path, "a") as handle:
        handle.write("4.2e-05 0.8 4.2e-05 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.hit(tmp_path)


def test_wrong_column_count_fails(tmp_path):
    path = os.path.join(tmp_path, "wave.txt")
    with open(path, "w") as handle:
        for index in range(20):
            handle.write(f"{index * 1e-9} 0.8\n")
    with pytest.raises(measure.MeasureError):
        measure.hit(tmp_path)


def test_main_exits_non_zero_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hit"]) == 1
    assert "gain_mv_fc" not in capsys.readouterr().out
    assert measure.main(["nothing"]) == 2


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

NOISE_LOG = """\
noise_supply_ua = 7.1e+02
onoise_total = 3.0e-04
onoise_total_m.xchannel.xcore.xcsa.xinput.msky130_fd_pr__pfet_01v8 = 2.4e-04
onoise_total_m.xchannel.xcore.xcsa.xinput.msky130_fd_pr__pfet_01v8.1overf = 2.0e-04
onoise_total_m.xchannel.xcore.xcsa.xinput.msky130_fd_pr__pfet_01v8.id = 1.3e-04
onoise_total_r.xchannel.xcore.xpz.xri.x0.rbody = 1.2e-04
onoise_total_r.xchannel.xcore.xpz.xri.x0.rbody_thermal = 1.2e-04
onoise_total_r.xchannel.xcore.xpz.xri.x0.rhead = 1.6e-04
onoise_total_d.xpixel.dleak = 0.9e-04
"""


def test_noise_enc_from_total_and_gain(tmp_path, capsys):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    # 1 fC gives 20 mV, so one electron gives 3.2 uV and 300 uV rms is 93.6 e.
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    result = figures(measure.noise(tmp_path))
    assert result["enc_e"][0] == pytest.approx(3.0e-4 / (0.020 * measure.ELECTRON_FC), rel=1e-3)
    listed = capsys.readouterr().out.splitlines()
    assert listed[0].startswith("noise source xchannel.xcore.xcsa.xinput: 74.9 e")
    assert listed[1].startswith("noise source xchannel.xcore.xpz.xri: 62.4 e")
    assert listed[2].startswith("noise source xpixel.dleak: 28.1 e")


def test_noise_without_total_fails(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("onoise_total = 3.0e-04\n", ""))
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise(tmp_path)


def test_noise_refuses_a_channel_that_is_not_awake(tmp_path):
    # A bias left off draws tens of microamps; the ENC of such a channel
    # divides the noise of a dead channel by the gain of a live one.
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("7.1e+02", "2.0e+01"))
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    with pytest.raises(measure.MeasureError, match="not awake"):
        measure.noise(tmp_path)


def test_noise_reports_the_supply_it_ran_at(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("7.1e+02", "3.6e+02"))
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    assert figures(measure.noise(tmp_path))["noise_supply_ua"] == [pytest.approx(360)]


def test_noise_without_its_supply_fails(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("noise_supply_ua = 7.1e+02\n", ""))
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise(tmp_path)


def test_noise_nan_fails(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("= 0.9e-04", "= nan"))
    write_train(tmp_path, [(5e-6, 1.0, 0.020, 2e-6, 0.0)], 15e-6)
    with pytest.raises(measure.MeasureError):
        measure.noise(tmp_path)


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def two_pole(frequency):
    # 1000 x 1 kHz of gain-bandwidth over a second pole at 1 MHz
    s = 1j * frequency
    return 1000 / ((1 + s / 1e3) * (1 + s / 1e6))


def test_phase_margin_of_a_two_pole_loop():
    frequency = [10 ** (3 + k / 40) for k in range(241)]
    # |T| = 1 where x sqrt(1 + x^2) = 1 for x = f / 1 MHz, so x = 0.786
    margin, crossing = measure.phase_margin(frequency, [two_pole(f) for f in frequency])
    expected = 180 - math.degrees(math.atan(0.786e6 / 1e3)) - math.degrees(math.atan(0.786))
    assert crossing == pytest.approx(0.786e6, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_loop_gain_with_an_ideal_amplifier_is_the_voltage_ratio():
    for gain in (two_pole(1e4), two_pole(2e6)):
        forward, ret = 1 / (1 + gain), -gain / (1 + gain)
        assert measure.loop_gain(forward, ret, 1.0) == pytest.approx(gain)


def test_positive_feedback_fails():
    frequency = [10 ** (3 + k / 40) for k in range(241)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, [-two_pole(f) for f in frequency])


def turning_loop(frequency):
    # The two-pole loop with a full turn of lead added between 10 and 100 Hz,
    # as the integrator's loop shows: the margin is that of the two-pole loop.
    turn = min(1.0, max(0.0, math.log10(frequency / 10)))
    return two_pole(frequency) * complex(math.cos(2 * math.pi * turn), math.sin(2 * math.pi * turn))


def test_a_full_turn_of_lead_leaves_the_margin():
    frequency = [10 ** (k / 40) for k in range(321)]
    expected, crossing = measure.phase_margin(frequency, [two_pole(f) for f in frequency])
    margin, turned = measure.phase_margin(frequency, [turning_loop(f) for f in frequency])
    assert margin == pytest.approx(expected, abs=1e-6)
    assert turned == pytest.approx(crossing)


def test_a_full_turn_of_lag_is_not_forgiven():
    # The two-pole loop with a full turn of lag added below its crossing
    frequency = [10 ** (k / 40) for k in range(321)]
    lagging = [two_pole(f) * complex(math.cos(t), -math.sin(t))
               for f, t in ((f, 2 * math.pi * min(1.0, max(0.0, math.log10(f / 10)))) for f in frequency)]
    margin, _ = measure.phase_margin(frequency, lagging)
    assert margin < -150


def test_a_lead_at_the_lowest_frequency_is_refused():
    frequency = [10 ** (1.5 + k / 40) for k in range(261)]
    with pytest.raises(measure.MeasureError, match="positively"):
        measure.phase_margin(frequency, [turning_loop(f) for f in frequency])


def test_loop_without_crossing_fails():
    frequency = [10 ** (3 + k / 40) for k in range(41)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, [two_pole(f) for f in frequency])


def test_core_loop_reads_the_charge_amplifier_alone(tmp_path):
    frequency = [10 ** (3 + k / 40) for k in range(241)]
    with open(tmp_path / "loop_v.txt", "w") as voltages, open(tmp_path / "loop_i.txt", "w") as currents:
        for f in frequency:
            gain = two_pole(f)
            forward, ret = 1 / (1 + gain), -gain / (1 + gain)
            voltages.write(f"{f} {forward.real} {forward.imag} {f} {ret.real} {ret.imag}\n")
            currents.write(f"{f} 1 0\n")
    figures = dict(measure.core_loop(tmp_path))
    expected = 180 - math.degrees(math.atan(0.786e6 / 1e3)) - math.degrees(math.atan(0.786))
    assert set(figures) == {"pm_csa_deg", "fc_csa_mhz"}
    assert figures["pm_csa_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["fc_csa_mhz"] == pytest.approx(0.786, rel=0.01)


def test_tian_probes_give_the_return_ratio(tmp_path):
    deck = os.path.join(os.path.dirname(__file__), "cases", "loop_known.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    frequency, (forward, ret) = measure.read_complex(os.path.join(tmp_path, "loop_v.txt"), 2)
    _, (current,) = measure.read_complex(os.path.join(tmp_path, "loop_i.txt"), 1)
    for f, y, x, i in zip(frequency, forward, ret, current):
        s = 2j * math.pi * f
        input_impedance = 1 / (1 / 20e3 + s * 10e-12 + 1 / 50e3 + s * 3e-12)
        output_impedance = 1 / (1 / 100e3 + s * 1e-12)
        total = 1 / (1 / output_impedance + 1 / (10e3 + input_impedance))
        expected = 1e-3 * total * input_impedance / (10e3 + input_impedance)
        assert measure.loop_gain(y, x, i) == pytest.approx(expected, rel=1e-3)


# -----------------------------------------------------------------------------
# Quiet rail
# -----------------------------------------------------------------------------

def rail_frequencies():
    # 20 points a decade from 100 Hz to 100 MHz, as the rail deck sweeps
    return [10 ** (2 + k / 20) for k in range(121)]


def loop_with_pole(frequency, second):
    s = 1j * frequency
    return 1000 / ((1 + s / 1e3) * (1 + s / second))


def write_rail_case(folder, gain, density, seconds=(1e6, 2e6, 4e6)):
    with open(folder / "rejection.txt", "w") as handle:
        for f in rail_frequencies():
            value = gain(f)
            handle.write(f"{f} {value.real} {value.imag}\n")
    with open(folder / "noise.txt", "w") as handle:
        for f in rail_frequencies():
            handle.write(f"{f} {density(f)}\n")
    loop_frequency = [10 ** (3 + k / 40) for k in range(241)]
    with open(folder / "loop_v.txt", "w") as voltages, open(folder / "loop_i.txt", "w") as currents:
        for f in loop_frequency:
            fields, ones = [], []
            for second in seconds:
                loop = loop_with_pole(f, second)
                forward, ret = 1 / (1 + loop), -loop / (1 + loop)
                fields += [f, forward.real, forward.imag, f, ret.real, ret.imag]
                ones += [f, 1, 0]
            voltages.write(" ".join(str(x) for x in fields) + "\n")
            currents.write(" ".join(str(x) for x in ones) + "\n")


def high_pass_leak(frequency):
    # -60 dB above 1 MHz, falling 20 dB a decade below it
    s = 1j * frequency / 1e6
    return 1e-3 * s / (1 + s)


def white_and_flicker(frequency):
    # 2 nV/rtHz white with its 1/f corner at 100 kHz
    return 2e-9 * math.sqrt(1 + 1e5 / frequency)


def test_rail_reads_rejection_noise_and_each_loop(tmp_path):
    write_rail_case(tmp_path, high_pass_leak, white_and_flicker)
    figures = dict(measure.rail(tmp_path))
    assert figures["rej_1k_db"] == pytest.approx(120, abs=0.01)
    assert figures["rej_1m_db"] == pytest.approx(60 + 10 * math.log10(2), abs=0.01)
    assert figures["rej_10m_db"] == pytest.approx(60 + 10 * math.log10(1.01), abs=0.01)
    assert figures["rej_worst_db"] == pytest.approx(figures["rej_10m_db"])
    assert figures["rej_worst_khz"] == pytest.approx(1e4)
    assert figures["noise_1k_nv"] == pytest.approx(2 * math.sqrt(101), rel=1e-3)
    assert figures["noise_1m_nv"] == pytest.approx(2 * math.sqrt(1.1), rel=1e-3)
    # the later second pole leaves the larger margin, in the deck's order of loops
    margins = [figures[f"pm_{name}_deg"] for name in measure.RAIL_LOOPS]
    assert margins[0] < margins[1] < margins[2]
    expected = 180 - math.degrees(math.atan(0.786e6 / 1e3)) - math.degrees(math.atan(0.786))
    assert margins[0] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("gain, worst_khz", [
    (lambda f: 1e-3 / (1 + 1j * f / 1e3), 1.0),
    (high_pass_leak, 1e4),
    (lambda f: 1e-4 + 1e-3 / (1 + 1j * (f / 1e5 - 1e5 / f) * 3), 100.0),
])
def test_rail_worst_rejection_is_the_largest_leak_in_the_band(tmp_path, gain, worst_khz):
    # Below 1 kHz the leak is larger still, and is left out.
    write_rail_case(tmp_path, lambda f: gain(f) * (10 if f < 1e3 else 1), white_and_flicker)
    figures = dict(measure.rail(tmp_path))
    assert figures["rej_worst_khz"] == pytest.approx(worst_khz)
    assert figures["rej_worst_db"] == pytest.approx(-20 * math.log10(abs(gain(worst_khz * 1e3))), abs=1e-6)
    assert figures["rej_worst_db"] <= min(value for name, value in figures.items()
                                          if name.startswith("rej_") and name.endswith("_db"))


def test_rail_without_its_noise_fails(tmp_path):
    write_rail_case(tmp_path, high_pass_leak, white_and_flicker)
    os.remove(tmp_path / "noise.txt")
    with pytest.raises(measure.MeasureError):
        measure.rail(tmp_path)


def test_rail_garbled_rejection_fails(tmp_path):
    write_rail_case(tmp_path, high_pass_leak, white_and_flicker)
    with open(tmp_path / "rejection.txt", "a") as handle:
        handle.write("1e9 nan 0\n")
    with pytest.raises(measure.MeasureError):
        measure.rail(tmp_path)


def test_rail_noise_sweep_that_stops_short_of_1_mhz_fails(tmp_path):
    write_rail_case(tmp_path, high_pass_leak, white_and_flicker)
    with open(tmp_path / "noise.txt") as handle:
        kept = [line for line in handle if float(line.split()[0]) < 5e5]
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.writelines(kept)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.rail(tmp_path)


def test_rail_zero_noise_density_fails(tmp_path):
    write_rail_case(tmp_path, high_pass_leak, lambda f: white_and_flicker(f) if f < 5e5 else 0.0)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.rail(tmp_path)
