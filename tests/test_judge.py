# Loop judgement known answers

import numpy as np
import pytest

from lepod import judge
from lepod.measure import MeasureError, cycle_counts, phase_error

F_OSC = 7.5e9
T_OSC = 1 / F_OSC
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 30
PS = 1e-12
MV = 1e-3
FIRST_EDGE = 2e-9
C1 = 60e-12
C2 = 3e-12


def reference_edges(cycles):
    return FIRST_EDGE + T_REF * np.arange(cycles + 1)


def oscillator(errors, counts=None, duty_shifts=None):
    """Lock crossings whose error at reference edge k is errors[k], and opposite crossings
    halfway between them.

    Cycle k holds counts[k] lock crossings. Those next to an edge lie whole periods from its
    crossing, so an error read against any of them differs from errors[k] by whole periods;
    the rest of the cycle is spread evenly between. The opposite crossings of cycle k move
    by duty_shifts[k]. A few whole periods run on past both ends.
    """
    errors = np.asarray(errors, dtype=float)
    cycles = errors.size - 1
    edges = reference_edges(cycles)
    counts = np.full(cycles, RATIO) if counts is None else np.asarray(counts)
    duty_shifts = np.zeros(cycles) if duty_shifts is None else np.asarray(duty_shifts)
    anchors = edges - errors

    # Run in
    lock = [anchors[0] - T_OSC * np.arange(3, 0, -1)]
    opposite = [lock[0] + T_OSC / 2]

    # Fill each reference cycle
    for k in range(cycles):
        times = np.concatenate([
            anchors[k] + T_OSC * np.arange(2),
            np.linspace(anchors[k] + 2 * T_OSC, anchors[k + 1] - 3 * T_OSC, counts[k] - 4),
            anchors[k + 1] - T_OSC * np.arange(2, 0, -1)])
        following = np.append(times[1:], anchors[k + 1])
        lock.append(times)
        opposite.append((times + following) / 2 + duty_shifts[k])

    # Run out
    tail = anchors[-1] + T_OSC * np.arange(4)
    lock.append(tail)
    opposite.append(tail + T_OSC / 2)
    return np.concatenate(lock), np.concatenate(opposite), edges


def settling_errors(final, start_distance, cycles=40, settle=3.0):
    """Errors at the reference edges, decaying from final + start_distance to final."""
    return final + start_distance * np.exp(-np.arange(cycles + 1) / settle)


def settle(errors, **options):
    lock, opposite, edges = oscillator(errors, **options)
    return judge.judge_settling(lock, opposite, edges, T_OSC)


# Settling

def test_settling_from_a_distant_start_locks():
    errors = settling_errors(2 * PS, 15 * PS)

    judgement = settle(errors)
    print("start %.2f ps from lock, last 10 cycles within %.4f ps"
          % (judgement.start_distance / PS, judgement.lock.phase_span / PS))

    assert judgement.locked
    assert judgement.lock.locked
    np.testing.assert_allclose(judgement.errors, errors, rtol=0, atol=1e-4 * PS)
    np.testing.assert_array_equal(judgement.counts, RATIO)
    assert judgement.start_distance == pytest.approx(15 * PS, abs=0.001 * PS)
    assert judgement.least_start == 10 * PS
    assert judgement.lock.cycles == 10
    assert judgement.lock.tolerance == 1 * PS


@pytest.mark.parametrize("span, locked", [
    (0.9 * PS, True),
    (1.2 * PS, False),
    (-1.2 * PS, False),
], ids=["within", "rising", "falling"])
def test_settling_needs_last_cycles_still(span, locked):
    errors = settling_errors(2 * PS, 15 * PS)
    errors[-11:] += np.linspace(0, span, 11)

    judgement = settle(errors)
    print("last 10 cycles move %.2f ps: span %.4f ps, still to go %.2f ps, locked %s"
          % (span / PS, judgement.lock.phase_span / PS, judgement.remaining / PS,
             judgement.locked))

    # A steady ramp is a tail still moving, whatever its span
    assert judgement.lock.locked is locked
    assert judgement.remaining > 1 * PS
    assert not judgement.locked
    assert judgement.lock.phase_span == pytest.approx(abs(span), abs=0.01 * PS)
    np.testing.assert_array_equal(judgement.counts, RATIO)


@pytest.mark.parametrize("swing, locked", [(0.9 * PS, True), (1.2 * PS, False)],
                         ids=["within", "beyond"])
def test_settling_takes_the_half_rate_pattern(swing, locked):
    errors = settling_errors(2 * PS, 15 * PS)
    errors[-21:] += swing / 2 * (-1.0) ** np.arange(21)

    judgement = settle(errors)
    print("last cycles alternate by %.2f ps: span %.4f ps, still to go %.3f ps, locked %s"
          % (swing / PS, judgement.lock.phase_span / PS, judgement.remaining / PS,
             judgement.locked))

    assert judgement.remaining < 0.05 * PS
    assert judgement.locked is locked


