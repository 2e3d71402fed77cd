# Divider judgements

import math
from dataclasses import dataclass

import numpy as np

from lepod.measure import MeasureError, _samples, crossings

TRIM_CODES = 8
# Output periods from the window start after which a run that cannot divide may stop
EARLY_PERIODS = 4


@dataclass(frozen=True)
class Division:
    """Whether a differential output divides its drive by 2 over a window."""

    divides: bool
    reason: str
    frequency: float
    swing_min: float
    swing_max: float
    periods: int


def cycle_swings(time, difference, rising):
    """Peak-to-peak of difference within each period between successive rising crossings."""
    swings = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"period {start:.6g} to {stop:.6g} s holds fewer than 4 samples")
        swings.append(np.ptp(difference[inside]))
    return np.array(swings)


def judge_division(time, positive, negative, drive_hz, start, least_swing, least_periods=20,
                   period_tolerance=0.05, frequency_tolerance=2e-3, settled_ratio=0.85):
    """Judge division by 2 of positive - negative from start to the end of the record.

    Every period must lie within period_tolerance of two drive periods, the mean frequency
    within frequency_tolerance of half the drive, every cycle must swing at least least_swing
    peak to peak, and the smallest cycle swing must be at least settled_ratio of the largest,
    so a beat or a growing start is not taken for division.
    """
    if not drive_hz > 0:
        raise MeasureError(f"drive frequency must be positive, got {drive_hz}")
    if not least_swing > 0:
        raise MeasureError(f"least swing must be positive, got {least_swing}")
    time, (positive, negative) = _samples(time, positive, negative)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"window start {start:.6g} s lies outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    window = time >= start
    if np.count_nonzero(window) < 8 * least_periods:
        raise MeasureError(f"window from {start:.6g} s holds {np.count_nonzero(window)} samples")
    time = time[window]
    difference = positive[window] - negative[window]
    expected = 2.0 / drive_hz
    span = time[-1] - time[0]
    if span < (least_periods + 1) * expected:
        raise MeasureError(f"window of {span:.6g} s is shorter than {least_periods + 1} "
                           f"output periods")

    # Locate whole periods; a flat or tiny output has none
    try:
        rising = crossings(time, difference, "rising", float(np.mean(difference)))
    except MeasureError:
        return Division(False, "no crossing", 0.0, 0.0, float(np.ptp(difference)), 0)
    swings = cycle_swings(time, difference, rising) if rising.size > 1 else np.array([0.0])
    spans = np.diff(rising)
    frequency = (rising.size - 1) / (rising[-1] - rising[0]) if rising.size > 1 else 0.0
    figures = dict(frequency=float(frequency), swing_min=float(swings.min()),
                   swing_max=float(swings.max()), periods=int(spans.size))

    # Judge period, frequency and swing in turn
    if spans.size < least_periods:
        return Division(False, f"{spans.size} periods, fewer than {least_periods}", **figures)
    if np.any(np.abs(spans - expected) > period_tolerance * expected):
        worst = spans[np.argmax(np.abs(spans - expected))]
        return Division(False, f"period {worst:.4g} s against {expected:.4g} s", **figures)
    if abs(frequency * expected - 1) > frequency_tolerance:
        return Division(False, f"frequency {frequency:.6g} Hz against {1 / expected:.6g} Hz",
                        **figures)
    if swings.min() < least_swing:
        return Division(False, f"swing {swings.min():.3g} V below {least_swing:.3g} V",
                        **figures)
    if swings.min() < settled_ratio * swings.max():
        return Division(False, f"swing moves from {swings.min():.3g} to {swings.max():.3g} V",
                        **figures)
    return Division(True, "divides", **figures)


