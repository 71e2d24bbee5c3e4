# =============================================================================
# test_model_run.py  Tests of the model bench's readings
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import model_fit  # noqa: E402
import model_records  # noqa: E402
import model_run  # noqa: E402


def test_printed_value_is_read(tmp_path):
    (tmp_path / "tuning.log").write_text("code = 3\ntrip_us = 6.24775\n")
    assert model_run.log_value(tmp_path, "tuning", "trip_us") == pytest.approx(6.24775)


def test_printed_value_missing_twice_or_garbled_fails(tmp_path):
    for text in ("code = 3\n", "trip_us = 6.2\ntrip_us = 6.3\n", "trip_us = nan-ish\n", "trip_us = nan\n"):
        (tmp_path / "tuning.log").write_text(text)
        with pytest.raises(measure.MeasureError):
            model_run.log_value(tmp_path, "tuning", "trip_us")
    with pytest.raises(measure.MeasureError):
        model_run.log_value(tmp_path, "absent", "trip_us")


def test_static_wait_covers_the_reset_climb():
    # 0.3 V at 2 nA over 300 fF is 45 us, so the wait stays at its floor
    assert model_records.settle_ns(2e-9) == pytest.approx(200e3)
    # at 10 pA the climb takes 9 ms, so the wait stops at its ceiling
    assert model_records.settle_ns(10e-12) == pytest.approx(6e6)
    assert model_records.settle_ns(100e-12) == pytest.approx(2.7e6)


# -----------------------------------------------------------------------------
# Comparison with the channel
# -----------------------------------------------------------------------------

def cr_rc2(t, start, amplitude, delay, stretch):
    u = (t - start - delay) / (1.1e-6 * stretch)
    return amplitude * (u / 2) ** 2 * math.exp(2 - u) if u > 0 else 0.0


def channel_like(delay=0.0, stretch=1.0, sleep=0.38, hold=0.56, small_delay=0.0, small_scale=1.0):
    """A wake at 1 us, hold released at 3 us, a CR-RC2 pulse of 76 mV at 5 us
    and one of 24.7 mV at 25 us. The first is late by `delay` and widened by
    `stretch`, the second late by `small_delay` and scaled by `small_scale`."""
    time = model_fit.grid(0.0, 35e-6)
    out = []
    for t in time:
        if t < 1e-6:
            out.append(sleep)
        elif t < 3e-6:
            out.append(hold)
        else:
            out.append(1.3 - cr_rc2(t, 5e-6, 0.076, delay, stretch)
                       - cr_rc2(t, 25e-6, 0.0247 * small_scale, small_delay, 1.0))
    return time, out


CHARGES = [(5e-6, 5.11e-6, 4.0), (25e-6, 25.11e-6, 1.3)]


def channel_run(**changes):
    time, out = channel_like(**changes)
    return time, out, CHARGES, 1e-6, 3e-6


def figures_of(channel, model):
    return dict(model_run.comparison(channel, *model))


def test_identical_runs_agree_on_every_figure():
    found = figures_of(channel_run(), channel_like())
    for name in ("agree_pct", "peak_time_us", "tail_pct", "small_agree_pct", "small_peak_time_us",
                 "small_tail_pct", "sleep_mv", "hold_mv"):
        assert found[name] == pytest.approx(0.0, abs=1e-9), name


