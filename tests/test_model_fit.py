# =============================================================================
# test_model_fit.py  Tests of the model's stage fits and model runs
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_fit  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STEP = model_fit.STEP


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def box(instants, start, charge_fc, leak=10e-12):
    """Pixel current of one charge collected over 100 ns."""
    current = charge_fc * 1e-15 / 100e-9
    return [leak + (current if start <= t < start + 100e-9 else 0.0) for t in instants]


def run_of(instants, values, level):
    """A waveform that falls by `values` from `level`, with 1 us at rest ahead."""
    rest = [instants[0] - 1e-6 + STEP * index for index in range(100)]
    return rest + instants, [level] * 100 + [level - value for value in values]


FRONT = {"tau_csa": 30e-9, "tau_amp": 90e-9, "tau_i": 1.05e-6, "transresistance": 23e6}
BACK = {"gain": 3.3, "tau_s": 1.1e-6, "damping": 0.95, "tau_out": 200e-9}


def front_run(front=FRONT, charges=((5e-6, 4.0),), stop=17e-6):
    instants = model_fit.grid(5e-6, stop)
    current = [sum(values) - 10e-12 * (len(charges) - 1) for values in
               zip(*(box(instants, start, fc) for start, fc in charges))]
    fall = model_fit.front_response([c - 10e-12 for c in current], front["tau_csa"], front["tau_amp"],
                                    front["tau_i"], front["transresistance"])
    time, out2 = run_of(instants, fall, 0.78)
    return time, out2, [10e-12] * 100 + current


# -----------------------------------------------------------------------------
# Stage responses
# -----------------------------------------------------------------------------

