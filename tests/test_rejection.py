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
import rejection_run  # noqa: E402
import tuned_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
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


# -----------------------------------------------------------------------------
# Figures of each pin
# -----------------------------------------------------------------------------

def write_pin(folder, pin, peak_gain, rise):
    for leakage, scale in (("10p", 1.0), ("2n", 1.01)):
        write_columns(folder / f"charge_{pin}_{leakage}.txt", charge_wave(0.076))
        write_complex(folder / f"ripple_{pin}_{leakage}.txt", sweep(1e5, peak_gain * scale))
    write_columns(folder / f"dip_{pin}.txt", dip_wave(rise, rise / 3))


def test_figures_take_the_worst_pin_in_either_order(tmp_path):
    # The 2 nA run of each pin carries 1% more ripple to the output.
    write_pin(tmp_path, "vdd", 150.0, 0.01)
    write_pin(tmp_path, "vdd_in", 15.0, 0.03)
    for pins in (["vdd", "vdd_in"], ["vdd_in", "vdd"]):
        result = dict(rejection_run.figures(tmp_path, pins))
        assert result["rejection_e_mv"] == pytest.approx(0.1515 / PER_ELECTRON, rel=1e-3)
        assert result["vdd_in_rejection_e_mv"] == pytest.approx(0.01515 / PER_ELECTRON, rel=1e-3)
        assert result["vdd_rejection_10p_e_mv"] == pytest.approx(0.150 / PER_ELECTRON, rel=1e-3)
        assert result["vdd_worst_khz"] == pytest.approx(100.0)
        assert result["dip_e"] == pytest.approx(0.03 / PER_ELECTRON, rel=1e-3)
        assert result["vdd_dip_e"] == pytest.approx(0.01 / PER_ELECTRON, rel=1e-3)
        assert result["vdd_charge_2n_mv_fc"] == pytest.approx(19.0, rel=1e-3)


def test_figures_of_a_pin_without_its_runs_fail(tmp_path):
    write_pin(tmp_path, "vdd", 150.0, 0.01)
    with pytest.raises(measure.MeasureError):
        rejection_run.figures(tmp_path, ["vdd", "vdd_in"])


# -----------------------------------------------------------------------------
# Pins of the decks
# -----------------------------------------------------------------------------

def test_decks_drive_the_listed_pins():
    for deck in (rejection_run.REJECTION_DECK, rejection_run.DIP_DECK):
        text = tuned_run.inline(deck, ROOT)
        rejection_run.check_pins(deck, rejection_run.deck_pins(text), rejection_run.SUPPLY_PINS)


def test_a_pin_missing_from_the_deck_or_the_list_fails():
    text = "Xvdd vdd 0 ripple supply_pin drive={drive_vdd}\n"
    with pytest.raises(tuned_run.RunError, match="no pin vdd_in"):
        rejection_run.check_pins("deck.sp", rejection_run.deck_pins(text), ["vdd", "vdd_in"])
    text += "Xvdd_in vdd_in 0 ripple supply_pin drive={drive_vdd_in}\n"
    with pytest.raises(tuned_run.RunError, match="unlisted pin vdd_in"):
        rejection_run.check_pins("deck.sp", rejection_run.deck_pins(text), ["vdd"])


def test_drives_put_the_ripple_on_one_pin():
    assert rejection_run.drives("vdd_in", ["vdd", "vdd_in"]) == {"drive_vdd": 0, "drive_vdd_in": 1}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class FakeCorner:
    def __init__(self, folder, writes):
        self.folder = str(folder)
        self.writes = writes
        self.runs = []

    def run(self, deck, name, params=None):
        self.runs.append(name)
        for output in self.writes:
            with open(os.path.join(self.folder, output), "w") as handle:
                handle.write(name + "\n")
        return ""


def test_a_run_keeps_its_files_under_its_tag(tmp_path):
    corner = FakeCorner(tmp_path, ["ripple.txt", "charge.txt"])
    rejection_run.run_tagged(corner, "benches/rejection.sp", "vdd_2n", {}, ["ripple", "charge"])
    assert corner.runs == ["rejection_vdd_2n"]
    assert (tmp_path / "ripple_vdd_2n.txt").read_text() == "rejection_vdd_2n\n"
    assert not (tmp_path / "ripple.txt").exists()


def test_a_run_that_writes_nothing_fails_and_leaves_no_old_file(tmp_path):
    (tmp_path / "dip.txt").write_text("old\n")
    (tmp_path / "dip_vdd.txt").write_text("old\n")
    corner = FakeCorner(tmp_path, [])
    with pytest.raises(tuned_run.RunError, match="wrote no dip.txt"):
        rejection_run.run_tagged(corner, "benches/dip.sp", "vdd", {}, ["dip"])
    assert not (tmp_path / "dip_vdd.txt").exists()
