# Lock time of a cold start

import numpy as np
import pytest

from lepod.judge import judge_lock_time

T_REF = 4e-9
TAU = 0.5e-6
WINDOW = 5e-6


def record(duration, start=20e-12, steps=(), offset=0.0):
    """Exponential approach from start to offset, plus steps (time, size) that decay alike."""
    times = np.arange(0, duration, T_REF)
    phases = offset + start * np.exp(-times / TAU)
    for when, size in steps:
        after = times >= when
        phases[after] += size * np.exp(-(times[after] - when) / TAU)
    return times, phases, np.ones(times.size, dtype=bool)


def test_settling_alone_known_answer():
    print("exponential approach from 20 ps, no change after")
    times, phases, sampling = record(12e-6)
    result = judge_lock_time(times, phases, sampling, [0.0], WINDOW)
    assert result.lock_time_s == pytest.approx(TAU * np.log(20), abs=T_REF)


def test_settled_phase_off_zero():
    print("lock point 6 ps off the sine's zero, as the gm cell's offset gives")
    times, phases, sampling = record(12e-6, offset=-6e-12)
    result = judge_lock_time(times, phases, sampling, [0.0], WINDOW)
    assert result.final_phase_s == pytest.approx(-6e-12, abs=1e-15)
    assert result.lock_time_s == pytest.approx(TAU * np.log(20), abs=T_REF)


def test_change_after_lock_extends():
    print("a 3 ps step at 4 us, after the 1 ps point")
    times, phases, sampling = record(14e-6, steps=[(4e-6, 3e-12)])
    result = judge_lock_time(times, phases, sampling, [0.0, 4e-6], WINDOW)
    assert result.lock_time_s == pytest.approx(4e-6 + TAU * np.log(3), abs=T_REF)


def test_change_before_lock_is_absorbed():
    print("the same step at 0.5 us, before the 1 ps point")
    times, phases, sampling = record(14e-6, steps=[(0.5e-6, 3e-12)])
    result = judge_lock_time(times, phases, sampling, [0.0, 0.5e-6], WINDOW)
    expected = TAU * np.log(20 + 3 * np.exp(0.5e-6 / TAU))
    assert result.lock_time_s == pytest.approx(expected, abs=T_REF)
    assert result.lock_time_s < 2e-6


def test_small_change_after_lock_leaves_it():
    print("a 0.5 ps step at 4 us stays within 1 ps of lock")
    times, phases, sampling = record(14e-6, steps=[(4e-6, 0.5e-12)])
    result = judge_lock_time(times, phases, sampling, [0.0, 4e-6], WINDOW)
    assert result.lock_time_s == pytest.approx(TAU * np.log(20), abs=T_REF)


def test_sampling_off_counts_as_outside():
    print("sampling loop off for 10 cycles at 6 us")
    times, phases, sampling = record(14e-6)
    sampling[1500:1510] = False
    result = judge_lock_time(times, phases, sampling, [0.0], WINDOW)
    assert result.lock_time_s == pytest.approx(times[1510])


def test_short_window_after_change_fails():
    print("record ends 3 us after the last change, inside the 5 us window")
    times, phases, sampling = record(10e-6, steps=[(7e-6, 3e-12)])
    result = judge_lock_time(times, phases, sampling, [0.0, 7e-6], WINDOW)
    assert result.lock_time_s is None
    assert "window" in result.reason


def test_unsettled_window_fails():
    print("phase still 2 ps off at the end")
    times, phases, sampling = record(6e-6, start=2000e-12)
    result = judge_lock_time(times, phases, sampling, [0.0], WINDOW)
    assert result.lock_time_s is None
