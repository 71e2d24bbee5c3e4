# =============================================================================
# test_model_run.py  Tests of the model bench's readings
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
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
