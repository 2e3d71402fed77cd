# Waveform measurements

from dataclasses import dataclass

import numpy as np

EDGES = ("rising", "falling")


class MeasureError(ValueError):
    """Input that a measurement cannot judge."""


@dataclass(frozen=True)
class LockJudgement:
    """Lock figures over the last reference cycles of a run."""

    cycles: int
    ratio: int
    counts: np.ndarray
    count_min: int
    count_max: int
    counts_exact: bool
    phase_min: float
    phase_max: float
    phase_span: float
    tolerance: float
    phase_steady: bool
    locked: bool


def _samples(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"need a 1-D time vector of at least 2 samples, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not increase strictly")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"signal shape {signal.shape} does not match time {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds NaN or infinite values")
        arrays.append(signal)
    return time, arrays


def _events(times, name: str, minimum: int) -> np.ndarray:
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {times.shape}")
    if times.size < minimum:
        raise MeasureError(f"need at least {minimum} {name}, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} hold NaN or infinite values")
    if not np.all(np.diff(times) > 0):
        raise MeasureError(f"{name} do not increase strictly")
    return times


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")


def crossings(time, signal, edge: str = "rising", level: float = 0.0) -> np.ndarray:
    """Times where signal crosses level in the given direction, interpolated linearly."""
    _check_edge(edge)
    if not np.isfinite(level):
        raise MeasureError(f"level must be finite, got {level}")
    time, (signal,) = _samples(time, signal)

    # Count a sample exactly at the level as above it, so a crossing through a sample is found once
    offset = signal - level
    above = offset >= 0
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")

    # Interpolate between the bracketing samples
    before = offset[index]
    after = offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def differential_crossings(time, positive, negative, edge: str = "rising",
                           level: float = 0.0) -> np.ndarray:
    """Crossings of positive - negative through level."""
    time, (positive, negative) = _samples(time, positive, negative)
    return crossings(time, positive - negative, edge, level)


def periods(crossing_times) -> np.ndarray:
    """Period sequence between successive crossings of one polarity, in seconds."""
    times = _events(crossing_times, "crossings", 2)
    return np.diff(times)


def frequency(crossing_times) -> float:
    """Mean frequency over whole periods between the first and last crossing, in Hz."""
    times = _events(crossing_times, "crossings", 2)
    return (times.size - 1) / (times[-1] - times[0])


def cycle_counts(crossing_times, reference_edges) -> np.ndarray:
    """Crossings in each interval [edge k, edge k+1) of the reference."""
    times = _events(crossing_times, "crossings", 2)
    edges = _events(reference_edges, "reference edges", 2)

    # Require crossings outside both ends, so a count is never cut short by the record
    if times[0] >= edges[0] or times[-1] < edges[-1]:
        raise MeasureError(f"crossings span {times[0]:.6g} to {times[-1]:.6g} s and do not "
                           f"cover the reference edges {edges[0]:.6g} to {edges[-1]:.6g} s")
    positions = np.searchsorted(times, edges, side="left")
    return np.diff(positions)


def phase_error(crossing_times, reference_edges) -> np.ndarray:
    """Each reference edge minus its nearest crossing, in seconds.

    The error is positive when the reference edge comes after the crossing.
    """
    times = _events(crossing_times, "crossings", 2)
    edges = _events(reference_edges, "reference edges", 1)

    # Require a crossing on both sides of every edge, or the nearest may lie outside the record
    if times[0] > edges[0] or times[-1] < edges[-1]:
        raise MeasureError(f"crossings span {times[0]:.6g} to {times[-1]:.6g} s and do not "
                           f"bracket the reference edges {edges[0]:.6g} to {edges[-1]:.6g} s")

    # Take the crossing at or before each edge unless the next one is strictly nearer
    later = np.clip(np.searchsorted(times, edges, side="left"), 1, times.size - 1)
    earlier = later - 1
    errors_earlier = edges - times[earlier]
    errors_later = edges - times[later]
    use_later = np.abs(errors_later) < np.abs(errors_earlier)
    return np.where(use_later, errors_later, errors_earlier)


def duty_cycle(time, positive, negative, level: float = 0.0,
               period_tolerance: float = 0.2) -> float:
    """High time over period of positive - negative, over whole periods, as a fraction."""
    time, (positive, negative) = _samples(time, positive, negative)
    difference = positive - negative
    rising = crossings(time, difference, "rising", level)
    falling = crossings(time, difference, "falling", level)
    if rising.size < 2:
        raise MeasureError(f"need 2 rising crossings for a whole period, got {rising.size}")

    # Reject glitches, which split a period in two and still alternate rising and falling
    spans = np.diff(rising)
    typical = np.median(spans)
    if np.any(np.abs(spans - typical) > period_tolerance * typical):
        bad = int(np.argmax(np.abs(spans - typical)))
        raise MeasureError(f"period {bad} is {spans[bad]:.6g} s against a median "
                           f"of {typical:.6g} s")

    # Pair each whole period with the falling crossing inside it
    first = np.searchsorted(falling, rising[0])
    high = falling[first:first + spans.size] - rising[:-1]
    return float(high.sum() / (rising[-1] - rising[0]))