def choose_trim(dividing):
    """Trim code that the logic keeps from the codes that divide at the centre frequency.

    The centre of the dividing codes is kept when non-dividing codes lie on both sides. When
    the dividing codes reach a bank end, the code two steps inside the non-dividing edge is
    kept, or the end code when it is nearer. A middle code is kept when every code divides.
    """
    dividing = [bool(value) for value in dividing]
    if len(dividing) != TRIM_CODES:
        raise MeasureError(f"need {TRIM_CODES} trim results, got {len(dividing)}")
    codes = [code for code, ok in enumerate(dividing) if ok]
    if not codes:
        raise MeasureError("no trim code divides")
    low, high = codes[0], codes[-1]
    if codes != list(range(low, high + 1)):
        raise MeasureError(f"dividing codes {codes} are not contiguous")
    last = TRIM_CODES - 1
    if low == 0 and high == last:
        return TRIM_CODES // 2
    if low == 0:
        return max(low, high - 1)
    if high == last:
        return min(high, low + 1)
    return (low + high) // 2


def bisect_edge(divides, inside, outside, resolution):
    """Edge between a frequency that divides (inside) and one that does not (outside).

    Returns the last dividing frequency, within resolution of the edge.
    """
    if not resolution > 0:
        raise MeasureError(f"resolution must be positive, got {resolution}")
    while abs(outside - inside) > resolution:
        middle = 0.5 * (inside + outside)
        if divides(middle):
            inside = middle
        else:
            outside = middle
    return inside


def early_check_time(drive_hz, start, periods=EARLY_PERIODS):
    """Time at which a run may stop when its output has not swung least_swing since start."""
    if not drive_hz > 0:
        raise MeasureError(f"drive frequency must be positive, got {drive_hz}")
    return start + periods * 2.0 / drive_hz


def judge_early(time, positive, negative, drive_hz, start, least_swing,
                periods=EARLY_PERIODS):
    """Judge a run that stopped soon after start because its output swung too little.

    A window that divides crosses its mean in every output period from its start, so some
    whole cycle of it lies within the first few periods and swings at least least_swing. A
    record whose peak-to-peak from start stays below least_swing over that stretch cannot
    divide, however long the run had gone on.
    """
    if not least_swing > 0:
        raise MeasureError(f"least swing must be positive, got {least_swing}")
    time, (positive, negative) = _samples(time, positive, negative)
    check = early_check_time(drive_hz, start, periods)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"window start {start:.6g} s lies outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    if time[-1] < check:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the check at {check:.6g} s")
    window = time >= start
    swing = float(np.ptp(positive[window] - negative[window]))
    if swing >= least_swing:
        raise MeasureError(f"record stops early at {time[-1]:.6g} s but swings {swing:.3g} V")
    return Division(False, f"swing {swing:.3g} V below {least_swing:.3g} V by {check:.4g} s",
                    0.0, swing, swing, 0)


def bracket_width(span, resolution):
    """Least resolution times a power of two that covers span.

    Bisection over such a width ends on exactly the resolution.
    """
    if not resolution > 0:
        raise MeasureError(f"resolution must be positive, got {resolution}")
    width = resolution
    while width < span:
        width *= 2
    return width


def find_edge(divides, inside, limit, span, resolution):
    """Edge from inside, which divides, toward limit, within resolution.

    The bracket's outer end lies bracket_width(span, resolution) from inside. While that end
    divides, it becomes the inside and the bracket doubles, but it never passes limit; the edge
    is then found by bisect_edge. Raises when limit itself divides.
    """
    if limit == inside:
        raise MeasureError(f"limit lies on the inside frequency {inside:.6g} Hz")
    direction = math.copysign(1.0, limit - inside)
    outer = inside + direction * bracket_width(span, resolution)
    while True:
        if (outer - limit) * direction >= 0:
            outer = limit
        if not divides(outer):
            return bisect_edge(divides, inside, outer, resolution)
        if outer == limit:
            raise MeasureError(f"still divides at {limit / 1e9:.4g} GHz, the end of the search")
        inside, outer = outer, outer + 2 * (outer - inside)


