# Measurement known-answer tests

import numpy as np
import pytest

from lepod.measure import (MeasureError, amplitude, crossings, cycle_counts, differential_crossings,
                           duty_cycle, frequency, judge_lock, periods, phase_error, rms_jitter)

F_OSC = 7.5e9
T_OSC = 1 / F_OSC
T_REF = 4e-9
STEP = 2.6e-12
PS = 1e-12


def uniform_time(stop, step=STEP, start=0.0):
    return np.arange(start, stop, step)


def sine_with_edges(time, edges):
    """One sine cycle between each pair of rising edges, so every rising zero is exactly an edge."""
    k = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 2)
    fraction = (time - edges[k]) / (edges[k + 1] - edges[k])
    return np.sin(2 * np.pi * fraction)


def square_with_edges(time, rising, falling, rise=100 * PS, low=0.0, high=1.2):
    """Square wave with linear edges centred on the given times (mid-level crossings)."""
    signal = np.full(time.shape, low)
    for start, stop in zip(rising, falling):
        up = np.clip((time - start) / rise + 0.5, 0, 1)
        down = np.clip((time - stop) / rise + 0.5, 0, 1)
        signal += (high - low) * (up - down)
    return signal


# Crossings

@pytest.mark.parametrize("phase, first_rising, first_falling", [
    (np.pi / 2, 0.75, 0.25),
    (-np.pi / 2, 0.25, 0.75),
], ids=["starts-high", "starts-low"])
def test_rising_and_falling_crossings(phase, first_rising, first_falling):
    time = uniform_time(10 * T_OSC)
    signal = np.sin(2 * np.pi * F_OSC * time + phase)

    rising = crossings(time, signal, "rising")
    falling = crossings(time, signal, "falling")

    expected_rising = (first_rising + np.arange(rising.size)) * T_OSC
    expected_falling = (first_falling + np.arange(falling.size)) * T_OSC
    assert rising.size in (9, 10) and falling.size in (9, 10)
    np.testing.assert_allclose(rising, expected_rising, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(falling, expected_falling, rtol=0, atol=0.01 * PS)


def test_threshold_level_on_ramp():
    time = np.linspace(0, 100 * PS, 11)
    ramp = np.concatenate([np.linspace(0, 1.2, 6), np.linspace(0.96, 0.0, 5)])

    assert crossings(time, ramp, "rising", level=0.3)[0] == pytest.approx(12.5 * PS, abs=1e-18)
    assert crossings(time, ramp, "rising", level=0.6)[0] == pytest.approx(25 * PS, abs=1e-18)
    assert crossings(time, ramp, "falling", level=0.6)[0] == pytest.approx(75 * PS, abs=1e-18)


def test_crossing_through_a_sample_is_found_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 0.0, 1.0, 2.0])

    np.testing.assert_array_equal(crossings(time, signal, "rising"), [1.0])
    with pytest.raises(MeasureError):
        crossings(time, signal, "falling")


def test_differential_crossings_match_difference():
    time = uniform_time(6 * T_OSC)
    wave = np.sin(2 * np.pi * F_OSC * time + 0.3)
    positive = 0.8 + 0.25 * wave
    negative = 0.8 - 0.25 * wave

    for edge in ("rising", "falling"):
        np.testing.assert_allclose(differential_crossings(time, positive, negative, edge),
                                   crossings(time, wave, edge), rtol=0, atol=1e-18)

    # Swapped inputs turn rising into falling
    np.testing.assert_allclose(differential_crossings(time, negative, positive, "rising"),
                               crossings(time, wave, "falling"), rtol=0, atol=1e-18)


# Frequency and periods

@pytest.mark.parametrize("frequency_hz", [7.5e9, 3.75e9])
def test_frequency_and_periods(frequency_hz):
    time = uniform_time(40 / frequency_hz)
    rising = crossings(time, np.sin(2 * np.pi * frequency_hz * time + 1.0))

    assert frequency(rising) == pytest.approx(frequency_hz, rel=1e-6, abs=0)
    np.testing.assert_allclose(periods(rising), 1 / frequency_hz, rtol=1e-5)
    assert periods(rising).size == rising.size - 1


# Jitter

