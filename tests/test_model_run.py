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

def channel_like(delay=0.0, stretch=1.0, sleep=0.38, hold=0.56):
    """A wake at 1 us, hold released at 3 us and a CR-RC2 pulse at 5 us,
    the pulse late by `delay` and widened by `stretch`."""
    time = model_fit.grid(0.0, 20e-6)
    out = []
    for t in time:
        if t < 1e-6:
            out.append(sleep)
        elif t < 3e-6:
            out.append(hold)
        else:
            u = (t - 5e-6 - delay) / (1.1e-6 * stretch)
            out.append(1.3 - (0.076 * (u / 2) ** 2 * math.exp(2 - u) if u > 0 else 0.0))
    return time, out


def channel_run(**changes):
    time, out = channel_like(**changes)
    return time, out, [(5e-6, 5.11e-6, 4.0)], 1e-6, 3e-6


def figures_of(channel, model):
    return dict(model_run.comparison(channel, *model))


def test_identical_runs_agree_on_every_figure():
    found = figures_of(channel_run(), channel_like())
    for name in ("agree_pct", "peak_time_us", "tail_pct", "sleep_mv", "hold_mv"):
        assert found[name] == pytest.approx(0.0, abs=1e-9), name


def test_a_late_model_shows_in_peak_time_and_tail():
    found = figures_of(channel_run(), channel_like(delay=0.1e-6))
    assert found["peak_time_us"] == pytest.approx(0.1, abs=2e-3)
    assert found["model_peak_time_us"] > found["channel_peak_time_us"]
    assert found["agree_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["tail_pct"] > 0


def test_the_worst_tail_is_taken_in_either_order():
    # a wider pulse differs most 3 us after the peak, a late one most 1 us after it
    for model, worst in ((channel_like(stretch=1.05), "tail_3us_pct"), (channel_like(delay=0.05e-6), "tail_1us_pct")):
        found = figures_of(channel_run(), model)
        tails = {name: found[name] for name in ("tail_1us_pct", "tail_3us_pct", "tail_6us_pct")}
        assert max(tails, key=tails.get) == worst
        assert found["tail_pct"] == pytest.approx(tails[worst])
        swapped = figures_of((model[0], model[1], [(5e-6, 5.11e-6, 4.0)], 1e-6, 3e-6), channel_like())
        assert swapped["tail_pct"] == pytest.approx(found["tail_pct"], rel=0.02)


def test_sleep_and_hold_levels_are_read_before_the_wake_and_the_release():
    found = figures_of(channel_run(), channel_like(sleep=0.39, hold=0.545))
    assert found["sleep_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["hold_mv"] == pytest.approx(15.0, abs=1e-6)
    assert found["channel_sleep_v"] == pytest.approx(0.38)
    assert found["model_hold_v"] == pytest.approx(0.545)


def test_channel_run_without_a_release_or_a_charge_fails(tmp_path):
    time, out = channel_like()
    rows = []
    for t, value in zip(time, out):
        charge = 0.04 if 5e-6 <= t < 5.1e-6 else 0.0
        rows.append((t, value, charge, 0.0, 1.8 if t >= 1e-6 else 0.0, 1.8))
    with open(tmp_path / "channel.txt", "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n")
    with pytest.raises(model_fit.FitError):
        model_run.read_channel(str(tmp_path))
    (tmp_path / "channel.txt").write_text("0 1.3 0 0\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_channel(str(tmp_path))