def serializer_figures(time, positive, negative, start):
    """Duty cycle in percent and swing in mVpp of positive - negative from start on."""
    time, (positive, negative) = _samples(time, positive, negative)
    window = time >= start
    if np.count_nonzero(window) < 16:
        raise MeasureError(f"window from {start:.6g} s holds fewer than 16 samples")
    time = time[window]
    difference = positive[window] - negative[window]
    rising = crossings(time, difference, "rising")
    falling = crossings(time, difference, "falling")
    if rising.size < 3 or falling.size < 3:
        raise MeasureError(f"need 3 rising and 3 falling crossings, got {rising.size} and "
                           f"{falling.size}")

    # Whole periods from the first rising crossing, each with the falling crossing inside it
    spans = np.diff(rising)
    typical = np.median(spans)
    if np.any(np.abs(spans - typical) > 0.2 * typical):
        raise MeasureError("periods at the serializer input are not regular")
    first = np.searchsorted(falling, rising[0])
    high = falling[first:first + spans.size] - rising[:spans.size]
    if high.size != spans.size or np.any(high <= 0) or np.any(high >= spans[:high.size]):
        raise MeasureError("rising and falling crossings do not alternate")
    duty = 100.0 * high.sum() / spans.sum()
    inside = (time >= rising[0]) & (time <= rising[-1])
    swing = 1000.0 * np.ptp(difference[inside])
    return float(duty), float(swing)


@dataclass(frozen=True)
class Drive:
    """Thevenin source per side that stands in for the oscillator's tank."""

    frequency: float
    amplitude: float
    common: float
    source: float
    emf: float


def oscillator_drive(time, positive, negative, pin_positive, pin_negative, load_positive,
                     start, least_amplitude=0.1):
    """Fit a source to the oscillator's tank from start to the end of the record.

    pin_positive and pin_negative are the currents out of the oscillator's pins into the tank
    nodes, and load_positive the current from the positive node into the load that the
    source will drive. The source resistance per side is half the differential resistance
    that the pins' in-phase current sees, and the emf gives the tank's amplitude at the
    oscillator's frequency with that load.
    """
    time, signals = _samples(time, positive, negative, pin_positive, pin_negative,
                             load_positive)
    window = time >= start
    time = time[window]
    positive, negative, pin_positive, pin_negative, load_positive = (
        signal[window] for signal in signals)
    try:
        rising = crossings(time, positive - negative, "rising")
    except MeasureError:
        raise MeasureError("the oscillator does not oscillate")
    if rising.size < 6:
        raise MeasureError(f"the oscillator gives {rising.size} cycles, fewer than 6")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    whole = (time >= rising[0]) & (time <= rising[-1])
    time = time[whole]
    weight = np.exp(-2j * np.pi * frequency * time)

    # Fundamental phasors over whole cycles
    def phasor(signal):
        return 2 * np.trapezoid(signal[whole] * weight, time) / (time[-1] - time[0])

    side = phasor(positive)
    difference = side - phasor(negative)
    amplitude = abs(difference) / 2
    if amplitude < least_amplitude:
        raise MeasureError(f"oscillator amplitude {amplitude:.3g} V is below "
                           f"{least_amplitude:.3g} V")
    current = (phasor(pin_positive) - phasor(pin_negative)) / 2
    conductance = (current * np.conj(difference)).real / abs(difference) ** 2
    if not conductance > 0:
        raise MeasureError("the oscillator's pins deliver no real power")
    source = 0.5 / conductance
    emf = abs(side + source * phasor(load_positive))
    common = float(np.mean(0.5 * (positive[whole] + negative[whole])))
    return Drive(float(frequency), float(amplitude), common, float(source), float(emf))


