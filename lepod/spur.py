# Oscillator phase sidebands

from dataclasses import dataclass

import numpy as np
from scipy.special import jv

from lepod.measure import MeasureError, _samples

# Interval between successive crossings, as a share of half the nominal period
INTERVAL_RANGE = (0.75, 1.25)
# Samples of the control voltage in each period of the modulation
CONTROL_SAMPLES = 1000


@dataclass(frozen=True)
class Sideband:
    """Phase modulation at one frequency over a window of whole modulation periods.

    amplitude is the complex peak phase, referred to the window's start, so that two windows
    that start whole modulation periods apart can be subtracted.
    """

    frequency: float
    amplitude: complex
    points: int
    carrier: float | None = None
    drift: float | None = None

    @property
    def peak_rad(self):
        return abs(self.amplitude)

    def dbc(self, division=1):
        """Each sideband against the carrier after an ideal divider of the given ratio."""
        beta = self.peak_rad / division
        if beta == 0:
            raise MeasureError("the phase modulation is exactly zero")
        return float(20 * np.log10(jv(1, beta) / jv(0, beta)))

    def __sub__(self, other):
        if other.frequency != self.frequency:
            raise MeasureError("sidebands at %g and %g Hz cannot be subtracted"
                               % (self.frequency, other.frequency))
        return Sideband(self.frequency, self.amplitude - other.amplitude,
                        min(self.points, other.points))


def worst_sum(*sidebands):
    """Sidebands at one frequency added in their worst phase, magnitudes summed."""
    if not sidebands:
        raise MeasureError("no sidebands to add")
    frequency = sidebands[0].frequency
    if any(item.frequency != frequency for item in sidebands):
        raise MeasureError("sidebands at %s Hz cannot be added"
                           % ", ".join("%g" % item.frequency for item in sidebands))
    return Sideband(frequency, complex(sum(item.peak_rad for item in sidebands)),
                    min(item.points for item in sidebands))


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


def _window(periods, modulation, pattern):
    # Whole modulation periods that hold at least two whole patterns
    if not periods >= 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError("%g periods of %g Hz are not a whole number of periods"
                           % (periods, modulation))
    periods = int(round(periods))
    length = periods / modulation
    patterns = length / pattern if pattern > 0 else 0
    if patterns < 2 - 1e-9 or abs(patterns - round(patterns)) > 1e-6:
        raise MeasureError("a window of %.6g s does not hold two or more whole patterns of "
                           "%.6g s" % (length, pattern))
    return periods, length


