# Divider judgement tests

import numpy as np
import pytest

from lepod import divjudge
from lepod.dividerbench import bias_instance, spdiv_instance
from lepod.measure import MeasureError

DRIVE = 7.5e9
STEP = 2e-12


def record(frequency, amplitude, stop=20e-9, phase=0.0, envelope=None):
    time = np.arange(0, stop, STEP)
    swing = amplitude if envelope is None else amplitude * envelope(time)
    wave = 0.5 * swing * np.sin(2 * np.pi * frequency * time + phase)
    return time, wave, -wave


def judge(time, positive, negative, start=8e-9, swing=0.3):
    return divjudge.judge_division(time, positive, negative, DRIVE, start, swing)


def test_divided_wave_divides():
    print("a clean half-rate wave of 0.8 V differential divides")
    result = judge(*record(DRIVE / 2, 0.4))
    assert result.divides, result.reason
    assert result.frequency == pytest.approx(DRIVE / 2, rel=1e-4)
    assert result.swing_min == pytest.approx(0.8, rel=0.01)


def test_wave_that_follows_its_drive_fails():
    print("a wave at the drive frequency is not division")
    result = judge(*record(DRIVE, 0.4))
    assert not result.divides
    assert "period" in result.reason


def test_small_swing_fails():
    print("a half-rate wave below the least swing fails")
    result = judge(*record(DRIVE / 2, 0.1))
    assert not result.divides
    assert "swing" in result.reason


def test_beating_wave_fails():
    print("a half-rate wave whose swing beats is not settled")
    beat = lambda time: 1 + 0.4 * np.sin(2 * np.pi * 0.2e9 * time)
    result = judge(*record(DRIVE / 2, 0.4, envelope=beat))
    assert not result.divides


def test_nearby_frequency_fails():
    print("a wave 1 % off half the drive is a free-running divider, not a locked one")
    result = judge(*record(DRIVE / 2 * 1.01, 0.4))
    assert not result.divides
    assert "frequency" in result.reason


def test_flat_output_fails():
    time = np.arange(0, 20e-9, STEP)
    result = judge(time, np.zeros_like(time), np.zeros_like(time))
    assert not result.divides


def test_garbled_input_raises():
    time, positive, negative = record(DRIVE / 2, 0.4)
    broken = positive.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        judge(time, broken, negative)
    with pytest.raises(MeasureError):
        judge(time[::-1], positive, negative)
    with pytest.raises(MeasureError):
        judge(time, positive[:-5], negative)
    with pytest.raises(MeasureError):
        judge(time, positive, negative, start=30e-9)
    with pytest.raises(MeasureError):
        judge(time, positive, negative, start=19e-9)


def square(duty, stop=10e-9, period=1 / 3.75e9, starts_high=True, swing=0.5):
    time = np.arange(0, stop, 0.5e-12)
    phase = (time / period) % 1.0
    if not starts_high:
        phase = (phase + 0.5) % 1.0
    high = np.where(phase < duty, 0.5 * swing, -0.5 * swing)
    return time, 0.6 + high, 0.6 - high


@pytest.mark.parametrize("starts_high", [True, False])
def test_duty_of_known_wave(starts_high):
    print("duty of a 40 % wave, starting high and starting low")
    time, positive, negative = square(0.4, starts_high=starts_high)
    duty, swing = divjudge.serializer_figures(time, positive, negative, 1e-9)
    assert duty == pytest.approx(40.0, abs=0.1)
    assert swing == pytest.approx(1000.0, rel=0.01)


@pytest.mark.parametrize("starts_high", [True, False])
def test_duty_swapped_outputs(starts_high):
    print("swapping the outputs turns 40 % into 60 %")
    time, positive, negative = square(0.4, starts_high=starts_high)
    duty, _ = divjudge.serializer_figures(time, negative, positive, 1e-9)
    assert duty == pytest.approx(60.0, abs=0.1)


def test_duty_of_flat_output_raises():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        divjudge.serializer_figures(time, np.ones_like(time), np.ones_like(time), 1e-9)


