# =============================================================================
# test_rejection.py  Known-answer tests of the supply rejection bench
# =============================================================================

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import rejection  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-9
# 76 mV for 4 fC is 3.044 uV per electron.
PER_ELECTRON = 0.076 * measure.ELECTRON_FC / 4


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def write_columns(path, rows):
    with open(path, "w") as handle:
        for scale, *values in rows:
            handle.write(" ".join(f"{scale:.9e} {value:.9e}" for value in values) + "\n")


def write_complex(path, rows):
    with open(path, "w") as handle:
        for frequency, value in rows:
            handle.write(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}\n")


def sweep(peak_hz, peak_gain, per_decade=20, low=1e3, high=10e6, outside=0.0):
    """Output per volt of ripple, peaking at peak_hz, with `outside` on a
    point below and above the band."""
    count = round(per_decade * math.log10(high / low))
    rows = []
    for index in range(count + 1):
        frequency = low * 10 ** (index / per_decade)
        gain = peak_gain / (1 + math.log10(frequency / peak_hz) ** 2)
        rows.append((frequency, cmath.rect(gain, -index / 10)))
    if outside:
        rows = [(low / 2, complex(0, outside))] + rows + [(2 * high, complex(-outside, 0))]
    return rows


def charge_wave(amplitude, length=8e-6, start=2e-6):
    """Output and stimulus of 4 fC at start, the output falling by
    `amplitude` over 2 us and back over 4 us."""
    rows = []
    for index in range(round(length / STEP) + 1):
        t = index * STEP
        stimulus = 40e-3 if start <= t < start + 100e-9 - STEP / 2 else 0.0
        late = t - start
        if late <= 0 or late >= 6e-6:
            fall = 0.0
        elif late <= 2e-6:
            fall = amplitude * late / 2e-6
        else:
            fall = amplitude * (6e-6 - late) / 4e-6
        rows.append((t, 1.1 - fall, stimulus))
    return rows


def dip_wave(rise, fall, depth=10e-3, bottom=2e-6, length=20e-6, settle=0.0):
    """Output and ripple of a dip at 3 us, the output rising by `rise` and
    then falling by `fall` below its baseline, ending `settle` off it."""
    rows = []
    for index in range(round(length / STEP) + 1):
        t = index * STEP
        if t < 3e-6 or t > 3.2e-6 + bottom:
            ripple = 0.0
        elif t < 3.1e-6:
            ripple = -depth * (t - 3e-6) / 100e-9
        elif t <= 3.1e-6 + bottom:
            ripple = -depth
        else:
            ripple = -depth * (3.2e-6 + bottom - t) / 100e-9
        late = t - 3e-6
        if late <= 0:
            output = 0.0
        elif late <= 3e-6:
            output = rise * math.sin(math.pi * late / 3e-6)
        elif late <= 9e-6:
            output = -fall * math.sin(math.pi * (late - 3e-6) / 6e-6)
        else:
            output = settle * min(1.0, (late - 9e-6) / 1e-6)
        rows.append((t, 1.1 + output, ripple))
    return rows


# -----------------------------------------------------------------------------
# Peak per electron
# -----------------------------------------------------------------------------

def test_peak_per_electron_of_4_fc(tmp_path):
    path = tmp_path / "charge.txt"
    write_columns(path, charge_wave(0.076))
    assert rejection.volts_per_electron(path) == pytest.approx(PER_ELECTRON, rel=1e-3)


def test_a_rising_pulse_gives_no_peak(tmp_path):
    path = tmp_path / "charge.txt"
    write_columns(path, charge_wave(-0.076))
    with pytest.raises(measure.MeasureError):
        rejection.volts_per_electron(path)


