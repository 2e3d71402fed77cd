# Loop bench judgements

from dataclasses import dataclass

import numpy as np

from lepod import measure
from lepod.measure import MeasureError


@dataclass(frozen=True)
class SettlingJudgement:
    """Lock of a run judged over its last reference cycles, and how far it started."""

    errors: np.ndarray
    counts: np.ndarray
    lock: measure.LockJudgement
    start_distance: float
    least_start: float
    remaining: float
    dividers: "DividerJudgement | None"
    locked: bool


@dataclass(frozen=True)
class CorrectionJudgement:
    """Sign of the detector's correction in each cycle that starts away from the lock point."""

    offsets: np.ndarray
    charges: np.ndarray
    judged: int
    wrong: int
    right_sign: bool


def unwrap(errors, period, reference=None):
    """Fold phase errors into the period centred on reference (default: the last error)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no phase errors to unwrap")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    reference = errors[-1] if reference is None else float(reference)
    return (errors - reference + period / 2) % period - period / 2 + reference


def farther_crossings(first, second, edges):
    """The crossing set whose nearest approach to any reference edge is larger.

    A crossing that sits on a reference edge can fall on either side of it, so cycles are
    counted on the set that keeps clear of the edges.
    """
    clear = [np.min(np.abs(measure.phase_error(times, edges))) for times in (first, second)]
    return first if clear[0] >= clear[1] else second


def judge_settling(lock_crossings, opposite_crossings, edges, period, ratio=30, cycles=10,
                   tolerance=1e-12, least_start=10e-12, fb=None, cnt=None, fit_cycles=20,
                   slowest=0.98):
    """Locked when the last cycles count exactly, hold still and approach no further than the
    tolerance, after a distant start, and with fb and cnt given, the dividers count too.

    Phase errors are taken at each reference edge against the crossing that the detector locks
    to, and referred to the last one; cycles are counted on the set clear of the edges.
    """
    errors = unwrap(measure.phase_error(lock_crossings, edges), period)
    counted = farther_crossings(lock_crossings, opposite_crossings, edges)
    counts = measure.cycle_counts(counted, edges)
    lock = measure.judge_lock(counts, errors, ratio=ratio, cycles=cycles, tolerance=tolerance)
    start_distance = float(abs(errors[0] - errors[-1]))
    remaining = remaining_approach(errors, fit_cycles, slowest)

    # Judge the dividers over the same last cycles
    dividers = None
    if fb is not None or cnt is not None:
        last = np.asarray(edges, dtype=float)[-(cycles + 1):]
        dividers = judge_dividers(counted, fb, cnt, last, ratio)
    locked = (lock.locked and start_distance >= least_start and remaining <= tolerance
              and (dividers is None or dividers.exact))
    return SettlingJudgement(errors=errors, counts=counts, lock=lock,
                             start_distance=start_distance, least_start=least_start,
                             remaining=remaining, dividers=dividers, locked=locked)


def window_mean(time, signal, start, stop):
    """Mean of a signal over [start, stop] by the trapezoid rule on its own samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def filter_charges(time, vctrl, zero, edges, c1, c2, window):
    """Charge on the filter, c1 * zero + c2 * vctrl, averaged over a window before each edge."""
    time, (vctrl, zero) = measure._samples(time, vctrl, zero)
    edges = measure._events(edges, "reference edges", 1)
    if not window > 0:
        raise MeasureError(f"window must be positive, got {window}")
    return np.array([c1 * window_mean(time, zero, edge - window, edge)
                     + c2 * window_mean(time, vctrl, edge - window, edge) for edge in edges])


