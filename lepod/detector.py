# Detector figures from per-cycle samples

from dataclasses import dataclass

import numpy as np

from lepod.measure import MeasureError


def wrapped_offsets(sample_times, crossing_times, period):
    """Offset of each sample from its nearest crossing, in (-period/2, period/2]."""
    samples = np.asarray(sample_times, dtype=float)
    crossings = np.asarray(crossing_times, dtype=float)
    if crossings.size < 2 or samples.size == 0:
        raise MeasureError("need crossings on both sides of every sample")
    if not period > 0:
        raise MeasureError("period must be positive, got %r" % period)
    index = np.searchsorted(crossings, samples)
    if np.any(index == 0) or np.any(index == crossings.size):
        raise MeasureError("a sample lies outside the crossings")
    before = samples - crossings[index - 1]
    after = samples - crossings[index]
    offsets = np.where(np.abs(before) <= np.abs(after), before, after)
    if np.any(np.abs(offsets) > 0.75 * period):
        raise MeasureError("crossings are further apart than the period")
    return offsets


def window_charges(time, current, starts, stops):
    """Integral of current over each window, trapezoidal on the simulator's points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise MeasureError("time and current must be matching 1-D vectors")
    charges = []
    for start, stop in zip(starts, stops):
        if not (time[0] <= start < stop <= time[-1]):
            raise MeasureError("window %.4g to %.4g lies outside the run" % (start, stop))
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current)
        charges.append(float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2))
    return np.array(charges)


@dataclass(frozen=True)
class Linearity:
    slope: float
    offset: float
    low: float
    high: float

    @property
    def half_range(self):
        return min(-self.low, self.high)


def linearity(inputs, outputs, slope_span, tolerance):
    """Line through the points within slope_span of zero input, and the input range around
    zero over which every point stays within tolerance of it, relative to the line's swing.

    The edge on each side is interpolated on the relative error between the last point
    inside and the first point outside; a side whose points all stay inside fails.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("inputs and outputs must be matching 1-D vectors")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("samples hold NaN or infinite values")
    near = np.abs(x) <= slope_span
    if np.count_nonzero(near) < 2 or np.ptp(x[near]) == 0:
        raise MeasureError("need two distinct points within %.3g of zero" % slope_span)
    slope, offset = np.polyfit(x[near], y[near], 1)
    if slope == 0:
        raise MeasureError("the characteristic is flat at zero")
    order = np.argsort(x)
    x, y = x[order], y[order]
    error = np.abs(y - (offset + slope * x)) / np.abs(slope * np.where(x == 0, np.inf, x))

    def edge(side):
        # the points that set the line count as inside it
        points = np.flatnonzero(side)
        points = points[np.argsort(np.abs(x[points]))]
        inside = None
        for k in points:
            if np.abs(x[k]) <= slope_span:
                inside = k
                continue
            if error[k] > tolerance:
                if inside is None:
                    raise MeasureError("no point on one side lies within the tolerance")
                start = min(error[inside], tolerance)
                fraction = (tolerance - start) / (error[k] - start)
                return x[inside] + fraction * (x[k] - x[inside])
            inside = k
        raise MeasureError("every point on one side stays within the tolerance; widen the sweep")

    return Linearity(float(slope), float(offset), float(edge(x < 0)), float(edge(x > 0)))


def deviation_at(inputs, outputs, slope_span, at):
    """Largest relative deviation from the line through the points near zero, interpolated at
    plus and minus at; each side needs points beyond at."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("inputs and outputs must be matching 1-D vectors")
    near = np.abs(x) <= slope_span
    if np.count_nonzero(near) < 2 or np.ptp(x[near]) == 0:
        raise MeasureError("need two distinct points within %.3g of zero" % slope_span)
    slope, offset = np.polyfit(x[near], y[near], 1)
    order = np.argsort(x)
    x, y = x[order], y[order]
    worst = 0.0
    for point in (-at, at):
        if not x[0] <= point <= x[-1]:
            raise MeasureError("the points do not reach %.3g" % point)
        value = np.interp(point, x, y)
        worst = max(worst, abs(value - offset - slope * point) / abs(slope * point))
    return float(worst)


def hold_droop(time, positive, negative, starts, stops):
    """Change of each held side and of their difference between start and stop, per hold.

    Each hold is read from its start, a settling time after the sampling edge, to its stop,
    the gate pulse's start, by interpolation on the simulator's points.
    """
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if time.ndim != 1 or positive.shape != time.shape or negative.shape != time.shape:
        raise MeasureError("time and held sides must be matching 1-D vectors")
    if starts.shape != stops.shape or starts.ndim != 1 or starts.size == 0:
        raise MeasureError("need matching start and stop times for at least one hold")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasureError("held sides hold NaN or infinite values")
    if np.any(stops <= starts):
        raise MeasureError("a hold stops before it starts")
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise MeasureError("a hold lies outside the run")
    side_p = np.interp(stops, time, positive) - np.interp(starts, time, positive)
    side_n = np.interp(stops, time, negative) - np.interp(starts, time, negative)
    return side_p, side_n, side_p - side_n


def zero_input_value(inputs, outputs):
    """Output interpolated to zero input between the two points that bracket it."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasureError("need at least two matching samples")
    order = np.argsort(x)
    x, y = x[order], y[order]
    above = np.flatnonzero(x >= 0)
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the samples do not bracket zero input")
    k = above[0]
    return float(y[k - 1] + (0 - x[k - 1]) * (y[k] - y[k - 1]) / (x[k] - x[k - 1]))


def filter_impedance(f_hz, r_ohm, c1_f, c2_f):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))


def crossover(kpd_a_per_rad, kvco_hz_per_v, r_ohm, c1_f, c2_f):
    """Unity-gain frequency of Kpd * Z(s) * 2 pi Kvco / s, by bisection on a log axis."""
    if min(kpd_a_per_rad, kvco_hz_per_v, r_ohm, c1_f, c2_f) <= 0:
        raise MeasureError("loop values must be positive")

    def gain(f):
        return abs(kpd_a_per_rad * filter_impedance(f, r_ohm, c1_f, c2_f)
                   * 2 * np.pi * kvco_hz_per_v / (2j * np.pi * f))

    low, high = 1e3, 1e10
    if gain(low) < 1 or gain(high) > 1:
        raise MeasureError("no unity crossing between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def hold_in(crossover_hz, linear_rad):
    """Frequency error held within the linear range: fc times the linear phase range."""
    if crossover_hz <= 0 or linear_rad <= 0:
        raise MeasureError("crossover and linear range must be positive")
    return crossover_hz * linear_rad