@pytest.mark.parametrize("first, second", [(1.2 * PS, -0.1 * PS), (-0.1 * PS, 1.2 * PS)],
                         ids=["high-first", "low-first"])
def test_settling_span_takes_both_extremes(first, second):
    errors = settling_errors(2 * PS, 15 * PS)
    errors[-9] += first
    errors[-3] += second

    judgement = settle(errors)

    assert judgement.lock.phase_max == pytest.approx(3.2 * PS, abs=0.01 * PS)
    assert judgement.lock.phase_min == pytest.approx(1.9 * PS, abs=0.01 * PS)
    assert not judgement.locked


@pytest.mark.parametrize("position, locked", [(-11, False), (-7, False), (-12, True)],
                         ids=["tenth-cycle-back", "seventh-cycle-back", "eleventh-cycle-back"])
def test_settling_judges_ten_cycles(position, locked):
    errors = settling_errors(2 * PS, 15 * PS)
    errors[position] += 1.2 * PS

    judgement = settle(errors)
    print("1.2 ps step at edge %d: locked %s" % (position, judgement.locked))

    assert judgement.locked is locked


@pytest.mark.parametrize("position, locked", [(-10, False), (-11, True)],
                         ids=["tenth-cycle-back", "eleventh-cycle-back"])
def test_settling_counts_ten_cycles(position, locked):
    errors = settling_errors(2 * PS, 15 * PS)
    counts = np.full(errors.size - 1, RATIO)
    counts[position] = RATIO + 1

    judgement = settle(errors, counts=counts)

    assert judgement.counts[position] == RATIO + 1
    assert judgement.lock.phase_steady
    assert judgement.locked is locked


@pytest.mark.parametrize("order", [(29, 31), (31, 29)], ids=["low-first", "high-first"])
def test_settling_reports_count_extremes(order):
    errors = settling_errors(2 * PS, 15 * PS)
    counts = np.full(errors.size - 1, RATIO)
    counts[-8], counts[-2] = order

    judgement = settle(errors, counts=counts)

    assert (judgement.lock.count_min, judgement.lock.count_max) == (29, 31)
    assert not judgement.locked


@pytest.mark.parametrize("start, locked", [
    (8 * PS, False),
    (12 * PS, True),
    (-8 * PS, False),
    (-12 * PS, True),
], ids=["8ps-above", "12ps-above", "8ps-below", "12ps-below"])
def test_settling_needs_a_distant_start(start, locked):
    errors = settling_errors(2 * PS, start)

    judgement = settle(errors)
    print("start %+.0f ps from lock: distance %.2f ps, locked %s"
          % (start / PS, judgement.start_distance / PS, judgement.locked))

    assert judgement.lock.locked
    assert judgement.start_distance == pytest.approx(abs(start), abs=0.001 * PS)
    assert judgement.locked is locked


@pytest.mark.parametrize("sign", [1, -1], ids=["start-above", "start-below"])
def test_settling_start_is_the_first_error(sign):
    errors = settling_errors(2 * PS, sign * 8 * PS)

    # Overshoot the lock point by 14 ps midway
    errors[5] = 2 * PS - sign * 14 * PS

    judgement = settle(errors)

    assert judgement.start_distance == pytest.approx(8 * PS, abs=0.001 * PS)
    assert not judgement.locked


def test_settling_takes_errors_on_the_lock_crossings():
    # Lock next to the edges, so the lock crossings straddle them and the opposite ones sit
    # half a period away, where their duty moves them by 2 ps from cycle to cycle
    errors = settling_errors(0.0, 15 * PS)
    errors[-11:] = 0.3 * PS * (-1.0) ** np.arange(11)
    shifts = np.zeros(errors.size - 1)
    shifts[-10:] = 1 * PS * (-1.0) ** np.arange(10)
    lock, opposite, edges = oscillator(errors, duty_shifts=shifts)
    straddled = cycle_counts(lock, edges)
    print("counts on the lock crossings %d to %d" % (straddled.min(), straddled.max()))

    judgement = judge.judge_settling(lock, opposite, edges, T_OSC)
    swapped = judge.judge_settling(opposite, lock, edges, T_OSC)
    print("lock span %.3f ps, opposite span %.3f ps"
          % (judgement.lock.phase_span / PS, swapped.lock.phase_span / PS))

    assert (straddled.min(), straddled.max()) == (29, 31)
    assert judgement.locked
    np.testing.assert_allclose(judgement.errors, errors, rtol=0, atol=1e-4 * PS)
    np.testing.assert_array_equal(judgement.counts, RATIO)
    assert not swapped.locked
    assert swapped.lock.phase_span > 1 * PS