def test_rms_jitter_of_jittered_sine():
    generator = np.random.default_rng(7501)
    cycles = 2000
    tie_rms = 0.5 * PS
    edges = 20 * PS + np.arange(cycles + 1) * T_OSC + generator.normal(0, tie_rms, cycles + 1)
    time = uniform_time(edges[-1] + 0.5 * T_OSC)
    signal = sine_with_edges(time, edges)

    rising = crossings(time, signal, "rising")

    assert rising.size == cycles + 1
    np.testing.assert_allclose(rising, edges, rtol=0, atol=0.05 * PS)
    assert rms_jitter(rising) == pytest.approx(tie_rms, rel=0.10, abs=0)
    assert frequency(rising) == pytest.approx(F_OSC, rel=1e-4, abs=0)


def test_rms_jitter_of_clean_sine_is_small():
    time = uniform_time(300 * T_OSC)
    rising = crossings(time, np.sin(2 * np.pi * F_OSC * time + 0.4))

    assert rms_jitter(rising) < 0.005 * PS


def test_rms_jitter_of_alternating_error():
    offset = 0.3 * PS
    edges = np.arange(1000) * T_OSC + offset * (-1.0) ** np.arange(1000)

    assert rms_jitter(edges) == pytest.approx(offset, rel=0.01, abs=0)


def test_rms_jitter_ignores_frequency_offset():
    edges = np.arange(500) * (T_OSC * 1.001)

    assert rms_jitter(edges) < 1e-18


# Duty cycle

@pytest.mark.parametrize("start_phase", [0.1, np.pi + 0.1], ids=["starts-high", "starts-low"])
@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_cycle_of_divider_output(duty, start_phase):
    f_div = F_OSC / 2
    time = uniform_time(60 / f_div)
    threshold = np.cos(np.pi * duty)
    difference = np.tanh(6 * (np.sin(2 * np.pi * f_div * time + start_phase) - threshold))
    positive = 0.9 + 0.2 * difference
    negative = 0.9 - 0.2 * difference

    assert duty_cycle(time, positive, negative) == pytest.approx(duty, abs=0.002)
    assert duty_cycle(time, negative, positive) == pytest.approx(1 - duty, abs=0.002)


def test_duty_cycle_rejects_glitch():
    f_div = F_OSC / 2
    time = uniform_time(6 / f_div)
    difference = np.sin(2 * np.pi * f_div * time)
    glitch = (time > 2 / f_div + 100 * PS) & (time < 2 / f_div + 110 * PS)
    difference[glitch] = -0.5

    with pytest.raises(MeasureError):
        duty_cycle(time, difference, np.zeros_like(difference))


def test_duty_cycle_needs_a_whole_period():
    time = uniform_time(0.9 * T_OSC)
    wave = np.sin(2 * np.pi * F_OSC * time - 0.5)

    with pytest.raises(MeasureError):
        duty_cycle(time, wave, -wave)


# Amplitude

@pytest.mark.parametrize("high, low", [(0.3, -0.5), (0.5, -0.3)], ids=["low-larger", "high-larger"])
def test_amplitude_picks_larger_peak(high, low):
    time = uniform_time(20 * T_OSC)
    phase = 2 * np.pi * F_OSC * time
    difference = np.where(np.sin(phase) >= 0, high, -low) * np.sin(phase)
    positive = 0.6 + difference / 2
    negative = 0.6 - difference / 2

    assert amplitude(time, positive, negative) == pytest.approx(0.5, rel=0.002, abs=0)
    assert amplitude(time, negative, positive) == pytest.approx(0.5, rel=0.002, abs=0)


def test_amplitude_over_window():
    time = uniform_time(40 * T_OSC)
    envelope = np.where(time < 20 * T_OSC, 0.1, 0.4)
    wave = envelope * np.sin(2 * np.pi * F_OSC * time)

    assert amplitude(time, wave, -wave, stop=19 * T_OSC) == pytest.approx(0.2, rel=0.002, abs=0)
    assert amplitude(time, wave, -wave, start=21 * T_OSC) == pytest.approx(0.8, rel=0.002, abs=0)
    with pytest.raises(MeasureError):
        amplitude(time, wave, -wave, start=30 * T_OSC, stop=50 * T_OSC)
    with pytest.raises(MeasureError):
        amplitude(time, wave, -wave, start=10 * T_OSC, stop=10 * T_OSC)


# Phase error

