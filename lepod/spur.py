# Oscillator phase sidebands

from dataclasses import dataclass

import numpy as np
from scipy.special import jv

from lepod.measure import MeasureError, _samples

# Interval between successive crossings, as a share of half the nominal period
INTERVAL_RANGE = (0.75, 1.25)


@dataclass(frozen=True)
class Sideband:
    """Phase modulation at one frequency over a window of whole modulation periods."""

    frequency: float
    amplitude: complex
    crossings: int
    carrier: float

    @property
    def peak_rad(self):
        return abs(self.amplitude)

    def dbc(self, division=1):
        """Each sideband against the carrier after an ideal divider of the given ratio."""
        beta = self.peak_rad / division
        if beta == 0:
            raise MeasureError("the phase modulation is exactly zero")
        return float(20 * np.log10(jv(1, beta) / jv(0, beta)))


def zero_crossings(time, positive, negative):
    """Every crossing of positive - negative through zero, both directions, in order.

    Each crossing is placed on the cubic through the two samples either side of it, which
    keeps the error of an adaptive time step out of the phase.
    """
    time, (positive, negative) = _samples(time, positive, negative)
    signal = positive - negative
    above = signal >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    index = index[(index >= 1) & (index <= signal.size - 3)]
    if index.size < 2:
        raise MeasureError("fewer than 2 zero crossings; the oscillator does not run")

    # Solve each local cubic by Newton steps from the linear estimate
    before, after = signal[index], signal[index + 1]
    start = time[index]
    span = time[index + 1] - start
    roots = start + span * before / (before - after)
    points = [(time[index + k], signal[index + k]) for k in (-1, 0, 1, 2)]
    for _ in range(6):
        value, slope = _lagrange(points, roots)
        roots = np.clip(roots - value / slope, start, start + span)
    return roots


def _lagrange(points, x):
    # Value and derivative of the cubic through four points, at x
    value = np.zeros_like(x)
    slope = np.zeros_like(x)
    for i, (xi, yi) in enumerate(points):
        others = [xj for j, (xj, _) in enumerate(points) if j != i]
        denominator = np.prod([xi - xj for xj in others], axis=0)
        terms = [x - xj for xj in others]
        product = terms[0] * terms[1] * terms[2]
        derivative = terms[0] * terms[1] + terms[0] * terms[2] + terms[1] * terms[2]
        value = value + yi * product / denominator
        slope = slope + yi * derivative / denominator
    return value, slope


def sideband(crossing_times, carrier, modulation, start, periods, harmonics=4):
    """Phase modulation at modulation over whole periods from start, in radians peak.

    The crossings of both directions are unwrapped against carrier (two a carrier period) and
    exactly periods * 2 * carrier / modulation of them, from the first at or after start, are
    fitted with a line (phase and frequency offset), every harmonic of the window up to
    harmonics times the modulation and the offset between the two directions. Fitting them
    together keeps a line fitted to the other terms from leaking into the one wanted.
    """
    times = np.asarray(crossing_times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("crossing times must be a finite 1-D array")
    ratio = 2 * carrier / modulation
    count = int(round(periods * ratio))
    if periods < 0.5 or abs(periods - round(periods)) > 1e-6 or abs(count - periods * ratio) > 1e-6:
        raise MeasureError("%g periods of %g Hz are not a whole number of periods and of half "
                           "periods of %g Hz" % (periods, modulation, carrier))
    periods = int(round(periods))

    # Take the window's crossings
    first = np.searchsorted(times, start)
    window = times[first:first + count]
    if window.size < count:
        raise MeasureError("the record holds %d crossings after %.6g s, the window needs %d"
                           % (window.size, start, count))
    if first + count >= times.size:
        raise MeasureError("the record ends inside the window")

    # Require every interval near half a carrier period, so no crossing is missing or doubled
    half = 0.5 / carrier
    intervals = np.diff(times[first:first + count + 1]) / half
    if intervals.min() < INTERVAL_RANGE[0] or intervals.max() > INTERVAL_RANGE[1]:
        raise MeasureError("a crossing interval of %.3f to %.3f half periods; the oscillator "
                           "is not at %g Hz or a crossing is missing"
                           % (intervals.min(), intervals.max(), carrier))

    # Unwrap the phase against the carrier
    index = np.arange(count, dtype=float)
    deviation = window - window[0] - index * half
    phase = 2 * np.pi * carrier * deviation

    # Fit a line, the window's harmonics and the offset between rising and falling crossings
    # together
    centred = (index - index.mean()) / count
    angle = 2 * np.pi * np.outer(index / count, np.arange(1, harmonics * periods + 1))
    columns = np.column_stack([np.ones(count), centred, np.cos(angle), np.sin(angle),
                               (-1.0) ** index])
    fit, _, rank, _ = np.linalg.lstsq(columns, phase, rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("the window's %d crossings cannot resolve %d harmonics"
                           % (count, harmonics * periods))
    tones = harmonics * periods
    amplitude = fit[1 + periods] - 1j * fit[1 + tones + periods]
    slope = fit[1] / count / (2 * np.pi * carrier)
    return Sideband(modulation, complex(amplitude), count, float(carrier / (1 + slope / half)))