def test_settling_unwraps_a_lock_at_half_a_period():
    # Lock 66.6 ps after the crossing, so the nearest crossing swaps sides from edge to edge
    errors = settling_errors(66.6 * PS, 15 * PS)
    errors[-11:] = 66.6 * PS + 0.35 * PS * (-1.0) ** np.arange(1, 12)
    lock, opposite, edges = oscillator(errors)
    raw = phase_error(lock, edges)
    print("raw errors span %.2f ps" % (np.ptp(raw[-11:]) / PS))

    judgement = judge.judge_settling(lock, opposite, edges, T_OSC)
    print("unwrapped span %.3f ps, start %.2f ps"
          % (judgement.lock.phase_span / PS, judgement.start_distance / PS))

    assert np.ptp(raw[-11:]) > 130 * PS
    assert judgement.locked
    np.testing.assert_allclose(judgement.errors, errors, rtol=0, atol=1e-4 * PS)
    assert judgement.lock.phase_span == pytest.approx(0.7 * PS, abs=1e-4 * PS)
    assert judgement.start_distance == pytest.approx(15.35 * PS, abs=0.001 * PS)
    np.testing.assert_array_equal(judgement.counts, RATIO)


# Unwrap

def test_unwrap_keeps_errors_near_the_last():
    errors = np.array([3.0, -2.0, 1.0]) * PS

    np.testing.assert_allclose(judge.unwrap(errors, T_OSC), errors, rtol=0, atol=1e-18)


def test_unwrap_folds_across_half_a_period():
    errors = np.array([66.0, -66.5, 66.3]) * PS

    unwrapped = judge.unwrap(errors, T_OSC)

    np.testing.assert_allclose(unwrapped, [66.0 * PS, T_OSC - 66.5 * PS, 66.3 * PS],
                               rtol=0, atol=1e-18)


def test_unwrap_about_an_explicit_reference():
    errors = np.array([66.0, -66.5, 66.3, 100.0]) * PS

    np.testing.assert_allclose(judge.unwrap(errors, T_OSC, reference=-66.0 * PS),
                               np.array([66.0 - T_OSC / PS, -66.5, 66.3 - T_OSC / PS,
                                         100.0 - T_OSC / PS]) * PS, rtol=0, atol=1e-18)
    np.testing.assert_allclose(judge.unwrap(errors, T_OSC, reference=0.0),
                               np.array([66.0, -66.5, 66.3, 100.0 - T_OSC / PS]) * PS,
                               rtol=0, atol=1e-18)


def test_unwrap_removes_whole_periods():
    errors = np.array([5 * PS + 3 * T_OSC, 5 * PS - 2 * T_OSC])

    np.testing.assert_allclose(judge.unwrap(errors, T_OSC, reference=0.0), 5 * PS,
                               rtol=0, atol=1e-18)


def test_unwrap_puts_half_a_period_below_the_reference():
    assert judge.unwrap([T_OSC / 2], T_OSC, reference=0.0)[0] == pytest.approx(-T_OSC / 2)


def test_unwrap_rejects_bad_input():
    with pytest.raises(MeasureError):
        judge.unwrap([1 * PS], 0.0)
    with pytest.raises(MeasureError):
        judge.unwrap([1 * PS], -T_OSC)
    with pytest.raises(MeasureError):
        judge.unwrap([1 * PS], float("nan"))
    with pytest.raises(MeasureError):
        judge.unwrap([], T_OSC)


# Farther crossings

@pytest.mark.parametrize("near", [[3.0, 60.0, 60.0], [60.0, 60.0, 3.0]],
                         ids=["near-first", "near-last"])
@pytest.mark.parametrize("swap", [False, True], ids=["near-set-first", "far-set-first"])
def test_farther_crossings_by_nearest_approach(near, swap):
    near_set, _, edges = oscillator(np.array(near) * PS)
    far_set, _, _ = oscillator(np.full(3, 30.0) * PS)
    sets = (far_set, near_set) if swap else (near_set, far_set)

    chosen = judge.farther_crossings(*sets, edges)

    np.testing.assert_array_equal(chosen, far_set)


@pytest.mark.parametrize("swap", [False, True], ids=["negative-first", "positive-first"])
def test_farther_crossings_by_distance_either_side(swap):
    before, _, edges = oscillator(np.array([-40.0, -45.0, -50.0]) * PS)
    after, _, _ = oscillator(np.full(3, 20.0) * PS)
    sets = (after, before) if swap else (before, after)

    np.testing.assert_array_equal(judge.farther_crossings(*sets, edges), before)


# Window mean

