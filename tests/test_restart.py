# Divider restart tests

import numpy as np
import pytest

from lepod import divjudge, divstress
from lepod.dividerbench import COUNT_SWING, restart_judgement, restart_waves
from lepod.measure import MeasureError

OSCILLATOR = 7.5e9
STEP = 2e-12
ENABLE = 10e-9
WINDOW = (64e-9, 128e-9)
SWING = 0.4


def restart_record(output, start, amplitude=0.5, stop=ENABLE + 128e-9, envelope=None):
    """Tank at 7.5 GHz and an output at output Hz that switches on start after the enable."""
    time = np.arange(0, stop + STEP / 2, STEP)
    tank = 0.4 * np.sin(2 * np.pi * OSCILLATOR * time)
    swing = np.where(time >= ENABLE + start, amplitude, 0.0)
    if envelope is not None:
        swing = swing * envelope(time)
    wave = 0.5 * swing * np.sin(2 * np.pi * output * time + 0.3)
    return time, tank, -tank, wave, -wave


def read(record, **options):
    return divjudge.restart_reading(*record, ENABLE, WINDOW, SWING, **options)


def test_band_frequencies_keep_measured_bands_and_fit_the_rest():
    print("a parabola through bands 4, 8 and 12 gives every band, the measured ones exact")
    curve = lambda band: 7.2e9 + 60e6 * band + 0.5e6 * band ** 2
    frequencies = divstress.band_frequencies({band: curve(band) for band in (4, 8, 12)})
    assert frequencies.size == 16
    assert frequencies[5] == pytest.approx(curve(5), rel=1e-9)
    assert frequencies[15] == pytest.approx(curve(15), rel=1e-9)
    measured = {4: 7.4576e9, 8: 7.6801e9, 12: 7.9153e9, 5: 7.5074e9}
    frequencies = divstress.band_frequencies(measured)
    assert all(frequencies[band] == value for band, value in measured.items())


def test_band_frequencies_from_two_bands_are_a_line():
    print("two measured bands give a straight line")
    frequencies = divstress.band_frequencies({2: 7.3e9, 6: 7.5e9})
    assert frequencies[4] == pytest.approx(7.4e9, rel=1e-9)
    assert frequencies[0] == pytest.approx(7.2e9, rel=1e-9)


def test_band_frequencies_refuse_bad_readings():
    print("one band, a band out of range, a falling or a broken reading is refused")
    with pytest.raises(MeasureError):
        divstress.band_frequencies({8: 7.5e9})
    with pytest.raises(MeasureError):
        divstress.band_frequencies({8: 7.5e9, 16: 7.9e9})
    with pytest.raises(MeasureError):
        divstress.band_frequencies({4: 7.6e9, 8: 7.5e9})
    with pytest.raises(MeasureError):
        divstress.band_frequencies({4: 7.4e9, 8: np.nan})


def test_chosen_band_is_the_highest_at_or_below_target():
    print("the search keeps the highest band at or below 7.5 GHz, and band 0 when none is")
    frequencies = 7.2e9 + 60e6 * np.arange(16)
    assert divstress.chosen_band(frequencies, 7.5e9) == 5
    assert divstress.chosen_band(frequencies, 7.49e9) == 4
    assert divstress.chosen_band(frequencies + 1e9, 7.5e9) == 0
    assert divstress.chosen_band(frequencies - 1e9, 7.5e9) == 15
    with pytest.raises(MeasureError):
        divstress.chosen_band([], 7.5e9)


def test_restart_waves_hold_the_enable_low_while_the_code_changes():
    print("the enable falls for 32 ns before each code and the code changes halfway through")
    enable, trims, returns = restart_waves(1.2, [0, 5], 4, run=128e-9)
    assert returns == pytest.approx([132e-9, 292e-9])
    times, levels = zip(*enable)
    assert np.interp(116e-9, times, levels) == 0.0
    assert np.interp(200e-9, times, levels) == 1.2
    assert np.interp(99e-9, times, levels) == 1.2
    bit = {name: (lambda t, points=points: np.interp(t, *zip(*points)))
           for name, points in trims.items()}
    assert [bit[name](50e-9) for name in ("vt2", "vt1", "vt0")] == [1.2, 0.0, 0.0]
    assert [bit[name](200e-9) for name in ("vt2", "vt1", "vt0")] == [0.0, 0.0, 0.0]
    assert [bit[name](290e-9) for name in ("vt2", "vt1", "vt0")] == [1.2, 0.0, 1.2]
    assert all(np.all(np.diff([t for t, _ in points]) >= 0) for points in trims.values())


