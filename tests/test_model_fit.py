# =============================================================================
# test_model_fit.py  Tests of the model fit and model runs
# =============================================================================

import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_fit  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


# -----------------------------------------------------------------------------
# Shape
# -----------------------------------------------------------------------------

def test_peaking_of_a_known_pulse():
    # 5% to peak of a CR-RC2 pulse of tau = 1 us, by a fine scan
    first = next(step * 1e-5 for step in range(200000) if model_fit.cr_rc2(step * 1e-5) >= 0.05)
    tau = model_fit.tau_from_peaking((2 - first) * 2e-6)
    assert tau == pytest.approx(2e-6, rel=1e-3)


def test_peaking_must_be_positive():
    with pytest.raises(model_fit.FitError):
        model_fit.tau_from_peaking(0.0)


def test_quadratic_recovers_both_terms_and_their_signs():
    charges = [0.2, 1, 4, 8]
    for c1, c2 in ((19.0, -0.05), (19.0, 0.05), (9.5, 0.0)):
        amplitudes = [c1 * q + c2 * q * q for q in charges]
        found = model_fit.quadratic_through_origin(charges, amplitudes)
        assert found == pytest.approx((c1, c2), abs=1e-9)


def test_quadratic_needs_three_charges():
    with pytest.raises(model_fit.FitError):
        model_fit.quadratic_through_origin([1, 2], [19, 38])
    with pytest.raises(model_fit.FitError):
        model_fit.quadratic_through_origin([2, 2, 2], [38, 38, 38])


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def train(gain, baseline, peaking=2.0e-6):
    return [(q, gain * q * 1e-3, peaking, baseline) for q in (4.0, 0.2, 1.0, 8.0)]


def fitted(low, high, code=3, rc_factor=1.0, reset=(80.0, 290.0)):
    return model_fit.fit(code, rc_factor, low, high, reset[0], reset[1], 0.7, 0.55)