def test_lag_reaches_one_minus_1_over_e_after_one_time_constant():
    response = model_fit.lag([1.0] * 100, 1e-6)
    assert response[99] == pytest.approx(1 - math.exp(-1), rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.lag([1.0], 0.0)


def test_critically_damped_sallen_key_is_two_equal_poles():
    tau = 1e-6
    response = model_fit.sallen_key([1.0] * 1000, tau, 1.0, gain=3.0)
    # the trapezoidal rule takes the input step half a step late
    for index in (99, 299, 999):
        t = (index + 0.5) * STEP
        assert response[index] == pytest.approx(3.0 * (1 - (1 + t / tau) * math.exp(-t / tau)), rel=1e-4)


def test_light_damping_overshoots_and_heavy_damping_does_not():
    light = model_fit.sallen_key([1.0] * 3000, 1e-6, 0.5)
    heavy = model_fit.sallen_key([1.0] * 3000, 1e-6, 1.5)
    assert max(light) > 1.1
    assert max(heavy) < 1.0


# -----------------------------------------------------------------------------
# Stage fits
# -----------------------------------------------------------------------------

def test_front_fit_recovers_both_rises_tau_i_and_the_transresistance():
    time, out2, current = front_run()
    found = model_fit.fit_front(time, out2, current, 5e-6)
    assert found["tau_csa"] == pytest.approx(30e-9, rel=0.02)
    assert found["tau_amp"] == pytest.approx(90e-9, rel=0.02)
    assert found["tau_i"] == pytest.approx(1.05e-6, rel=0.005)
    assert found["transresistance"] == pytest.approx(23e6, rel=0.005)


def test_front_fit_gives_the_shorter_rise_to_the_charge_amplifier():
    time, out2, current = front_run(dict(FRONT, tau_csa=90e-9, tau_amp=30e-9))
    found = model_fit.fit_front(time, out2, current, 5e-6)
    assert found["tau_csa"] < found["tau_amp"]


def test_front_fit_needs_a_falling_out2():
    time, out2, current = front_run()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_front(time, [1.56 - value for value in out2], current, 5e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_front(time, out2, current, 15e-6)


def test_back_fit_recovers_the_sallen_key_and_its_output_filter():
    time, out2, _ = front_run()
    instants = time[100:]
    fall2 = [0.78 - value for value in out2[100:]]
    time3, out3 = run_of(instants, model_fit.back_response(fall2, BACK["gain"], BACK["tau_s"],
                                                           BACK["damping"], BACK["tau_out"]), 0.77)
    found = model_fit.fit_back(time, out2, time3, out3, 5e-6)
    for key in BACK:
        assert found[key] == pytest.approx(BACK[key], rel=0.01), key


def test_follower_fit_recovers_gain_curvature_and_pole_of_either_sign():
    instants = model_fit.grid(5e-6, 60e-6)
    fall3 = [0.15 * math.exp(-((t - 5e-6) % 10e-6 - 3e-6) ** 2 / 1e-12) * (1 + int((t - 5e-6) / 10e-6))
             for t in instants]
    for curvature in (-0.05, 0.05):
        tracked = model_fit.lag(fall3, 12e-9)
        fall = [0.96 * x * (1 + curvature * x) for x in tracked]
        time3, out3 = run_of(instants, fall3, 0.77)
        _, out = run_of(instants, fall, 1.30)
        found = model_fit.fit_follower(time3, out3, out, 5e-6, instants[-1])
        assert found["gain"] == pytest.approx(0.96, rel=1e-3)
        assert found["nonlinear"] == pytest.approx(curvature, rel=0.02)
        assert found["tau"] == pytest.approx(12e-9, rel=0.05)


def test_integrator_curvature_is_read_from_the_peaks_of_the_train():
    charges = [(5e-6 + 12e-6 * index, fc) for index, fc in enumerate((4.0, 0.5, 2.0, 8.0))]
    time, out2, current = front_run(charges=charges, stop=53e-6)
    found = [(start, start + 110e-9, fc) for start, fc in charges]
    for curvature in (-0.2, 0.2):
        bent = [0.78 - (0.78 - v) * (1 + curvature * (0.78 - v)) for v in out2]
        assert model_fit.fit_int_nonlinearity(time, bent, current, found, FRONT) == \
            pytest.approx(curvature, rel=0.05)


def test_recovery_fit_recovers_offset_and_decay_of_either_sign():
    follower = {"gain": 0.96, "tau": 10e-9}
    release, charge = 13.25e-6, 50e-6
    instants = model_fit.grid(0.0, 51e-6, 50e-9)
    for offset in (-2e-3, 3e-3):
        gain = model_fit.recovery_gain(20e-6, BACK, follower)
        out = [1.3 - gain * offset * math.exp(-(t - release) / 20e-6) for t in instants]
        found_offset, decay, at_bound = model_fit.fit_recovery(instants, out, release, charge, 1.3, BACK,
                                                               follower)
        assert found_offset == pytest.approx(offset, rel=0.01)
        assert decay == pytest.approx(20e-6, rel=0.01)
        assert not at_bound


def test_recovery_fit_reports_a_decay_at_either_bound():
    follower = {"gain": 0.96, "tau": 10e-9}
    release, charge = 13.25e-6, 50e-6
    instants = model_fit.grid(0.0, 51e-6, 50e-9)

    # a long decay inside the bounds is found and not flagged
    gain = model_fit.recovery_gain(600e-6, BACK, follower)
    out = [1.3 - gain * 2e-3 * math.exp(-(t - release) / 600e-6) for t in instants]
    offset, decay, at_bound = model_fit.fit_recovery(instants, out, release, charge, 1.3, BACK, follower)
    assert (offset, decay, at_bound) == (pytest.approx(2e-3, rel=0.01), pytest.approx(600e-6, rel=0.01), False)

    # a steady offset runs into the upper bound, and is still fitted with its sign
    for level in (-1e-3, 1e-3):
        out = [1.3 - level] * len(instants)
        offset, decay, at_bound = model_fit.fit_recovery(instants, out, release, charge, 1.3, BACK, follower)
        assert at_bound
        assert decay == pytest.approx(1e-3, rel=1e-3)
        # out2's offset through the stages, decayed over the window by about 3%
        assert offset == pytest.approx(level / model_fit.recovery_gain(1e-3, BACK, follower) * 1.03, rel=0.02)

    # a dip at the start of the window alone runs into the lower bound
    first = release + model_fit.RECOVERY_SKIP
    out = [1.3 - (1e-3 if abs(t - first) < 1e-9 else 0.0) for t in instants]
    _, decay, at_bound = model_fit.fit_recovery(instants, out, release, charge, 1.3, BACK, follower)
    assert at_bound
    assert decay == pytest.approx(1e-6, rel=1e-3)


def test_recovery_fit_needs_baseline_before_the_charge():
    instants = model_fit.grid(0.0, 46e-6, 50e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_recovery(instants, [1.3] * len(instants), 13e-6, 34e-6, 1.3, BACK,
                               {"gain": 0.96, "tau": 10e-9})


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def stages(front=FRONT, shift=23e6 * 1.99e-9):
    return {"front": front, "back": BACK, "follower": {"gain": 0.96, "nonlinear": 0.0, "tau": 10e-9},
            "int_nonlinear": 0.0, "out2_low": 0.78, "out2_high": 0.78 - shift}


def levels(**changes):
    found = {"baseline_low": 1.30, "reset_low_mv": 80.0, "reset_high_mv": 290.0, "bias_start_us": 0.7,
             "floor_v": 0.56, "sleep_v": 0.38, "hold_v": 1.64, "recovery": (-1e-3, 20e-6)}
    found.update(changes)
    return found


def test_fit_of_known_stages():
    parameters = model_fit.fit(3, 1.0, stages(), levels())
    assert parameters["COPY_ERROR"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["RI_MOHM"] == pytest.approx(23e6 / 20 / 1e6)
    assert parameters["CI_FF"] == pytest.approx(1.05e-6 / (23e6 / 20) * 1e15)
    assert parameters["TAU_S_US"] == pytest.approx(1.1)
    assert parameters["SK_GAIN"] == pytest.approx(3.3)
    assert (parameters["FLOOR_V"], parameters["SLEEP_V"], parameters["HOLD_V"]) == (0.56, 0.38, 1.64)
    assert parameters["RECOVERY_MV"] == pytest.approx(-1.0)
    # 10 pA through N Ri, K and the follower on top of the baseline at 10 pA
    assert parameters["BASELINE_V"] == pytest.approx(1.30 + 0.96 * 3.3 * 23e6 * 10e-12)


def test_copy_error_keeps_its_sign():
    assert model_fit.fit(3, 1.0, stages(shift=23e6 * 1.99e-9 * 1.02), levels())["COPY_ERROR"] == \
        pytest.approx(0.02)
    assert model_fit.fit(3, 1.0, stages(shift=23e6 * 1.99e-9 * 0.98), levels())["COPY_ERROR"] == \
        pytest.approx(-0.02)


def test_resistors_are_taken_back_to_a_tap_sum_of_one():
    nominal = model_fit.fit(3, 1.0, stages(), levels())
    fast = model_fit.fit(7, 0.76, stages(), levels())
    assert fast["RI_MOHM"] == pytest.approx(nominal["RI_MOHM"] / 1.32)
    assert fast["TAU_S_US"] == pytest.approx(nominal["TAU_S_US"] / 1.32)
    assert fast["CI_FF"] == pytest.approx(nominal["CI_FF"])


def test_fit_refuses_bad_inputs():
    with pytest.raises(model_fit.FitError):
        model_fit.fit(3, 1.0, stages(), levels(reset_low_mv=290.0, reset_high_mv=80.0))
    with pytest.raises(model_fit.FitError):
        model_fit.fit(8, 1.0, stages(), levels())
    with pytest.raises(model_fit.FitError):
        model_fit.fit(3, 0.0, stages(), levels())
    with pytest.raises(model_fit.FitError):
        model_fit.fit(3, 1.0, stages(front=dict(FRONT, transresistance=-1.0)), levels())


def test_quadratic_recovers_both_terms_and_their_signs():
    charges = [0.2, 1, 4, 8]
    for c1, c2 in ((19.0, -0.05), (19.0, 0.05), (9.5, 0.0)):
        amplitudes = [c1 * q + c2 * q * q for q in charges]
        assert model_fit.quadratic_through_origin(charges, amplitudes) == pytest.approx((c1, c2), abs=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.quadratic_through_origin([2, 2, 2], [38, 38, 38])


# -----------------------------------------------------------------------------
# Pulse shape
# -----------------------------------------------------------------------------

def cr_rc2(t, start, tau, amplitude):
    u = (t - start) / tau
    return amplitude * (u / 2) ** 2 * math.exp(2 - u) if u > 0 else 0.0


def test_pulse_shape_of_a_known_pulse():
    time = model_fit.grid(0.0, 20e-6)
    out = [1.3 - cr_rc2(t, 5e-6, 1.1e-6, 0.08) for t in time]
    amplitude, peak, tails = model_fit.pulse_shape(time, out, 5e-6, time[-1])
    assert amplitude == pytest.approx(0.08, rel=1e-4)
    # the parabola over the skewed peak places it within 2 ns
    assert peak == pytest.approx(2.2e-6, abs=2e-9)
    for delay, tail in zip(model_fit.TAIL_US, tails):
        u = 2 + delay / 1.1
        assert tail == pytest.approx(100 * (u / 2) ** 2 * math.exp(2 - u), abs=0.05)


def test_pulse_shape_needs_its_tail_in_the_run():
    time = model_fit.grid(0.0, 10e-6)
    out = [1.3 - cr_rc2(t, 5e-6, 1.1e-6, 0.08) for t in time]
    with pytest.raises(model_fit.FitError):
        model_fit.pulse_shape(time, out, 5e-6, time[-1])


def test_parabola_vertex_and_falling_edge():
    times = [0.1 * index for index in range(11)]
    assert model_fit.parabola_vertex(times, [(t - 0.37) ** 2 + 2 for t in times]) == \
        pytest.approx((0.37, 2.0))
    with pytest.raises(model_fit.FitError):
        model_fit.parabola_vertex(times, [2 - (t - 0.37) ** 2 for t in times])
    assert model_fit.falling_edge([0, 1, 2, 3], [1.8, 1.8, 0.0, 0.0]) == pytest.approx(1.5)
    with pytest.raises(model_fit.FitError):
        model_fit.falling_edge([0, 1, 2], [0.0, 1.8, 1.8])


# -----------------------------------------------------------------------------
# Stimulus and model waveforms
# -----------------------------------------------------------------------------

def test_stimulus_carries_the_charge():
    points = model_fit.stimulus(10e-12, [(50000.0, 4.0)], stop_ns=60000.0)
    area = sum((b[0] - a[0]) * 1e-9 * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    assert (area - 10e-12 * 60e-6) * 1e15 == pytest.approx(4.0, rel=1e-6)
    assert points[-1] == (60000.0, 10e-12, 1)


def test_agreement_stimulus_is_the_channel_runs():
    # the recorded case holds the channel run's pixel source at 10 pA
    with open(os.path.join(CASES, "model_agree.stim")) as handle:
        recorded = [tuple(float(field) for field in line.split()) for line in handle]
    points = model_fit.stimulus(model_fit.LEAK_LOW, model_fit.AGREEMENT_CHARGES, stop_ns=model_fit.AGREEMENT_STOP_NS)
    assert len(points) == len(recorded)
    for point, line in zip(points, recorded):
        assert point == pytest.approx(line, rel=1e-9)


def test_overlapping_stimulus_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.stimulus(10e-12, [(50000.0, 4.0), (50050.0, 4.0)])


def test_garbled_or_missing_model_wave_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_model_wave(os.path.join(CASES, "model_wave_garbled.txt"))
    with pytest.raises(model_fit.FitError):
        model_fit.read_model_wave(str(tmp_path / "absent.txt"))


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

TT = {"RC_FACTOR": 1.0, "TAU_CSA_NS": 30.0, "RESET_LOW_MV": 80.0, "RESET_HIGH_MV": 290.0,
      "COPY_ERROR": 0.0, "TAU_AMP_NS": 90.0, "CI_FF": 900.0, "RI_MOHM": 1.15, "INT_NONLINEAR": 0.0,
      "SK_GAIN": 3.3, "TAU_S_US": 1.1, "SK_DAMPING": 0.95, "TAU_OUT_NS": 200.0, "FOLLOWER_GAIN": 0.96,
      "FOLLOWER_NONLIN": 0.0, "TAU_FOLLOWER_NS": 10.0, "BASELINE_V": 1.3, "FLOOR_V": 0.5,
      "SLEEP_V": 0.38, "HOLD_V": 0.56, "RECOVERY_MV": 0.0, "RECOVERY_US": 20.0, "BIAS_START_US": 0.7}


CHARGE = model_fit.AGREEMENT_NS * 1e-9


def model_run(tmp_path, charges=((model_fit.AGREEMENT_NS, 4.0),), stop_ns=model_fit.AGREEMENT_NS + 15000.0,
              **changes):
    parameters = dict(TT, **changes)
    vvp = model_fit.compile_model(ROOT, str(tmp_path), PDK_ROOT, parameters)
    points = model_fit.stimulus(10e-12, list(charges), stop_ns=stop_ns)
    return model_fit.run_model(vvp, points, str(tmp_path), "case")


def chain(tmp_path, **changes):
    """The model's pulse beside the stage responses stepped here."""
    parameters = dict(TT, **changes)
    time, out, ready, _ = model_run(tmp_path, **changes)
    instants = model_fit.grid(CHARGE - 1e-6, CHARGE + 14e-6)
    # The model samples the ramp's 10 ns edge at its end, one step after the
    # charge starts. Half a step keeps the box clear of rounding on the grid.
    current = [value - 10e-12 for value in box(instants, CHARGE + STEP / 2, 4.0)]
    tap = 0.76 + 0.08 * 3
    ri = parameters["RI_MOHM"] * 1e6 * tap
    fall2 = model_fit.front_response(current, 30e-9, 90e-9, ri * parameters["CI_FF"] * 1e-15, 20 * ri)
    fall3 = model_fit.lag(model_fit.back_response(fall2, 3.3, 1.1e-6 * tap, 0.95, 200e-9), 10e-9)
    return time, out, ready, instants, [parameters["FOLLOWER_GAIN"] * x for x in fall3]


def test_model_steps_as_the_fitted_stages(tmp_path):
    time, out, _, instants, expected = chain(tmp_path)
    amplitude, peak, _ = model_fit.pulse_shape(time, out, CHARGE, time[-1])
    assert amplitude == pytest.approx(max(expected), rel=0.005)
    assert peak == pytest.approx(instants[expected.index(max(expected))] - CHARGE, abs=20e-9)
    # N Cf / Ci = 6.67 and 1/Cf give about 22 mV/fC at out2 before the shaping
    assert max(expected) / 4.0 == pytest.approx(19.3e-3, rel=0.05)


def test_levels_asleep_in_hold_and_ready(tmp_path):
    time, out, ready, _ = model_run(tmp_path)
    assert out[time.index(min(time, key=lambda t: abs(t - 0.9e-6)))] == pytest.approx(0.38)
    assert out[time.index(min(time, key=lambda t: abs(t - 10e-6)))] == pytest.approx(0.56)
    assert out[time.index(min(time, key=lambda t: abs(t - (CHARGE - 1e-6))))] == pytest.approx(1.3, abs=1e-3)
    # ready follows en by 45.25 us, as in the wake bench
    raised = next(t for t, r in zip(time, ready) if r)
    assert raised - 1e-6 == pytest.approx(45.25e-6, abs=0.1e-6)
    assert raised < CHARGE


def test_replica_picks_the_code_that_sets_the_taps(tmp_path):
    # The poles that no tap sets are made short, so the peak moves with the taps alone.
    short = {"TAU_CSA_NS": 1.0, "TAU_AMP_NS": 1.0, "TAU_OUT_NS": 1.0, "TAU_FOLLOWER_NS": 1.0}
    time, out, _, _ = model_run(tmp_path, **short)
    _, nominal, _ = model_fit.pulse_shape(time, out, CHARGE, time[-1])
    # factor 1.27 takes code 0 and factor 0.76 code 7
    time, out, _, _ = model_run(tmp_path, RC_FACTOR=1.27, **short)
    _, slow, _ = model_fit.pulse_shape(time, out, CHARGE, time[-1])
    time, out, _, _ = model_run(tmp_path, RC_FACTOR=0.76, **short)
    _, fast, _ = model_fit.pulse_shape(time, out, CHARGE, time[-1])
    assert slow / nominal == pytest.approx(0.76, rel=0.02)
    assert fast / nominal == pytest.approx(1.32, rel=0.02)


def test_integrator_capacitor_and_sallen_key_gain_reach_the_peak(tmp_path):
    time, out, _, _ = model_run(tmp_path)
    nominal = model_fit.pulse_shape(time, out, CHARGE, time[-1])[0]
    time, out, _, _ = model_run(tmp_path, SK_GAIN=6.6)
    assert model_fit.pulse_shape(time, out, CHARGE, time[-1])[0] == pytest.approx(2 * nominal, rel=1e-3)
    time, out, _, _ = model_run(tmp_path, CI_FF=1800.0, RI_MOHM=0.575)
    assert model_fit.pulse_shape(time, out, CHARGE, time[-1])[0] == pytest.approx(nominal / 2, rel=1e-3)


def test_recovery_lifts_or_lowers_the_baseline_after_the_release(tmp_path):
    for offset, sign in ((5.0, -1), (-5.0, 1)):
        time, out, _, _ = model_run(tmp_path, RECOVERY_MV=offset)
        level = out[time.index(min(time, key=lambda t: abs(t - 35e-6)))]
        assert sign * (level - 1.3) > 3.3 * 0.96 * 5e-3 * math.exp(-21.5 / 20) * 0.8


def test_model_runs_with_its_own_defaults(tmp_path):
    kit = os.path.join(PDK_ROOT, model_fit.KIT_VERILOG)
    target = tmp_path / "defaults.vvp"
    command = (f"iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I{kit} -s mudex_bench -o {target} "
               f"{kit}/primitives.v {kit}/sky130_fd_sc_hd.v "
               + " ".join(os.path.join(ROOT, source) for source in model_fit.MODEL_SOURCES))
    assert os.system(command) == 0
    time, out, _, _ = model_fit.run_model(str(target), [(0.0, 1e-11, 0), (1000.0, 1e-11, 1), (60000.0, 1e-11, 1)],
                                          str(tmp_path), "defaults")
    assert 1.2 < out[-1] < 1.4
    assert not any(math.isnan(value) for value in out)


def test_unknown_or_missing_parameter_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.compile_model(ROOT, str(tmp_path), PDK_ROOT, dict(TT, GAIN_MV_FC=19.0))
    parameters = dict(TT)
    del parameters["SK_GAIN"]
    with pytest.raises(model_fit.FitError):
        model_fit.compile_model(ROOT, str(tmp_path), PDK_ROOT, parameters)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

NOISE_PULSES = 250
NOISE_SPACING_NS = 16000.0


def sampled_amplitudes(tmp_path, enc, seed=11):
    """Each pulse read at the noise-free peak instant against the output at
    rest, as a sampler triggered by the charge reads it, in electrons."""
    charges = [(45000.0 + NOISE_SPACING_NS * index, 4.0) for index in range(NOISE_PULSES)]
    stop = charges[-1][0] + NOISE_SPACING_NS
    quiet, quiet_out, _, _ = model_run(tmp_path / "quiet", charges, stop, ENC_E=0.0, SEED=seed)
    _, noisy_out, _, _ = model_run(tmp_path / "noisy", charges, stop, ENC_E=enc, SEED=seed)
    rest = quiet_out[quiet.index(min(quiet, key=lambda t: abs(t - 44e-6)))]
    peaks = []
    for start, _ in charges[2:]:
        window = [i for i, t in enumerate(quiet) if start * 1e-9 <= t <= start * 1e-9 + 6e-6]
        peaks.append(min(window, key=lambda i: quiet_out[i]))
    volts_per_electron = (rest - quiet_out[peaks[0]]) / 4.0 * 1.602176634e-4
    return ([(rest - quiet_out[i]) / volts_per_electron for i in peaks],
            [(rest - noisy_out[i]) / volts_per_electron for i in peaks])


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def test_seeded_noise_gives_the_enc_on_each_pulse(tmp_path):
    (tmp_path / "quiet").mkdir()
    (tmp_path / "noisy").mkdir()
    quiet, noisy = sampled_amplitudes(tmp_path, 150.0)
    assert spread(quiet) < 1e-6
    assert spread(noisy) == pytest.approx(150.0, rel=0.10)
    assert sum(noisy) / len(noisy) == pytest.approx(sum(quiet) / len(quiet), abs=3 * 150 / len(noisy) ** 0.5)