def test_a_late_model_shows_in_peak_time_and_tail():
    found = figures_of(channel_run(), channel_like(delay=0.1e-6))
    assert found["peak_time_us"] == pytest.approx(0.1, abs=2e-3)
    assert found["model_peak_time_us"] > found["channel_peak_time_us"]
    assert found["agree_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["tail_pct"] > 0
    assert found["small_tail_pct"] == pytest.approx(0.0, abs=1e-3)


def test_the_small_charge_is_read_apart_from_the_first():
    found = figures_of(channel_run(), channel_like(small_delay=0.05e-6, small_scale=1.02))
    assert found["small_agree_pct"] == pytest.approx(2.0, abs=0.01)
    assert found["small_peak_time_us"] == pytest.approx(0.05, abs=2e-3)
    assert found["model_small_peak_mv"] == pytest.approx(1.02 * found["channel_small_peak_mv"], rel=1e-4)
    assert found["channel_small_peak_mv"] == pytest.approx(24.7, rel=1e-3)
    assert found["channel_small_charge_fc"] == 1.3
    assert found["small_tail_pct"] > 0
    for name in ("agree_pct", "peak_time_us", "tail_pct"):
        assert found[name] == pytest.approx(0.0, abs=1e-9), name
    assert found["channel_peak_mv"] == pytest.approx(76.0, rel=1e-3)


def test_the_worst_tail_is_taken_in_either_order():
    # a wider pulse differs most 3 us after the peak, a late one most 1 us after it
    for model, worst in ((channel_like(stretch=1.05), "tail_3us_pct"), (channel_like(delay=0.05e-6), "tail_1us_pct"),
                         (channel_like(small_delay=0.05e-6), "small_tail_1us_pct")):
        found = figures_of(channel_run(), model)
        label = worst[:-len("tail_1us_pct")]
        tails = {name: found[f"{label}tail_{delay}us_pct"] for delay, name in
                 zip(model_fit.TAIL_US, (f"{label}tail_1us_pct", f"{label}tail_3us_pct", f"{label}tail_6us_pct"))}
        assert max(tails, key=tails.get) == worst
        assert found[f"{label}tail_pct"] == pytest.approx(tails[worst])
        swapped = figures_of((model[0], model[1], CHARGES, 1e-6, 3e-6), channel_like())
        assert swapped[f"{label}tail_pct"] == pytest.approx(found[f"{label}tail_pct"], rel=0.02)


def test_sleep_and_hold_levels_are_read_before_the_wake_and_the_release():
    found = figures_of(channel_run(), channel_like(sleep=0.39, hold=0.545))
    assert found["sleep_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["hold_mv"] == pytest.approx(15.0, abs=1e-6)
    assert found["channel_sleep_v"] == pytest.approx(0.38)
    assert found["model_hold_v"] == pytest.approx(0.545)


def source_volts(t, start, fc):
    """Pixel source of one charge over 100 ns with 10 ns edges, in volts."""
    edge = min((t - start) / 10e-9, (start + 110e-9 - t) / 10e-9, 1.0)
    return max(edge, 0.0) * fc * 1e-15 / 100e-9 / measure.PIXEL_SIEMENS


def write_channel(path, charges=((50e-6, 4.0), (65e-6, 1.3)), ready=46.25e-6, released=13.25e-6, stop=75e-6):
    """A channel run's file: en at 1 us, hold open from `released`, ready
    from `ready` and charges as (start s, fC)."""
    with open(path, "w") as handle:
        for t in model_fit.grid(0.0, stop):
            volts = sum(source_volts(t, start, fc) for start, fc in charges)
            row = (1.3, volts, 1.8 if t >= ready else 0.0, 1.8 if t >= 1e-6 else 0.0, 0.0 if t >= released else 1.8)
            handle.write(" ".join(f"{t:.9e} {value:.9e}" for value in row) + "\n")


def test_channel_run_gives_its_charge_and_edges(tmp_path):
    write_channel(tmp_path / "channel.txt")
    _, _, found, enabled, released = model_run.read_channel(str(tmp_path))
    assert [start for start, _, _ in found] == [pytest.approx(50e-6, abs=10e-9), pytest.approx(65e-6, abs=10e-9)]
    assert [charge for _, _, charge in found] == [pytest.approx(4.0, rel=1e-6), pytest.approx(1.3, rel=1e-6)]
    assert enabled == pytest.approx(1e-6, abs=10e-9)
    assert released == pytest.approx(13.25e-6, abs=10e-9)


def test_channel_run_without_a_release_or_a_charge_fails(tmp_path):
    path = tmp_path / "channel.txt"
    write_channel(path, released=80e-6)
    with pytest.raises(model_fit.FitError):
        model_run.read_channel(str(tmp_path))
    write_channel(path, charges=())
    with pytest.raises(measure.MeasureError):
        model_run.read_channel(str(tmp_path))
    path.write_text("0 1.3 0 0\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_channel(str(tmp_path))


def test_channel_charge_before_ready_or_unlike_the_model_fails(tmp_path):
    path = tmp_path / "channel.txt"
    for charges in (((50e-6, 4.0),), ((52e-6, 4.0), (65e-6, 1.3)), ((50e-6, 4.2), (65e-6, 1.3)),
                    ((50e-6, 4.0), (60e-6, 1.3)), ((50e-6, 4.0), (65e-6, 1.5)), ((50e-6, 1.3), (65e-6, 4.0)),
                    ((50e-6, 4.0), (65e-6, 1.3), (70e-6, 1.3))):
        write_channel(path, charges=charges)
        with pytest.raises(measure.MeasureError):
            model_run.read_channel(str(tmp_path))
    write_channel(path, ready=51e-6)
    with pytest.raises(measure.MeasureError):
        model_run.read_channel(str(tmp_path))