def test_fit_of_known_trains():
    low = train(19.0, 1.30)
    high = train(19.0 * 1.004, 1.30 - 0.150)[:1]
    parameters = fitted(low, high)
    assert parameters["GAIN_MV_FC"] == pytest.approx(19.0)
    assert parameters["NONLINEARITY"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["GAIN_LEAK_PCT"] == pytest.approx(0.4)
    assert parameters["BASELINE_MV_NA"] == pytest.approx(150 / 1.99)
    assert parameters["BASELINE_V"] == pytest.approx(1.30 + 0.150 / 1.99e-9 * 10e-12)
    assert parameters["TAU_US"] == pytest.approx(model_fit.tau_from_peaking(2.0e-6) * 1e6)


def test_gain_and_baseline_change_keep_their_signs():
    falling = fitted(train(19.0, 1.30), train(19.0 * 0.99, 1.35)[:1])
    assert falling["GAIN_LEAK_PCT"] == pytest.approx(-1.0)
    assert falling["BASELINE_MV_NA"] < 0
    rising = fitted(train(19.0 * 0.99, 1.35), train(19.0, 1.30)[:1])
    assert rising["GAIN_LEAK_PCT"] > 0
    assert rising["BASELINE_MV_NA"] > 0


def test_time_constant_is_taken_back_to_code_3_and_factor_1():
    nominal = fitted(train(19.0, 1.3), train(19.0, 1.2)[:1])["TAU_US"]
    fast = fitted(train(19.0, 1.3), train(19.0, 1.2)[:1], code=7, rc_factor=0.76)["TAU_US"]
    assert fast == pytest.approx(nominal / (0.76 * 1.32))


def test_fit_refuses_bad_inputs():
    low, high = train(19.0, 1.3), train(19.0, 1.2)[:1]
    with pytest.raises(model_fit.FitError):
        fitted(low, [(2.0, 0.038, 2e-6, 1.2)])
    with pytest.raises(model_fit.FitError):
        fitted(low, high, reset=(290.0, 80.0))
    with pytest.raises(model_fit.FitError):
        fitted(low[:2], high)
    with pytest.raises(model_fit.FitError):
        fitted(low, high, code=8)


# -----------------------------------------------------------------------------
# Stimulus and model waveforms
# -----------------------------------------------------------------------------

def test_stimulus_carries_the_charge():
    points = model_fit.stimulus(10e-12, [(45000.0, 4.0)], stop_ns=55000.0)
    area = sum((b[0] - a[0]) * 1e-9 * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    assert (area - 10e-12 * 55e-6) * 1e15 == pytest.approx(4.0, rel=1e-6)
    assert points[-1] == (55000.0, 10e-12, 1)


def test_overlapping_stimulus_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.stimulus(10e-12, [(45000.0, 4.0), (45050.0, 4.0)])


def test_garbled_or_missing_model_wave_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_model_wave(os.path.join(CASES, "model_wave_garbled.txt"))
    with pytest.raises(model_fit.FitError):
        model_fit.read_model_wave(str(tmp_path / "absent.txt"))


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

TT = {"RC_FACTOR": 1.0, "GAIN_MV_FC": 19.0, "NONLINEARITY": 0.0, "TAU_US": 1.1,
      "GAIN_LEAK_PCT": 0.0, "BASELINE_V": 1.3, "BASELINE_MV_NA": 75.0,
      "RESET_LOW_MV": 80.0, "RESET_HIGH_MV": 290.0, "BIAS_START_US": 0.7, "FLOOR_V": 0.5}


def model_peak(tmp_path, **changes):
    parameters = dict(TT, **changes)
    vvp = model_fit.compile_model(ROOT, str(tmp_path), PDK_ROOT, parameters)
    shutil.copy(os.path.join(CASES, "model_agree.stim"), tmp_path / "case.stim")
    points = [tuple(float(field) for field in line.split())
              for line in open(tmp_path / "case.stim")]
    points = [(time, current, int(enable)) for time, current, enable in points]
    time, out, ready, _ = model_fit.run_model(vvp, points, str(tmp_path), "case")
    charges = model_fit.found_charges([(45000.0, 4.001e-8 * 100e-9 * 1e15)])
    _, amplitude, peaking, baseline = model_fit.pulse_train(time, out, charges)[0]
    return amplitude, peaking, baseline, time, ready


def test_model_peak_and_ready(tmp_path):
    amplitude, peaking, baseline, time, ready = model_peak(tmp_path)
    assert amplitude == pytest.approx(19e-3 * 4.0, rel=0.01)
    assert peaking == pytest.approx((2 - model_fit.rise_share(0.05)) * 1.1e-6, rel=0.02)
    assert baseline == pytest.approx(1.3 - 75e-3 * 0.01, abs=1e-3)
    # ready follows en by 40.25 us, as in the wake bench
    raised = next(t for t, r in zip(time, ready) if r)
    assert raised - 1e-6 == pytest.approx(40.25e-6, abs=0.1e-6)


def test_replica_picks_the_code_that_restores_the_time_constant(tmp_path):
    _, nominal, _, _, _ = model_peak(tmp_path)
    # factor 1.27 takes code 0 and factor 0.76 code 7, each within half a step
    _, slow, _, _, _ = model_peak(tmp_path, RC_FACTOR=1.27)
    _, fast, _, _, _ = model_peak(tmp_path, RC_FACTOR=0.76)
    assert slow / nominal == pytest.approx(1.27 * 0.76, rel=0.01)
    assert fast / nominal == pytest.approx(0.76 * 1.32, rel=0.01)


def test_gain_parameter_reaches_the_peak(tmp_path):
    half, _, _, _, _ = model_peak(tmp_path, GAIN_MV_FC=9.5, BASELINE_MV_NA=37.5)
    assert half == pytest.approx(9.5e-3 * 4.0, rel=0.01)


def test_model_runs_with_its_own_defaults(tmp_path):
    kit = os.path.join(PDK_ROOT, model_fit.KIT_VERILOG)
    target = tmp_path / "defaults.vvp"
    command = (f"iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I{kit} -s mudex_bench -o {target} "
               f"{kit}/primitives.v {kit}/sky130_fd_sc_hd.v "
               + " ".join(os.path.join(ROOT, source) for source in model_fit.MODEL_SOURCES))
    assert os.system(command) == 0
    time, out, _, _ = model_fit.run_model(str(target), [(0.0, 1e-11, 0), (1000.0, 1e-11, 1), (20000.0, 1e-11, 1)],
                                          str(tmp_path), "defaults")
    assert 1.0 < out[-1] < 1.5
    assert not any(math.isnan(value) for value in out)