@pytest.mark.parametrize("dividing, code", [
    ([0, 0, 1, 1, 1, 1, 0, 0], 3),
    ([0, 1, 1, 1, 1, 1, 1, 0], 3),
    ([0, 0, 0, 0, 0, 1, 0, 0], 5),
    ([1, 1, 1, 1, 1, 1, 1, 1], 4),
    ([1, 1, 1, 1, 1, 0, 0, 0], 3),
    ([1, 1, 0, 0, 0, 0, 0, 0], 0),
    ([1, 0, 0, 0, 0, 0, 0, 0], 0),
    ([0, 0, 0, 1, 1, 1, 1, 1], 4),
    ([0, 0, 0, 0, 0, 0, 1, 1], 7),
    ([0, 0, 0, 0, 0, 0, 0, 1], 7),
])
def test_trim_choice(dividing, code):
    print("trim choice for", dividing)
    assert divjudge.choose_trim(dividing) == code


@pytest.mark.parametrize("dividing", [[0] * 8, [1, 0, 1, 1, 1, 0, 0, 0], [1] * 7])
def test_trim_choice_fails(dividing):
    with pytest.raises(MeasureError):
        divjudge.choose_trim(dividing)


@pytest.mark.parametrize("edge, inside, outside", [
    (7.312e9, 7.5e9, 6.6e9), (7.803e9, 7.5e9, 8.6e9)])
def test_bisection_finds_edge(edge, inside, outside):
    print("bisection toward", "low" if outside < inside else "high", "edge")
    if outside < inside:
        divides = lambda frequency: frequency >= edge
    else:
        divides = lambda frequency: frequency <= edge
    found = divjudge.bisect_edge(divides, inside, outside, 4e6)
    assert abs(found - edge) <= 4e6
    assert divides(found)


def test_bias_instance_follows_port_list():
    lines = bias_instance("bias", {"en": "vdd", "vdd": "vdd", "vss": "0", "vlo": "vlo"})
    words = lines[0].split()
    assert words[0] == "xbias" and words[-1] == "bias"
    assert "vlo" in words and "vdd" in words
    assert any(line.startswith("rbias_ib_") for line in lines[1:])


def test_spdiv_instance_names_every_port():
    line = spdiv_instance({"vss": "0"})
    assert line.split()[-1] == "spdiv"
    assert line.split()[1:3] == ["dp", "dn"]


def tank(resistance=200.0, capacitance=300e-15, frequency=7.6e9, amplitude=0.45):
    time = np.arange(0, 6e-9, 0.5e-12)
    omega = 2 * np.pi * frequency
    side = amplitude * np.sin(omega * time)
    load = capacitance * amplitude * omega * np.cos(omega * time)
    return time, 0.6 + side, 0.6 - side, 2 * side / resistance, -2 * side / resistance, load


def test_oscillator_drive_known_tank():
    print("a 200 Ohm differential tank gives 100 Ohm a side and the emf of its load")
    time, positive, negative, pin_p, pin_n, load = tank()
    drive = divjudge.oscillator_drive(time, positive, negative, pin_p, pin_n, load, 1e-9)
    omega_rc = 2 * np.pi * 7.6e9 * 100 * 300e-15
    assert drive.frequency == pytest.approx(7.6e9, rel=1e-4)
    assert drive.amplitude == pytest.approx(0.45, rel=1e-3)
    assert drive.common == pytest.approx(0.6, abs=1e-3)
    assert drive.source == pytest.approx(100.0, rel=1e-2)
    assert drive.emf == pytest.approx(0.45 * np.hypot(1, omega_rc), rel=1e-2)


def test_oscillator_drive_rejects_dead_or_reversed_tank():
    time, positive, negative, pin_p, pin_n, load = tank()
    with pytest.raises(MeasureError):
        divjudge.oscillator_drive(time, positive, negative, -pin_p, -pin_n, load, 1e-9)
    flat = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        divjudge.oscillator_drive(time, flat, flat, pin_p, pin_n, load, 1e-9)
    small = 0.6 + 0.01 * (positive - 0.6)
    with pytest.raises(MeasureError):
        divjudge.oscillator_drive(time, small, 1.2 - small, pin_p, pin_n, load, 1e-9)


def test_early_check_time_counts_output_periods():
    assert divjudge.early_check_time(DRIVE, 8e-9) == pytest.approx(8e-9 + 4 * 2 / DRIVE)