def paired_corrections(errors, charges):
    """Charge added over each two reference cycles, with the mean phase error at their starts.

    The window comparator's clock runs at half the reference rate and switches the load on
    vctrl every other cycle, so single cycles carry a charge that alternates in sign.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise MeasureError("need a charge at each of at least 3 reference edges")
    return (errors[:-2] + errors[1:-1]) / 2, charges[2:] - charges[:-2]


def judge_correction(errors, charges, lock_error, least_offset=1.5e-12, least_judged=3):
    """Every cycle that starts away from lock must move the filter's charge against its error.

    errors are the phase errors at the starts of the cycles (reference edge minus oscillator
    crossing, so positive when the oscillator leads) and charges the charge that each cycle
    leaves on the filter. With a positive oscillator gain a leading oscillator
    needs less charge, so a right correction has the opposite sign to the error's offset from
    the lock point. Cycles within least_offset of lock are not judged.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("need one charge for each phase error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("phase errors or charges hold NaN or infinite values")
    offsets = errors - float(lock_error)
    judged = np.abs(offsets) >= least_offset
    wrong = judged & (offsets * charges >= 0)
    count = int(np.count_nonzero(judged))
    misses = int(np.count_nonzero(wrong))
    return CorrectionJudgement(offsets=offsets, charges=charges, judged=count, wrong=misses,
                               right_sign=count >= least_judged and misses == 0)


@dataclass(frozen=True)
class DividerJudgement:
    """Feedback and counter edges over a run's reference cycles."""

    fb_per_cycle: np.ndarray
    fb_periods: np.ndarray
    cnt_spacing: np.ndarray
    cnt_edges: int
    exact: bool


@dataclass(frozen=True)
class ApproachJudgement:
    """Where a run started and ended against the lock point."""

    start_offset: float
    end_offset: float
    nearer: bool


def events_per_cycle(events, edges):
    """Events in each interval [edge k, edge k+1) of the reference."""
    events = np.asarray(events, dtype=float)
    edges = measure._events(edges, "reference edges", 2)
    return np.diff(np.searchsorted(events, edges, side="left"))


def judge_dividers(oscillator, fb, cnt, edges, ratio=30, prescale=8):
    """One fb edge in every reference cycle, ratio oscillator cycles in every fb period inside
    the edges, and a cnt edge every prescale fb edges with no longer gap at either end."""
    edges = measure._events(edges, "reference edges", 2)
    fb = np.asarray(fb, dtype=float)
    cnt = np.asarray(cnt, dtype=float)
    per_cycle = events_per_cycle(fb, edges)

    # Count the oscillator over whole fb periods inside the window
    inside = fb[(fb >= edges[0]) & (fb < edges[-1])]
    periods = (measure.cycle_counts(oscillator, inside) if inside.size >= 2
               else np.zeros(0, dtype=int))

    # Place each cnt edge among the fb edges inside the window
    counted = cnt[(cnt >= edges[0]) & (cnt < edges[-1])]
    places = np.searchsorted(inside, counted, side="left")
    spacing = np.diff(places)
    gaps_ok = (counted.size > 0 and places[0] <= prescale
               and inside.size - places[-1] <= prescale)
    exact = bool(np.all(per_cycle == 1) and periods.size == inside.size - 1
                 and periods.size > 0 and np.all(periods == ratio)
                 and np.all(spacing == prescale) and gaps_ok)
    return DividerJudgement(fb_per_cycle=per_cycle, fb_periods=periods, cnt_spacing=spacing,
                            cnt_edges=int(counted.size), exact=exact)


def remaining_approach(errors, cycles=20, slowest=0.98):
    """Distance from the last phase error to the level that its last cycles approach.

    The last errors are fitted with a + b r^k + c (-1)^k, r at most slowest a cycle. The
    alternating term takes out the half-rate pattern of the pulser's divider. A tail that
    still drifts fits r at its bound and reads a distance of its slope times r/(1 - r).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 6:
        raise MeasureError("need at least 6 phase errors to fit their approach")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors hold NaN or infinite values")
    if not 0 < slowest < 1:
        raise MeasureError(f"the slowest ratio must lie between 0 and 1, got {slowest}")
    tail = errors[-cycles:]
    index = np.arange(tail.size)
    scale = max(float(np.max(np.abs(tail - tail[-1]))), 1e-15)
    best = None
    for ratio in np.linspace(0, slowest, 197):
        basis = np.column_stack([np.ones(tail.size), ratio ** index, (-1.0) ** index])
        coefficients, *_ = np.linalg.lstsq(basis, (tail - tail[-1]) / scale, rcond=None)
        residual = float(np.sum((basis @ coefficients - (tail - tail[-1]) / scale) ** 2))
        if best is None or residual < best[0] - 1e-12:
            best = (residual, ratio, coefficients)
    _, ratio, (_, decaying, _) = best
    return float(abs(decaying * ratio ** index[-1]) * scale)


def judge_approach(errors, lock_error):
    """A run judged from where it started: it must end nearer the lock point."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("need at least 2 finite phase errors")
    start = float(errors[0] - lock_error)
    end = float(errors[-1] - lock_error)
    return ApproachJudgement(start_offset=start, end_offset=end, nearer=abs(end) < abs(start))


@dataclass(frozen=True)
class LockTimeJudgement:
    """Start of the last stretch within tolerance of the settled phase, or why there is none."""

    lock_time_s: "float | None"
    final_phase_s: "float | None"
    last_change_s: "float | None"
    reason: str


def judge_lock_time(times, phases, sampling, changes, window, tolerance=1e-12):
    """Lock time of a cold start from its phase error in each reference cycle.

    The settled phase is the median over the last window, which must begin after the last
    state change and stay within tolerance of that median, so a record that stops too soon
    after a change has no lock time. A change that moves the phase by more than tolerance then
    puts cycles outside it and so extends the lock time; a smaller one leaves it.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    sampling = np.asarray(sampling, dtype=bool)
    if not times.size == phases.size == sampling.size or times.size < 2:
        raise ValueError("times, phases and sampling must be records of one length")
    last_change = max(changes) if len(changes) else None
    end = times[-1]
    settled = times > end - window
    if last_change is not None and end - window < last_change:
        return LockTimeJudgement(None, None, last_change,
                                 "the record ends %.3g s after the last change, within the "
                                 "%.3g s window" % (end - last_change, window))
    if not sampling[settled].all():
        return LockTimeJudgement(None, None, last_change, "the sampling loop is off in the window")
    final = float(np.median(phases[settled]))
    bad = ~sampling | (np.abs(phases - final) > tolerance)
    if bad[settled].any():
        return LockTimeJudgement(None, final, last_change,
                                 "the phase leaves the tolerance within the window")
    outside = np.nonzero(bad)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    return LockTimeJudgement(float(times[first]), final, last_change, "settled")