def test_window_mean_of_ramp():
    time = np.arange(0, 2e-9, 2.6 * PS)
    signal = 0.3 + 1e8 * time
    start, stop = 0.1013e-9, 1.7771e-9

    mean = judge.window_mean(time, signal, start, stop)

    assert mean == pytest.approx(0.3 + 1e8 * (start + stop) / 2, rel=1e-12, abs=0)


def test_window_mean_weighs_time_not_samples():
    # Many samples low, two high
    time = np.concatenate([np.linspace(0, 1e-9, 1001), [1.001e-9, 2e-9]])
    signal = np.concatenate([np.zeros(1001), [1.0, 1.0]])

    mean = judge.window_mean(time, signal, 0.0, 2e-9)

    assert mean == pytest.approx((0.5e-12 + 0.999e-9) / 2e-9, rel=1e-9, abs=0)


def test_window_mean_of_sine_over_whole_periods():
    time = np.arange(0, 3e-9, 2.6 * PS)
    signal = 0.6 + 0.45 * np.sin(2 * np.pi * F_OSC * time + 0.7)
    start = 0.4123e-9

    mean = judge.window_mean(time, signal, start, start + 12 * T_OSC)
    print("mean over 12 periods %.6f V" % mean)

    assert mean == pytest.approx(0.6, abs=1e-4)


def test_window_mean_needs_a_window_inside_the_record():
    time = np.arange(0, 2e-9, 2.6 * PS)
    signal = np.ones_like(time)

    with pytest.raises(MeasureError):
        judge.window_mean(time, signal, -0.1e-9, 1e-9)
    with pytest.raises(MeasureError):
        judge.window_mean(time, signal, 1e-9, 2.1e-9)
    with pytest.raises(MeasureError):
        judge.window_mean(time, signal, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        judge.window_mean(time, signal, 1.2e-9, 1e-9)


# Filter charges

def levels(time, edges, base, steps):
    """Level that ramps by steps[k] from a quarter to half way through the cycle after
    edges[k], so it holds still over the last half of each cycle."""
    signal = np.full(time.shape, base)
    for edge, step in zip(edges, steps):
        signal += step * np.clip((time - edge - T_REF / 4) / (T_REF / 4), 0, 1)
    return signal


def record(edges):
    return np.arange(0, edges[-1] + 1e-9, 1 * PS)


@pytest.mark.parametrize("dzero, dvctrl", [
    (2 * MV, 5 * MV),
    (-2 * MV, -5 * MV),
    (1 * MV, -30 * MV),
    (4 * MV, -30 * MV),
], ids=["both-up", "both-down", "vctrl-wins", "zero-wins"])
def test_filter_charges_across_a_step(dzero, dvctrl):
    edges = reference_edges(1)
    time = record(edges)
    zero = levels(time, edges, 0.45, [dzero])
    vctrl = levels(time, edges, 0.6, [dvctrl])

    charges = judge.filter_charges(time, vctrl, zero, edges, C1, C2, 1e-9)
    added = C1 * dzero + C2 * dvctrl
    print("step %+.0f mV on zero, %+.0f mV on vctrl: %+.1f fC added"
          % (dzero / MV, dvctrl / MV, (charges[1] - charges[0]) * 1e15))

    assert charges.shape == (2,)
    np.testing.assert_allclose(charges, [C1 * 0.45 + C2 * 0.6,
                                         C1 * (0.45 + dzero) + C2 * (0.6 + dvctrl)],
                               rtol=1e-12, atol=0)
    assert charges[1] - charges[0] == pytest.approx(added, rel=1e-6, abs=0)
    assert np.sign(charges[1] - charges[0]) == np.sign(added)


def test_filter_charges_in_edge_order():
    # Zero and vctrl move in opposite directions in every cycle
    edges = reference_edges(4)
    time = record(edges)
    zero = levels(time, edges, 0.45, np.array([3.0, -1.0, -1.0, 2.0]) * MV)
    vctrl = levels(time, edges, 0.6, np.array([-2.0, 7.0, 25.0, -30.0]) * MV)

    charges = judge.filter_charges(time, vctrl, zero, edges, C1, C2, 1e-9)
    print("charges added %s fC" % np.round(np.diff(charges) * 1e15, 3))

    np.testing.assert_allclose(
        charges, C1 * np.array([0.450, 0.453, 0.452, 0.451, 0.453])
        + C2 * np.array([0.600, 0.598, 0.605, 0.630, 0.600]), rtol=1e-12, atol=0)
    np.testing.assert_allclose(np.diff(charges), np.array([174.0, -39.0, 15.0, 30.0]) * 1e-15,
                               rtol=1e-6, atol=0)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5, 4.0])