def amplitude(time, positive, negative, start: float | None = None,
              stop: float | None = None) -> float:
    """Peak of |positive - negative| over samples in [start, stop], in volts."""
    time, (positive, negative) = _samples(time, positive, negative)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty or outside the "
                           f"record {time[0]:.6g} to {time[-1]:.6g} s")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds fewer than 2 samples")
    return float(np.max(np.abs(positive[window] - negative[window])))


def rms_jitter(crossing_times) -> float:
    """RMS time interval error of crossings against a line fitted over their index, in seconds."""
    times = _events(crossing_times, "crossings", 3)

    # Fit about the centre to keep the time offset out of the residuals' precision
    index = np.arange(times.size, dtype=float)
    index -= index.mean()
    centred = times - times.mean()
    slope = np.dot(index, centred) / np.dot(index, index)
    errors = centred - slope * index
    return float(np.sqrt(np.mean(errors ** 2)))


def judge_lock(counts, phase_errors, ratio: int = 30, cycles: int = 10,
               tolerance: float = 1e-12) -> LockJudgement:
    """Lock figures: every count equals ratio and the phase error span is within tolerance.

    The last `cycles` counts are used with the `cycles + 1` phase errors at the reference edges
    that bound them.
    """
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must be a non-negative number, got {tolerance}")
    counts = np.asarray(counts)
    phase_errors = np.asarray(phase_errors, dtype=float)
    if counts.ndim != 1 or phase_errors.ndim != 1:
        raise MeasureError("counts and phase errors must be 1-D")
    if counts.size < cycles:
        raise MeasureError(f"need {cycles} counts, got {counts.size}")
    if phase_errors.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} phase errors, got {phase_errors.size}")
    if not np.issubdtype(counts.dtype, np.integer):
        if not np.all(np.isfinite(counts)) or not np.all(counts == np.round(counts)):
            raise MeasureError("counts must be whole numbers")
        counts = counts.astype(int)
    if not np.all(np.isfinite(phase_errors)):
        raise MeasureError("phase errors hold NaN or infinite values")

    # Judge the last cycles only
    last_counts = counts[-cycles:].copy()
    last_errors = phase_errors[-(cycles + 1):]
    counts_exact = bool(np.all(last_counts == ratio))
    phase_min = float(last_errors.min())
    phase_max = float(last_errors.max())
    phase_span = phase_max - phase_min
    phase_steady = phase_span <= tolerance
    return LockJudgement(cycles=cycles, ratio=ratio, counts=last_counts,
                         count_min=int(last_counts.min()), count_max=int(last_counts.max()),
                         counts_exact=counts_exact, phase_min=phase_min, phase_max=phase_max,
                         phase_span=phase_span, tolerance=float(tolerance),
                         phase_steady=phase_steady, locked=counts_exact and phase_steady)


def kick_phase_shifts(crossing_times, kick_times, before: int = 4, skip: int = 4,
                      after: int = 4):
    """Phase of each kick within the cycle and the phase step it leaves, both in radians.

    The crossings (one polarity) before and after each kick are fitted together by a common
    line and curvature with a step at the kick; the step, read after `skip` cycles so that the
    amplitude has recovered, gives the phase shift, positive when the crossings come earlier.
    """
    times = _events(crossing_times, "crossings", 2)
    kicks = _events(kick_times, "kick times", 1)
    phases = np.empty(kicks.size)
    shifts = np.empty(kicks.size)
    for k, kick in enumerate(kicks):
        last = np.searchsorted(times, kick) - 1
        if last - before + 1 < 0 or last + skip + after >= times.size:
            raise MeasureError(f"kick {k} at {kick:.6g} s lacks {before} crossings before or "
                               f"{skip + after} after it")
        if k + 1 < kicks.size and times[last + skip + after] >= kicks[k + 1]:
            raise MeasureError(f"kick {k + 1} comes before the crossings that judge kick {k}")
        if k and times[last - before + 1] <= kicks[k - 1]:
            raise MeasureError(f"kick {k - 1} falls among the crossings before kick {k}")
        index = np.r_[np.arange(last - before + 1, last + 1),
                      np.arange(last + skip + 1, last + skip + after + 1)]
        n = (index - last).astype(float)
        step = (index > last).astype(float)
        design = np.column_stack([np.ones_like(n), n, n ** 2, step])
        solution, *_ = np.linalg.lstsq(design, times[index], rcond=None)
        period = solution[1]
        if not period > 0:
            raise MeasureError(f"crossings about kick {k} give no positive period")
        shifts[k] = -2 * np.pi * solution[3] / period
        phases[k] = 2 * np.pi * ((kick - times[last]) / period % 1.0)
    return phases, shifts


def sine_fit(phases, values):
    """Amplitude, phase and offset of values = amplitude * sin(phases - phase) + offset."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 4:
        raise MeasureError("a sine fit needs at least 4 matching phases and values")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("phases or values hold NaN or infinite values")
    design = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError("the phases do not spread over the cycle")
    (a, b, offset), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset)


def periodic_interpolate(phases, values, targets, harmonics: int = 5):
    """Values at target phases from a Fourier series fitted to samples over a cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise MeasureError(f"need {2 * harmonics + 1} samples for {harmonics} harmonics")

    def basis(angle):
        angle = np.asarray(angle, dtype=float)
        columns = [np.ones_like(angle)]
        for m in range(1, harmonics + 1):
            columns += [np.cos(m * angle), np.sin(m * angle)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return basis(targets) @ coefficients