def test_small_swing_stopped_early_fails():
    print("a run stopped at its check with a small swing does not divide")
    stop = divjudge.early_check_time(DRIVE, 8e-9) + 2 * STEP
    result = divjudge.judge_early(*record(DRIVE / 2, 0.1, stop=stop), DRIVE, 8e-9, 0.3)
    assert not result.divides
    assert result.swing_max == pytest.approx(0.2, rel=0.02)


def test_early_judgement_agrees_with_whole_window():
    print("every run that the early check stops fails on the whole window too")
    for amplitude in (0.05, 0.1, 0.14):
        time, positive, negative = record(DRIVE / 2, amplitude)
        assert not judge(time, positive, negative).divides
        short = time <= divjudge.early_check_time(DRIVE, 8e-9) + STEP
        assert not divjudge.judge_early(time[short], positive[short], negative[short], DRIVE,
                                        8e-9, 0.3).divides


def test_swinging_run_stopped_early_raises():
    print("a run that swings enough cannot be judged from its first periods")
    stop = divjudge.early_check_time(DRIVE, 8e-9) + 2 * STEP
    with pytest.raises(MeasureError):
        divjudge.judge_early(*record(DRIVE / 2, 0.4, stop=stop), DRIVE, 8e-9, 0.3)
    with pytest.raises(MeasureError):
        divjudge.judge_early(*record(DRIVE / 2, 0.1, stop=8.5e-9), DRIVE, 8e-9, 0.3)


@pytest.mark.parametrize("span, width", [(0, 5e6), (5e6, 5e6), (5.1e6, 10e6),
                                         (930e6, 1280e6), (1280e6, 1280e6)])
def test_bracket_width_is_resolution_times_power_of_two(span, width):
    assert divjudge.bracket_width(span, 5e6) == width


def edge_search(edge, inside, limit, span):
    tried = []

    def divides(frequency):
        tried.append(frequency)
        return frequency >= edge if limit < inside else frequency <= edge

    return divjudge.find_edge(divides, inside, limit, span, 5e6), tried


@pytest.mark.parametrize("edge, limit, span, outer", [
    (6.6152e9, 6.0e9, 930e6, 6.22e9), (7.8117e9, 9.6e9, 530e6, 8.14e9)])
def test_edge_search_ends_on_resolution(edge, limit, span, outer):
    print("edge search toward", "low" if limit < 7.5e9 else "high", "edge")
    found, tried = edge_search(edge, 7.5e9, limit, span)
    assert tried[0] == pytest.approx(outer)
    assert abs(found - edge) <= 5e6
    failed = [f for f in tried if (f < edge if limit < 7.5e9 else f > edge)]
    assert min(abs(f - found) for f in failed) == pytest.approx(5e6)
    assert len(tried) == 1 + round(np.log2(abs(outer - 7.5e9) / 5e6))


@pytest.mark.parametrize("edge, limit", [(6.3e9, 6.0e9), (8.2e9, 9.6e9)])
def test_edge_search_widens_past_dividing_end(edge, limit):
    print("a bracket whose end divides widens until its end fails")
    found, tried = edge_search(edge, 7.5e9, limit, 100e6)
    assert abs(found - edge) <= 5e6
    assert abs(tried[0] - 7.5e9) == pytest.approx(160e6)
    assert abs(tried[1] - 7.5e9) == pytest.approx(480e6)


@pytest.mark.parametrize("edge, limit", [(6.05e9, 6.0e9), (9.5e9, 9.6e9)])
def test_edge_search_stops_at_limit(edge, limit):
    print("the widening stops at the limit, which then closes the bracket")
    found, tried = edge_search(edge, 7.5e9, limit, 100e6)
    assert limit in tried
    assert min(tried, key=lambda f: abs(f - limit)) == limit
    assert abs(found - edge) <= 5e6


@pytest.mark.parametrize("edge, limit", [(5.9e9, 6.0e9), (9.7e9, 9.6e9)])
def test_edge_search_raises_when_limit_divides(edge, limit):
    with pytest.raises(MeasureError):
        edge_search(edge, 7.5e9, limit, 100e6)
