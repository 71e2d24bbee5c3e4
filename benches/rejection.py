#!/usr/bin/env python3
# =============================================================================
# rejection.py  Supply rejection and dip figures, in electrons
# =============================================================================
"""Supply figures referred to the input by the peak of a pixel charge.

The output's response to a supply pin is divided by its peak per electron
for a charge from the pixel model's current source at the same operating
point. Missing, short or garbled input raises measure.MeasureError.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Band of the rejection, shared with the rail bench, and its least density
BAND_LOW_HZ, BAND_HIGH_HZ = measure.REJECTION_BAND
POINTS_PER_DECADE = 20
# Design dip, which the deck's ripple must match within DIP_TOLERANCE
DIP_VOLTS = 10e-3
DIP_EDGE_S = 100e-9
DIP_BOTTOM_S = 2e-6
DIP_TOLERANCE = 0.01
# The dip's run must end with the output back within this share of its
# largest excursion.
RETURN_SHARE = 0.1


# -----------------------------------------------------------------------------
# Charge
# -----------------------------------------------------------------------------

def volts_per_electron(path):
    """Output peak per electron of the one pixel charge in a run's wave file
    (out and the charge stimulus)."""
    time, (output, stimulus) = measure.read_wrdata(path, 2)
    found = measure.pulses(time, stimulus, measure.PIXEL_SIEMENS)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} charge pulses, expected 1")
    start, _, charge = found[0]
    _, amplitude, _ = measure.shaped_pulse(time, output, start, time[-1])
    return amplitude * measure.ELECTRON_FC / charge


# -----------------------------------------------------------------------------
# Rejection
# -----------------------------------------------------------------------------

def rejection(path, per_electron):
    """Worst output per mV of ripple, in electrons, over the band, with its
    frequency, from an AC run's output per volt of ripple."""
    if not per_electron > 0:
        raise MeasureError(f"peak per electron of {per_electron}")
    frequency, (response,) = measure.read_complex(path, 1)
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequency does not rise")
    # The band's ends are widened by a millionth, because wrdata rounds the
    # sweep's frequencies to nine digits.
    low, high = BAND_LOW_HZ * (1 - 1e-6), BAND_HIGH_HZ * (1 + 1e-6)
    if not (frequency[0] <= BAND_LOW_HZ * (1 + 1e-6) and frequency[-1] >= BAND_HIGH_HZ * (1 - 1e-6)):
        raise MeasureError(f"{path}: the sweep does not cover {BAND_LOW_HZ:g} to {BAND_HIGH_HZ:g} Hz")
    band = [(abs(value), hertz) for hertz, value in zip(frequency, response) if low <= hertz <= high]
    needed = POINTS_PER_DECADE * round(math.log10(BAND_HIGH_HZ / BAND_LOW_HZ)) + 1
    if len(band) < needed:
        raise MeasureError(f"{path}: {len(band)} points in the band, expected at least {needed}")
    gain, hertz = max(band)
    if gain <= 0:
        raise MeasureError(f"{path}: no response to the ripple")
    return gain * 1e-3 / per_electron, hertz


# -----------------------------------------------------------------------------
# Dip
# -----------------------------------------------------------------------------

def dip(path, per_electron):
    """Largest excursion of the output from its baseline before the dip, in
    electrons, from a run's wave file (out and the ripple)."""
    if not per_electron > 0:
        raise MeasureError(f"peak per electron of {per_electron}")
    time, (output, ripple) = measure.read_wrdata(path, 2)
    found = measure.pulses(time, ripple, 1.0)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} dips, expected 1")
    start, _, area = found[0]
    depth = -min(ripple)
    width = -area * 1e-15 / DIP_VOLTS
    if (abs(depth / DIP_VOLTS - 1) > DIP_TOLERANCE
            or abs(width / (DIP_BOTTOM_S + DIP_EDGE_S) - 1) > DIP_TOLERANCE):
        raise MeasureError(f"{path}: a dip of {1e3 * depth:.3g} mV over {1e6 * width:.3g} us, "
                           f"not the design dip")
    baseline = measure.mean_over(time, output, start - measure.BASELINE_WINDOW, start)
    excursion = max(abs(value - baseline) for when, value in zip(time, output) if when >= start)
    if excursion <= 0:
        raise MeasureError(f"{path}: the output never moves")
    if abs(output[-1] - baseline) > RETURN_SHARE * excursion:
        raise MeasureError(f"{path}: the run ends before the output has come back")
    return excursion / per_electron


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def worst(figures):
    """The (name, value, ...) entry with the largest value."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    values = [entry[1] for entry in figures]
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not a finite number")
    return max(figures, key=lambda entry: entry[1])