def _checked_crossings(crossing_times, carrier, start, stop):
    # Crossings from the second before start to the second after stop, none missing or doubled
    times = np.asarray(crossing_times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise MeasureError("crossing times must be a finite 1-D array of at least 2")
    first = np.searchsorted(times, start)
    last = np.searchsorted(times, stop, side="right")
    if first < 2 or last + 1 >= times.size:
        raise MeasureError("the crossings span %.6g to %.6g s, not the window %.6g to %.6g s"
                           % (times[0], times[-1], start, stop))
    intervals = np.diff(times[first - 2:last + 2]) * 2 * carrier
    if intervals.min() < INTERVAL_RANGE[0] or intervals.max() > INTERVAL_RANGE[1]:
        raise MeasureError("a crossing interval of %.3f to %.3f half periods; the oscillator "
                           "is not at %g Hz or a crossing is missing"
                           % (intervals.min(), intervals.max(), carrier))
    return times, first, last


def _trend(elapsed, values, pattern, groups):
    """Slope and curvature of values, from differences one pattern apart.

    A difference over a whole pattern cancels every periodic term, so harmonics that the fit
    leaves out cannot leak into the trend. Each group (crossings of one direction) is
    differenced on its own and the results averaged.
    """
    fits = []
    for group in groups:
        times, levels = elapsed[group], values[group]
        inside = times <= times[-1] - pattern
        if inside.sum() < 3:
            raise MeasureError("too few points to difference over %.6g s" % pattern)
        difference = np.interp(times[inside] + pattern, times, levels) - levels[inside]
        fits.append(np.polyfit(times[inside], difference, 1))
    slope, offset = np.mean(fits, axis=0)
    curvature = slope / (2 * pattern)
    return offset / pattern - curvature * pattern, curvature


def _fit(elapsed, flat, length, periods, harmonics, extra=()):
    """Complex term at the modulation, the window's harmonics and extra columns fitted together."""
    angle = 2 * np.pi * np.outer(elapsed / length, np.arange(1, harmonics * periods + 1))
    columns = np.column_stack([np.ones(elapsed.size), np.cos(angle), np.sin(angle), *extra])
    fit, _, rank, _ = np.linalg.lstsq(columns, flat, rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("the window's %d points cannot resolve %d harmonics"
                           % (elapsed.size, harmonics * periods))
    tones = harmonics * periods
    return complex(fit[periods] - 1j * fit[tones + periods])


def sideband(crossing_times, carrier, modulation, start, periods, pattern, harmonics=4):
    """Phase modulation at modulation over whole periods from start, in radians peak.

    The crossings of both directions are unwrapped against carrier (two a carrier period).
    pattern is the period after which the modulation repeats; the window holds at least two.
    The phase's trend (frequency offset and drift) comes from differences one pattern apart,
    then every harmonic of the window up to harmonics times the modulation and the offset
    between the two directions are fitted together. drift is the frequency's slope in Hz/s
    and carrier the mean frequency over the window.
    """
    periods, length = _window(periods, modulation, pattern)
    times, first, last = _checked_crossings(crossing_times, carrier, start, start + length)
    elapsed = times[first:last] - start
    index = np.arange(first, last)
    if elapsed.size < 4 * harmonics * periods + 4:
        raise MeasureError("%d crossings cannot resolve %d harmonics"
                           % (elapsed.size, harmonics * periods))

    # Unwrap the carrier's phase against the nominal crossings
    phase = -2 * np.pi * carrier * (elapsed - (index - first) / (2 * carrier))
    groups = [np.flatnonzero(index % 2 == parity) for parity in (0, 1)]
    linear, curvature = _trend(elapsed, phase, pattern, groups)
    flat = phase - linear * elapsed - curvature * elapsed ** 2
    amplitude = _fit(elapsed, flat, length, periods, harmonics, [(-1.0) ** index])
    mean = carrier + (linear + curvature * length) / (2 * np.pi)
    return Sideband(modulation, amplitude, int(last - first), float(mean),
                    float(curvature / np.pi))


def mean_frequency(crossing_times, carrier, start, length):
    """Mean frequency from start over length, from crossings of both directions.

    Each direction is counted on its own, because the two sit at different points of an
    uneven wave, and the two counts are averaged.
    """
    times, first, last = _checked_crossings(crossing_times, carrier, start, start + length)
    counts = []
    for parity in (0, 1):
        span = times[first - 2 + parity:last + 2:2]
        index = np.arange(span.size, dtype=float)
        counts.append(np.interp(start + length, span, index) - np.interp(start, span, index))
    return float(np.mean(counts) / length)


def frequency_drift(crossing_times, carrier, start, gap, length):
    """Change of the mean frequency over length between start and gap later."""
    return (mean_frequency(crossing_times, carrier, start + gap, length)
            - mean_frequency(crossing_times, carrier, start, length))


def control_sideband(time, control, gain, modulation, start, periods, pattern, harmonics=4):
    """Phase modulation that a control voltage gives an oscillator of the given gain (Hz/V).

    The control voltage is resampled evenly over whole modulation periods from start and
    fitted as sideband fits a phase. Its term at modulation, a cos + b sin, becomes the phase
    gain (a sin - b cos) / modulation, the integral of the frequency that it sets.
    """
    time, (control,) = _samples(time, control)
    periods, length = _window(periods, modulation, pattern)
    if not gain > 0:
        raise MeasureError("the oscillator's gain must be positive, got %g" % gain)
    if start < time[0] or start + length > time[-1]:
        raise MeasureError("the record spans %.6g to %.6g s, not the window %.6g to %.6g s"
                           % (time[0], time[-1], start, start + length))
    count = CONTROL_SAMPLES * periods
    elapsed = np.arange(count) * length / count
    values = np.interp(start + elapsed, time, control)
    linear, curvature = _trend(elapsed, values, pattern, [np.arange(count)])
    amplitude = _fit(elapsed, values - linear * elapsed - curvature * elapsed ** 2, length,
                     periods, harmonics)
    return Sideband(modulation, -1j * gain * amplitude / modulation, count)