def test_restart_reading_of_a_divided_output():
    print("an output at half the oscillator from 40 ns reads a ratio of 1 and its start")
    result = read(restart_record(OSCILLATOR / 2, 40e-9))
    assert not result.silent
    assert result.oscillator == pytest.approx(OSCILLATOR, rel=1e-5)
    assert 2 * result.output / result.oscillator == pytest.approx(1.0, rel=1e-5)
    assert result.swing == pytest.approx(1.0, rel=0.02)
    assert result.start == pytest.approx(40e-9, abs=2 / OSCILLATOR)


def test_restart_reading_of_an_unlocked_output():
    print("an output running at 3.63 GHz reads 3.2 % below 3.75 GHz")
    result = read(restart_record(3.63e9, 20e-9))
    assert not result.silent
    assert result.output / 3.75e9 - 1 == pytest.approx(-0.032, abs=1e-4)


def test_restart_reading_of_silent_outputs():
    print("an output that never starts, starts late or dies away is silent")
    result = read(restart_record(OSCILLATOR / 2, 200e-9))
    assert result.silent and result.start is None
    result = read(restart_record(OSCILLATOR / 2, 100e-9))
    assert result.silent
    assert result.start == pytest.approx(100e-9, abs=2 / OSCILLATOR)
    dying = lambda time: np.clip(1 - (time - ENABLE - 64e-9) / 40e-9, 0, 1)
    result = read(restart_record(OSCILLATOR / 2, 10e-9, envelope=dying))
    assert result.silent
    time, tank_p, tank_n, _, _ = restart_record(OSCILLATOR / 2, 0.0)
    noise = 1e-3 * np.random.default_rng(7).standard_normal(time.size)
    result = read((time, tank_p, tank_n, noise, -noise))
    assert result.silent and result.start is None


def test_restart_reading_refuses_short_or_broken_records():
    print("a record cut short of the window's end, a still tank or a NaN raises")
    record = restart_record(OSCILLATOR / 2, 40e-9)
    cut = int(record[0].size * 0.9)
    with pytest.raises(MeasureError):
        read(tuple(wave[:cut] for wave in record))
    time, _, _, positive, negative = record
    with pytest.raises(MeasureError):
        read((time, np.zeros_like(time), np.zeros_like(time), positive, negative))
    broken = positive.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        read((time, record[1], record[2], broken, negative))
    with pytest.raises(MeasureError):
        divjudge.restart_reading(*record, ENABLE, (64e-9, 20e-9), SWING)


def judged(output, start, **options):
    time, tank_positive, tank_negative, positive, negative = restart_record(
        output, start, stop=ENABLE + 224e-9, **options)
    data = {"time": time, "v(tp)": tank_positive, "v(tn)": tank_negative, "v(dp)": positive,
            "v(dn)": negative, "v(outp)": positive, "v(outn)": negative}
    return restart_judgement(data, ENABLE, COUNT_SWING)


def test_late_output_within_the_count_wait_is_read_after_its_start():
    print("an output 3.6 % low that starts 107 ns after the enable is read, not silent")
    beat = lambda time: 0.6 + 0.4 * np.cos(2 * np.pi * 0.14e9 * time)
    reading, division, _ = judged(0.964 * OSCILLATOR / 2, 107e-9, envelope=beat)
    assert not reading.silent
    assert 2 * reading.output / reading.oscillator == pytest.approx(0.964, rel=1e-3)
    assert not division.divides


def test_output_after_the_count_wait_is_silent():
    print("an output that starts 180 ns after the enable is silent to the count")
    reading, division, _ = judged(OSCILLATOR / 2, 180e-9)
    assert reading.silent
    assert "first-edge wait" in reading.reason


def test_early_output_divides_from_the_earliest_read():
    print("an output at half the oscillator from 40 ns divides and is read from 64 ns")
    reading, division, _ = judged(OSCILLATOR / 2, 40e-9)
    assert not reading.silent and division.divides