@pytest.mark.parametrize("step", [0.3 * MV, -0.3 * MV], ids=["up", "down"])
def test_filter_charges_under_ripple(step, phase):
    # Average over 1 ns, which holds 15 whole periods of the 15 GHz ripple
    edges = reference_edges(1) + 0.0123e-9
    time = record(edges)
    zero = np.full(time.shape, 0.45)
    clean = levels(time, edges, 0.6, [step])
    ripple = 10 * MV * np.sin(2 * np.pi * 2 * F_OSC * time + phase)

    steady = judge.filter_charges(time, clean, zero, edges, C1, C2, 1e-9)
    charges = judge.filter_charges(time, clean + ripple, zero, edges, C1, C2, 1e-9)
    moved = np.max(np.abs(charges - steady))
    print("step %+.1f mV under 10 mV of ripple at phase %.1f: %+.4f fC added, ripple moves "
          "the charge %.2e fC" % (step / MV, phase, (charges[1] - charges[0]) * 1e15,
                                  moved * 1e15))

    assert moved < 0.01 * C2 * abs(step)
    assert np.sign(charges[1] - charges[0]) == np.sign(step)
    assert charges[1] - charges[0] == pytest.approx(C2 * step, rel=0.01, abs=0)


def test_filter_charges_reject_bad_input():
    edges = reference_edges(2)
    time = record(edges)
    vctrl = np.full(time.shape, 0.6)
    zero = np.full(time.shape, 0.45)
    window = 1e-9

    # Window not positive
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasureError):
            judge.filter_charges(time, vctrl, zero, edges, C1, C2, bad)

    # Window before the record
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero, edges, C1, C2, 2.5e-9)

    # Edges out of order or missing
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero, edges[::-1], C1, C2, window)
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero, edges[[0, 1, 1]], C1, C2, window)
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero, [], C1, C2, window)

    # Signal length mismatch
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl[:-1], zero, edges, C1, C2, window)
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero[:-1], edges, C1, C2, window)

    # NaN in signals or edges
    with pytest.raises(MeasureError):
        judge.filter_charges(time, np.r_[vctrl[:-1], np.nan], zero, edges, C1, C2, window)
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, np.r_[np.nan, zero[1:]], edges, C1, C2, window)
    with pytest.raises(MeasureError):
        judge.filter_charges(time, vctrl, zero, np.r_[edges[:-1], np.nan], C1, C2, window)


# Paired corrections

def test_paired_corrections_of_short_records():
    errors = np.array([6.0, 4.0, -2.0, 1.0]) * PS
    charges = np.array([10.0, 7.0, 12.0, 3.0]) * 1e-15

    mean_errors, added = judge.paired_corrections(errors, charges)

    np.testing.assert_allclose(mean_errors, np.array([5.0, 1.0]) * PS, rtol=0, atol=1e-18)
    np.testing.assert_allclose(added, np.array([2.0, -4.0]) * 1e-15, rtol=0, atol=1e-21)