def test_a_run_without_its_charge_fails(tmp_path):
    path = tmp_path / "charge.txt"
    write_columns(path, [(t, out, 0.0) for t, out, _ in charge_wave(0.076)])
    with pytest.raises(measure.MeasureError):
        rejection.volts_per_electron(path)
    with pytest.raises(measure.MeasureError):
        rejection.volts_per_electron(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Rejection
# -----------------------------------------------------------------------------

def test_rejection_known_answer(tmp_path):
    # 150 V/V is 0.15 V per mV, 49,280 electrons of 3.044 uV
    path = tmp_path / "ripple.txt"
    write_complex(path, sweep(1e5, 150.0))
    value, hertz = rejection.rejection(path, PER_ELECTRON)
    assert value == pytest.approx(0.150 / PER_ELECTRON, rel=1e-6)
    assert hertz == pytest.approx(1e5, rel=1e-6)


def test_rejection_takes_the_worst_in_the_band_alone(tmp_path):
    path = tmp_path / "ripple.txt"
    peak_hz = 10 ** 6.3
    write_complex(path, sweep(peak_hz, 40.0, outside=1000.0))
    value, hertz = rejection.rejection(path, PER_ELECTRON)
    assert value == pytest.approx(0.040 / PER_ELECTRON, rel=1e-6)
    assert hertz == pytest.approx(peak_hz, rel=1e-6)


def test_rejection_of_a_recorded_run():
    # The extracted core at tt, code 3 and 2 nA peaks at 152.92 V/V at 100 kHz.
    value, hertz = rejection.rejection(os.path.join(CASES, "rejection_ripple_tt.txt"), PER_ELECTRON)
    assert value == pytest.approx(0.15292 / PER_ELECTRON, rel=1e-4)
    assert hertz == pytest.approx(1e5)


def test_rejection_of_a_garbled_run_fails():
    with pytest.raises(measure.MeasureError):
        rejection.rejection(os.path.join(CASES, "rejection_ripple_garbled.txt"), PER_ELECTRON)


def test_a_short_or_sparse_sweep_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    for rows in (sweep(1e5, 150.0, high=1e6), sweep(1e5, 150.0, low=2e3), sweep(1e5, 150.0, per_decade=10)):
        write_complex(path, rows)
        with pytest.raises(measure.MeasureError):
            rejection.rejection(path, PER_ELECTRON)


def test_no_response_or_no_gain_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    write_complex(path, sweep(1e5, 0.0))
    with pytest.raises(measure.MeasureError):
        rejection.rejection(path, PER_ELECTRON)
    write_complex(path, sweep(1e5, 150.0))
    with pytest.raises(measure.MeasureError):
        rejection.rejection(path, -PER_ELECTRON)


# -----------------------------------------------------------------------------
# Dip
# -----------------------------------------------------------------------------

def test_dip_takes_the_largest_excursion_of_either_sign(tmp_path):
    path = tmp_path / "dip.txt"
    for rise, fall in ((0.3, 0.1), (0.1, 0.3)):
        write_columns(path, dip_wave(rise, fall))
        assert rejection.dip(path, PER_ELECTRON) == pytest.approx(0.3 / PER_ELECTRON, rel=1e-3)


def test_dip_known_answer_when_small(tmp_path):
    # 1.5 mV of 3.044 uV electrons is 493 e, just inside the row.
    path = tmp_path / "dip.txt"
    write_columns(path, dip_wave(1.5e-3, 0.5e-3))
    assert rejection.dip(path, PER_ELECTRON) == pytest.approx(1.5e-3 / PER_ELECTRON, rel=1e-3)


def test_a_rise_or_a_wrong_dip_fails(tmp_path):
    path = tmp_path / "dip.txt"
    for rows in (dip_wave(0.3, 0.1, depth=-10e-3), dip_wave(0.3, 0.1, depth=5e-3),
                 dip_wave(0.3, 0.1, bottom=1e-6)):
        write_columns(path, rows)
        with pytest.raises(measure.MeasureError):
            rejection.dip(path, PER_ELECTRON)


def test_a_dip_run_that_ends_early_fails(tmp_path):
    path = tmp_path / "dip.txt"
    write_columns(path, dip_wave(0.3, 0.1, settle=0.05))
    with pytest.raises(measure.MeasureError, match="come back"):
        rejection.dip(path, PER_ELECTRON)
    write_columns(path, dip_wave(0.3, 0.1, length=4e-6))
    with pytest.raises(measure.MeasureError):
        rejection.dip(path, PER_ELECTRON)


def test_a_missing_or_garbled_dip_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        rejection.dip(tmp_path / "absent.txt", PER_ELECTRON)
    path = tmp_path / "dip.txt"
    write_columns(path, dip_wave(0.3, 0.1))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        rejection.dip(path, PER_ELECTRON)


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def test_worst_of_unequal_values_in_either_order():
    assert rejection.worst([("vdd", 10.0), ("vdd_in", 30.0)]) == ("vdd_in", 30.0)
    assert rejection.worst([("vdd_in", 30.0), ("vdd", 10.0)]) == ("vdd_in", 30.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        rejection.worst([])
    with pytest.raises(measure.MeasureError):
        rejection.worst([("vdd", 10.0), ("vdd_in", float("nan"))])