def oscillator_and_reference(reference_shift, reference_cycles=6, frequency_hz=F_OSC):
    """Oscillator with rising zeros at 50 ps + k*T, and a reference whose rising edges sit
    reference_shift after every 30th of them."""
    stop = (reference_cycles + 1) * T_REF
    time = uniform_time(stop)
    oscillator = np.sin(2 * np.pi * frequency_hz * (time - 50 * PS))
    rising_edges = 50 * PS + reference_shift + T_REF * np.arange(1, reference_cycles + 1)
    reference = square_with_edges(time, rising_edges, rising_edges + T_REF / 2)
    return time, oscillator, reference, rising_edges


@pytest.mark.parametrize("shift", [3 * PS, -3 * PS], ids=["reference-after", "reference-before"])
def test_phase_error_sign_and_size(shift):
    time, oscillator, reference, expected_edges = oscillator_and_reference(shift)
    edges = crossings(time, reference, "rising", level=0.6)
    np.testing.assert_allclose(edges, expected_edges, rtol=0, atol=1e-3 * PS)

    rising = crossings(time, oscillator, "rising")
    falling = crossings(time, oscillator, "falling")

    np.testing.assert_allclose(phase_error(rising, edges), shift, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(phase_error(falling, edges), shift + (T_OSC / 2 if shift < 0 else
                                                                     -T_OSC / 2),
                               rtol=0, atol=0.01 * PS)


def test_phase_error_picks_nearest_of_unequal_neighbours():
    oscillator_edges = np.array([0.0, 100.0, 200.0, 300.0]) * PS

    errors = phase_error(oscillator_edges, np.array([140.0, 160.0, 300.0]) * PS)

    np.testing.assert_allclose(errors, np.array([40.0, -40.0, 0.0]) * PS, rtol=0, atol=1e-18)


def test_phase_error_needs_bracketing_crossings():
    oscillator_edges = np.arange(10) * T_OSC + 10 * PS

    with pytest.raises(MeasureError):
        phase_error(oscillator_edges, np.array([5 * PS]))
    with pytest.raises(MeasureError):
        phase_error(oscillator_edges, np.array([20 * T_OSC]))


# Cycle counts

@pytest.mark.parametrize("frequency_hz, count", [(7.5e9, 30), (7.25e9, 29), (7.75e9, 31)])
def test_cycle_counts_per_reference_cycle(frequency_hz, count):
    time, oscillator, reference, _ = oscillator_and_reference(T_OSC / 2, frequency_hz=frequency_hz)
    edges = crossings(time, reference, "rising", level=0.6)
    rising = crossings(time, oscillator, "rising")

    counts = cycle_counts(rising, edges)

    assert counts.size == edges.size - 1
    np.testing.assert_array_equal(counts, count)


@pytest.mark.parametrize("move, expected", [
    (+1, [30, 31, 29, 30]),
    (-1, [30, 29, 31, 30]),
], ids=["edge-late", "edge-early"])
def test_cycle_counts_with_displaced_edge(move, expected):
    oscillator_edges = np.arange(200) * T_OSC
    reference_edges = (np.arange(1, 6) * 30 + 0.5) * T_OSC
    reference_edges[2] += move * T_OSC

    np.testing.assert_array_equal(cycle_counts(oscillator_edges, reference_edges), expected)


def test_cycle_counts_need_crossings_around_the_edges():
    oscillator_edges = np.arange(100) * T_OSC
    late_start = (np.array([0, 30, 60]) - 0.5) * T_OSC
    early_end = (np.array([30, 60, 120]) + 0.5) * T_OSC

    with pytest.raises(MeasureError):
        cycle_counts(oscillator_edges, late_start)
    with pytest.raises(MeasureError):
        cycle_counts(oscillator_edges, early_end)


# Lock judgement

def lock_inputs(span, cycles=10):
    counts = np.full(cycles + 5, 30)
    errors = np.concatenate([np.full(5, 50 * PS), np.linspace(2 * PS, 2 * PS + span, cycles + 1)])
    return counts, errors


@pytest.mark.parametrize("span, steady", [(0.999 * PS, True), (1.001 * PS, False)],
                         ids=["just-met", "just-missed"])
def test_lock_tolerance(span, steady):
    counts, errors = lock_inputs(span)

    judgement = judge_lock(counts, errors, ratio=30, cycles=10, tolerance=1 * PS)

    assert judgement.phase_steady is steady
    assert judgement.locked is steady
    assert judgement.counts_exact
    assert judgement.phase_span == pytest.approx(span, rel=1e-9, abs=0)
    assert judgement.phase_min == pytest.approx(2 * PS, rel=1e-9, abs=0)
    assert judgement.phase_max == pytest.approx(2 * PS + span, rel=1e-9, abs=0)


def test_lock_tolerance_met_exactly():
    errors = np.zeros(11)
    errors[4] = 1e-12

    judgement = judge_lock(np.full(10, 30), errors, tolerance=1e-12)

    assert judgement.phase_span == 1e-12
    assert judgement.locked


@pytest.mark.parametrize("order", [(29, 31), (31, 29)], ids=["low-first", "high-first"])
def test_lock_reports_count_extremes(order):
    counts = np.full(10, 30)
    counts[3], counts[7] = order

    judgement = judge_lock(counts, np.zeros(11))

    assert (judgement.count_min, judgement.count_max) == (29, 31)
    assert not judgement.counts_exact
    assert not judgement.locked
    assert judgement.phase_steady


@pytest.mark.parametrize("order", [(-0.7 * PS, 0.6 * PS), (0.6 * PS, -0.7 * PS)],
                         ids=["low-first", "high-first"])
def test_lock_reports_phase_extremes(order):
    errors = np.zeros(11)
    errors[2], errors[8] = order

    judgement = judge_lock(np.full(10, 30), errors, tolerance=1 * PS)

    assert judgement.phase_min == -0.7 * PS
    assert judgement.phase_max == 0.6 * PS
    assert judgement.phase_span == pytest.approx(1.3 * PS, rel=1e-9, abs=0)
    assert not judgement.locked


def test_lock_judges_only_the_last_cycles():
    counts = np.array([31, 29] + [30] * 10)
    errors = np.concatenate([[40 * PS, -40 * PS], np.full(11, 0.2 * PS)])

    judgement = judge_lock(counts, errors, cycles=10)

    assert judgement.locked
    np.testing.assert_array_equal(judgement.counts, 30)

    wider = judge_lock(counts, errors, cycles=11)
    assert not wider.counts_exact and not wider.phase_steady


def test_lock_ratio_is_respected():
    assert not judge_lock(np.full(10, 30), np.zeros(11), ratio=15).counts_exact
    assert judge_lock(np.full(10, 15), np.zeros(11), ratio=15).locked


def test_lock_rejects_bad_input():
    with pytest.raises(MeasureError):
        judge_lock(np.full(9, 30), np.zeros(11))
    with pytest.raises(MeasureError):
        judge_lock(np.full(10, 30), np.zeros(10))
    with pytest.raises(MeasureError):
        judge_lock(np.full(10, 30), np.r_[np.zeros(10), np.nan])
    with pytest.raises(MeasureError):
        judge_lock(np.full(10, 30.5), np.zeros(11))
    with pytest.raises(MeasureError):
        judge_lock([], [])


# Input checks

def test_inputs_that_cannot_be_judged():
    time = uniform_time(5 * T_OSC)
    wave = np.sin(2 * np.pi * F_OSC * time)

    with pytest.raises(MeasureError):
        crossings(np.array([]), np.array([]))
    with pytest.raises(MeasureError):
        crossings(time, np.where(time > 50 * PS, np.nan, wave))
    with pytest.raises(MeasureError):
        crossings(time[::-1], wave)
    with pytest.raises(MeasureError):
        crossings(np.r_[time[:10], time[9:]], np.r_[wave[:10], wave[9:]])
    with pytest.raises(MeasureError):
        crossings(time, wave[:-1])
    with pytest.raises(MeasureError):
        crossings(time, wave + 2)
    with pytest.raises(MeasureError):
        crossings(time, wave, "both")
    with pytest.raises(MeasureError):
        differential_crossings(time, wave, np.full(time.shape, np.nan))

    with pytest.raises(MeasureError):
        frequency(np.array([1e-9]))
    with pytest.raises(MeasureError):
        periods(np.array([2e-9, 1e-9]))
    with pytest.raises(MeasureError):
        rms_jitter(np.array([0.0, 1e-10]))
    with pytest.raises(MeasureError):
        rms_jitter(np.array([0.0, np.nan, 2e-10]))
    with pytest.raises(MeasureError):
        cycle_counts(np.arange(100) * T_OSC, np.array([1e-9]))
    with pytest.raises(MeasureError):
        phase_error(np.arange(100) * T_OSC, np.array([]))