def test_paired_corrections_of_three_edges():
    mean_errors, added = judge.paired_corrections([2 * PS, 4 * PS, 9 * PS],
                                                  [1e-15, 5e-15, -3e-15])

    assert mean_errors.shape == added.shape == (1,)
    assert mean_errors[0] == pytest.approx(3 * PS, rel=1e-12, abs=0)
    assert added[0] == pytest.approx(-4e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("first", [1, -1], ids=["plus-first", "minus-first"])
def test_paired_corrections_cancel_the_alternating_load(first):
    # The window comparator's clock at half the reference rate adds +4 fC and -4 fC in turn
    # on top of the real correction of -1 fC in each cycle
    lock_error = 2 * PS
    cycles = 8
    per_cycle = -1e-15 + first * 4e-15 * (-1.0) ** np.arange(cycles)
    charges = C1 * 0.45 + C2 * 0.6 + np.concatenate([[0.0], np.cumsum(per_cycle)])
    errors = np.full(cycles + 1, lock_error + 3 * PS)

    single = np.diff(charges)
    mean_errors, paired = judge.paired_corrections(errors, charges)
    print("single cycles %s fC, pairs %s fC"
          % (np.round(single * 1e15, 3), np.round(paired * 1e15, 3)))

    np.testing.assert_allclose(single, per_cycle, rtol=0, atol=1e-21)
    np.testing.assert_array_equal(np.sign(single), first * (-1.0) ** np.arange(cycles))
    assert paired.shape == mean_errors.shape == (cycles - 1,)
    np.testing.assert_allclose(paired, -2e-15, rtol=0, atol=1e-21)
    np.testing.assert_allclose(mean_errors, lock_error + 3 * PS, rtol=0, atol=1e-18)

    # Judge pairs and single cycles
    right = judge.judge_correction(mean_errors, paired, lock_error)
    wrong = judge.judge_correction(errors[:-1], single, lock_error)
    print("pairs %d wrong of %d, single cycles %d wrong of %d"
          % (right.wrong, right.judged, wrong.wrong, wrong.judged))

    assert right.right_sign
    assert (right.judged, right.wrong) == (cycles - 1, 0)
    assert not wrong.right_sign
    assert (wrong.judged, wrong.wrong) == (cycles, cycles // 2)


@pytest.mark.parametrize("first", [1, -1], ids=["plus-first", "minus-first"])
def test_paired_corrections_from_filter_waveforms(first):
    # Put the alternating load on vctrl and the real correction on zero
    lock_error = 2 * PS
    cycles = 6
    edges = reference_edges(cycles)
    time = record(edges)
    load = first * 4e-15 / C2 * (-1.0) ** np.arange(cycles)
    vctrl = levels(time, edges, 0.6, load)
    zero = levels(time, edges, 0.45, np.full(cycles, -1e-15 / C1))
    errors = np.full(cycles + 1, lock_error + 3 * PS)

    charges = judge.filter_charges(time, vctrl, zero, edges, C1, C2, 1e-9)
    mean_errors, paired = judge.paired_corrections(errors, charges)
    print("filter charges added %s fC, pairs %s fC"
          % (np.round(np.diff(charges) * 1e15, 3), np.round(paired * 1e15, 3)))

    np.testing.assert_allclose(paired, -2e-15, rtol=1e-6, atol=0)
    assert judge.judge_correction(mean_errors, paired, lock_error).right_sign
    assert not judge.judge_correction(errors[:-1], np.diff(charges), lock_error).right_sign


def test_paired_corrections_reject_bad_input():
    errors = np.array([3.0, 4.0, 5.0]) * PS
    charges = np.array([1.0, -1.0, 0.5]) * 1e-15

    # Fewer than 3 edges
    with pytest.raises(MeasureError):
        judge.paired_corrections(errors[:2], charges[:2])
    with pytest.raises(MeasureError):
        judge.paired_corrections(errors[:1], charges[:1])
    with pytest.raises(MeasureError):
        judge.paired_corrections([], [])

    # Lengths differ
    with pytest.raises(MeasureError):
        judge.paired_corrections(errors, charges[:2])
    with pytest.raises(MeasureError):
        judge.paired_corrections(np.r_[errors, 6 * PS], charges)

    # Inputs not 1-D
    with pytest.raises(MeasureError):
        judge.paired_corrections(errors.reshape(3, 1), charges.reshape(3, 1))
    with pytest.raises(MeasureError):
        judge.paired_corrections(np.tile(errors, (2, 1)), np.tile(charges, (2, 1)))
    with pytest.raises(MeasureError):
        judge.paired_corrections(errors.reshape(3, 1), charges)


# Correction

def test_correction_of_right_signs():
    lock_error = 2 * PS
    errors = np.array([14.0, -9.0, 6.0, 3.9, -5.0]) * PS
    charges = np.array([-30.0, 22.0, -4.0, -1.0, 17.0]) * 1e-15

    correction = judge.judge_correction(errors, charges, lock_error)

    assert correction.right_sign
    assert (correction.judged, correction.wrong) == (5, 0)
    np.testing.assert_allclose(correction.offsets, errors - lock_error, rtol=0, atol=1e-18)


@pytest.mark.parametrize("flip", [1, 4], ids=["first-judged", "last-judged"])
def test_correction_with_one_wrong_sign(flip):
    # Leave the first and last cycles within 1.5 ps of lock
    lock_error = 2 * PS
    errors = np.array([2.4, 14.0, -9.0, 6.0, -5.0, 3.0]) * PS
    charges = np.array([5.0, -30.0, 22.0, -4.0, 17.0, 5.0]) * 1e-15
    charges[flip] = -charges[flip]

    correction = judge.judge_correction(errors, charges, lock_error)

    assert (correction.judged, correction.wrong) == (4, 1)
    assert not correction.right_sign


@pytest.mark.parametrize("offset, judged", [(1.4 * PS, False), (1.6 * PS, True),
                                            (-1.4 * PS, False), (-1.6 * PS, True)],
                         ids=["1.4ps-above", "1.6ps-above", "1.4ps-below", "1.6ps-below"])
def test_correction_skips_cycles_near_lock(offset, judged):
    errors = np.array([10.0, -10.0, 10.0, 0.0]) * PS
    errors[3] = offset
    charges = np.array([-1.0, 1.0, -1.0, 0.0]) * 1e-15

    # Give the near cycle the wrong sign
    charges[3] = 1e-15 if offset > 0 else -1e-15

    correction = judge.judge_correction(errors, charges, 0.0)

    assert correction.judged == (4 if judged else 3)
    assert correction.right_sign is not judged


def test_correction_counts_no_charge_as_wrong():
    errors = np.array([10.0, -10.0, 10.0]) * PS
    charges = np.array([-1.0, 0.0, -1.0]) * 1e-15

    correction = judge.judge_correction(errors, charges, 0.0)

    assert correction.wrong == 1
    assert not correction.right_sign


@pytest.mark.parametrize("count, right", [(2, False), (3, True)])
def test_correction_needs_three_judged_cycles(count, right):
    errors = np.concatenate([np.full(count, 8.0), np.full(4, 0.5)]) * PS
    charges = np.concatenate([np.full(count, -2.0), np.full(4, -2.0)]) * 1e-15

    correction = judge.judge_correction(errors, charges, 0.0)

    assert (correction.judged, correction.wrong) == (count, 0)
    assert correction.right_sign is right


def test_correction_sign_follows_measured_errors():
    # Oscillator crossings before the edges give positive errors and need less charge
    designed = np.array([6.0, -4.0, 5.0, -3.0, 0.0]) * PS
    lock, _, edges = oscillator(designed)
    errors = judge.unwrap(phase_error(lock, edges), T_OSC, 0.0)
    print("measured errors %s ps" % np.round(errors / PS, 3))

    right = judge.judge_correction(errors[:-1], np.array([-3.0, 2.0, -3.0, 2.0]) * 1e-15, 0.0)
    wrong = judge.judge_correction(errors[:-1], np.array([3.0, -2.0, 3.0, -2.0]) * 1e-15, 0.0)

    np.testing.assert_allclose(errors, designed, rtol=0, atol=1e-4 * PS)
    assert right.right_sign and right.wrong == 0
    assert not wrong.right_sign and wrong.wrong == 4


def test_correction_rejects_bad_input():
    errors = np.array([10.0, -10.0, 10.0]) * PS
    charges = np.array([-1.0, 1.0, -1.0]) * 1e-15

    with pytest.raises(MeasureError):
        judge.judge_correction(errors, charges[:2], 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction(errors[:2], charges, 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction(np.r_[errors[:2], np.nan], charges, 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction(errors, np.r_[charges[:2], np.nan], 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction(errors, np.r_[charges[:2], np.inf], 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction([], [], 0.0)
    with pytest.raises(MeasureError):
        judge.judge_correction(errors.reshape(3, 1), charges.reshape(3, 1), 0.0)


# Dividers, approach and the settled tail

def dividers(lock, edges, skip=(), period=RATIO, prescale=8, first=5):
    """fb edges every period lock crossings from the first edge, without those in skip, and
    cnt edges every prescale fb edges from fb edge first."""
    start = np.searchsorted(lock, edges[0]) + 3
    fb = lock[start::period] + 40 * PS
    fb = np.delete(fb, [k for k in skip if k < fb.size])
    cnt = fb[first % prescale::prescale] + 30 * PS
    return fb, cnt


def test_dividers_count_exactly():
    lock, _, edges = oscillator(np.full(21, 2 * PS))
    fb, cnt = dividers(lock, edges)

    judgement = judge.judge_dividers(lock, fb, cnt, edges)
    print("fb per cycle %s, periods %s, cnt spacing %s"
          % (judgement.fb_per_cycle, judgement.fb_periods, judgement.cnt_spacing))

    assert judgement.exact
    np.testing.assert_array_equal(judgement.fb_per_cycle, 1)
    np.testing.assert_array_equal(judgement.fb_periods, RATIO)
    np.testing.assert_array_equal(judgement.cnt_spacing, 8)
    assert judgement.cnt_edges == 2


@pytest.mark.parametrize("missing", [0, 6, 19], ids=["first", "middle", "last"])
def test_dividers_fail_on_a_missing_fb_edge(missing):
    lock, _, edges = oscillator(np.full(21, 2 * PS))
    fb, cnt = dividers(lock, edges, skip=[missing])

    judgement = judge.judge_dividers(lock, fb, cnt, edges)
    print("fb edge %d missing: fb per cycle %s" % (missing, judgement.fb_per_cycle))

    assert not judgement.exact
    assert np.count_nonzero(judgement.fb_per_cycle == 0) == 1


@pytest.mark.parametrize("period", [29, 31])
def test_dividers_fail_on_a_wrong_ratio(period):
    lock, _, edges = oscillator(np.full(21, 2 * PS))
    fb, cnt = dividers(lock, edges, period=period)

    judgement = judge.judge_dividers(lock, fb, cnt, edges)
    print("fb every %d crossings: periods %s" % (period, judgement.fb_periods))

    assert not judgement.exact


@pytest.mark.parametrize("prescale, first", [(7, 5), (9, 5), (8, 0)],
                         ids=["short", "long", "early"])
def test_dividers_judge_the_counter(prescale, first):
    lock, _, edges = oscillator(np.full(21, 2 * PS))
    fb, cnt = dividers(lock, edges, prescale=prescale, first=first)

    judgement = judge.judge_dividers(lock, fb, cnt, edges)
    print("cnt every %d fb edges from edge %d: spacing %s, exact %s"
          % (prescale, first, judgement.cnt_spacing, judgement.exact))

    assert judgement.exact is (prescale == 8)


def test_dividers_fail_without_a_counter_edge():
    lock, _, edges = oscillator(np.full(21, 2 * PS))
    fb, _ = dividers(lock, edges)

    judgement = judge.judge_dividers(lock, fb, np.zeros(0), edges)

    assert judgement.cnt_edges == 0
    assert not judgement.exact


def test_settling_judges_the_dividers():
    errors = settling_errors(2 * PS, 15 * PS)
    lock, opposite, edges = oscillator(errors)
    fb, cnt = dividers(lock, edges)
    fb_short, cnt_short = dividers(lock, edges, skip=[36])

    good = judge.judge_settling(lock, opposite, edges, T_OSC, fb=fb, cnt=cnt)
    bad = judge.judge_settling(lock, opposite, edges, T_OSC, fb=fb_short, cnt=cnt_short)
    print("dividers exact %s, with a missing fb edge %s"
          % (good.dividers.exact, bad.dividers.exact))

    assert good.locked
    assert not bad.locked
    assert bad.lock.locked


def test_settling_fails_a_loop_off_lock():
    # 2 MHz off 7.5 GHz moves the phase by 1.07 ps a reference cycle, with 30 counts in each
    drift = 2e6 / F_OSC * T_REF
    errors = 2 * PS + drift * np.arange(41)
    errors -= errors[-1] - 2 * PS

    judgement = settle(errors)
    print("2 MHz off: counts %d to %d, span %.2f ps, locked %s"
          % (judgement.lock.count_min, judgement.lock.count_max,
             judgement.lock.phase_span / PS, judgement.locked))

    np.testing.assert_array_equal(judgement.counts, RATIO)
    assert judgement.lock.phase_span == pytest.approx(10 * drift, rel=1e-3)
    assert not judgement.locked


@pytest.mark.parametrize("ratio, remaining, locked", [
    (0.987, 6.0 * PS, False),
    (0.96, 2.04 * PS, False),
    (0.9, 0.16 * PS, True),
], ids=["slow-tail", "settling", "settled"])
def test_settling_fails_a_tail_still_settling(ratio, remaining, locked):
    cycles = np.arange(100)
    errors = 2 * PS + 10 * PS * ratio ** (cycles - 60) * (cycles >= 60) + 10 * PS * (cycles < 60)
    errors[:60] = 2 * PS + 20 * PS

    judgement = settle(errors)
    true_remaining = abs(errors[-1] - 2 * PS)
    print("tail ratio %.3f: %.2f ps still to go, read %.2f ps, span %.3f ps, locked %s"
          % (ratio, true_remaining / PS, judgement.remaining / PS,
             judgement.lock.phase_span / PS, judgement.locked))

    assert true_remaining == pytest.approx(remaining, rel=0.05)
    assert judgement.locked is locked
    if not locked:
        assert judgement.remaining > 1 * PS


@pytest.mark.parametrize("slowest", [0, 1, 1.5])
def test_remaining_approach_rejects_bad_input(slowest):
    with pytest.raises(MeasureError):
        judge.remaining_approach(np.zeros(20), slowest=slowest)
    with pytest.raises(MeasureError):
        judge.remaining_approach(np.zeros(5))
    with pytest.raises(MeasureError):
        judge.remaining_approach(np.array([0, 1, 2, np.nan, 4, 5, 6.0]))


@pytest.mark.parametrize("start, end, nearer", [
    (6 * PS, 2 * PS, True),
    (-6 * PS, -2 * PS, True),
    (6 * PS, -7 * PS, False),
    (-6 * PS, -9 * PS, False),
], ids=["above", "below", "overshoot", "away"])
def test_approach_must_end_nearer(start, end, nearer):
    lock_error = 3 * PS
    errors = lock_error + np.linspace(start, end, 11)

    judgement = judge.judge_approach(errors, lock_error)
    print("start %+.1f ps, end %+.1f ps: nearer %s"
          % (judgement.start_offset / PS, judgement.end_offset / PS, judgement.nearer))

    assert judgement.nearer is nearer
    assert judgement.start_offset == pytest.approx(start)
    assert judgement.end_offset == pytest.approx(end)


def test_approach_rejects_bad_input():
    with pytest.raises(MeasureError):
        judge.judge_approach([1.0], 0)
    with pytest.raises(MeasureError):
        judge.judge_approach([1.0, np.inf], 0)