@dataclass(frozen=True)
class Restart:
    """The divider's output after vcobuf's enable returns, over one window of the record.

    Frequencies are as simulated, output is 0 for a silent output, and start is the time from
    the enable's return to the first output period that swings the least swing, or None.
    """

    oscillator: float
    output: float
    swing: float
    start: float | None
    silent: bool
    reason: str


def output_start(time, difference, enable, period, least_swing):
    """Time from enable to the first stretch of one period whose peak-to-peak reaches least_swing."""
    after = time >= enable
    time, difference = time[after], difference[after]
    slots = np.floor((time - enable) / period).astype(int)
    edges = np.flatnonzero(np.diff(slots)) + 1
    for first, stop in zip(np.concatenate([[0], edges]), np.concatenate([edges, [time.size]])):
        if np.ptp(difference[first:stop]) >= least_swing:
            return float(slots[first] * period)
    return None


def restart_reading(time, tank_positive, tank_negative, positive, negative, enable, window,
                    least_swing, least_periods=20):
    """Read the oscillator and the divider's output over window, offsets after enable.

    The output is silent when it has fewer than least_periods whole periods in the window, a
    gap of more than two periods, or a period that swings less than least_swing, so an output
    that dies away or starts late within the window is not read as running. Raises when the record does not cover the window or the
    oscillator does not run through it.
    """
    if not least_swing > 0:
        raise MeasureError(f"least swing must be positive, got {least_swing}")
    time, (tank_positive, tank_negative, positive, negative) = _samples(
        time, tank_positive, tank_negative, positive, negative)
    begin, end = enable + window[0], enable + window[1]
    if not window[0] < window[1]:
        raise MeasureError(f"window {window} does not run forward")
    if time[0] > enable or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"record from {time[0]:.6g} to {time[-1]:.6g} s does not reach "
                           f"from {enable:.6g} to {end:.6g} s")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 8 * least_periods:
        raise MeasureError(f"window from {begin:.6g} s holds {np.count_nonzero(inside)} samples")

    # Read the oscillator over the window
    try:
        tank = crossings(time[inside], tank_positive[inside] - tank_negative[inside], "rising")
    except MeasureError:
        raise MeasureError(f"the oscillator does not run from {begin:.6g} s")
    if tank.size < 2 * least_periods:
        raise MeasureError(f"the oscillator gives {tank.size} crossings from {begin:.6g} s")
    oscillator = (tank.size - 1) / (tank[-1] - tank[0])

    # Find the output's start and its periods over the window
    difference = positive - negative
    start = output_start(time, difference, enable, 2.0 / oscillator, least_swing)
    inside_time, inside_difference = time[inside], difference[inside]
    swing = float(np.ptp(inside_difference))
    if swing < least_swing:
        return Restart(oscillator, 0.0, swing, start, True,
                       f"swing {swing:.3g} V below {least_swing:.3g} V")
    rising = crossings(inside_time, inside_difference, "rising")
    if rising.size < least_periods + 1:
        return Restart(oscillator, 0.0, swing, start, True,
                       f"{rising.size - 1} periods, fewer than {least_periods}")

    # An output that starts late or stops leaves a gap of periods within the window
    period = float(np.median(np.diff(rising)))
    gap = float(np.diff(np.concatenate([[begin], rising, [end]])).max())
    if gap > 2 * period:
        return Restart(oscillator, 0.0, swing, start, True,
                       f"a gap of {gap * 1e9:.3g} ns without a period")

    # A small output chatters about zero, with crossings too close to read a cycle's swing
    try:
        swing = float(cycle_swings(inside_time, inside_difference, rising).min())
    except MeasureError:
        return Restart(oscillator, 0.0, swing, start, True, "crossings a few samples apart")
    if swing < least_swing:
        return Restart(oscillator, 0.0, swing, start, True,
                       f"swing {swing:.3g} V below {least_swing:.3g} V")
    output = (rising.size - 1) / (rising[-1] - rising[0])
    return Restart(oscillator, float(output), swing, start, False, "runs")
