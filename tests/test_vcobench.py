# Oscillator bench known-answer tests

import numpy as np
import pytest

from lepod.vcobench import (LV_RATING, BenchError, band_figures, band_holding, bank_pairs,
                            chosen_trim, control_for, divides, drift_at, frequency_between,
                            largest_difference, pair_pairs, points_needed, settle_error,
                            stopping_code, thresholds, trap_corrected, window_margin,
                            windowed_frequency, worst_pull)

STEP = 60e6


def linear_bands(count=16, start=7.0e9, step=STEP, fine=1.5 * STEP):
    """Bands spaced by step, each spanning fine about its centre."""
    centres = start + step * np.arange(count)
    return centres - fine / 2, centres, centres + fine / 2


def swap_bits(code, first, second):
    one, other = (code >> first) & 1, (code >> second) & 1
    code &= ~(1 << first | 1 << second)
    return code | one << second | other << first


# Overlap and fine range

def test_overlap_of_evenly_spaced_bands():
    print("bands of 1.5 steps overlap by half a step")
    flow, fmid, fhigh = linear_bands()
    overlap, fine, steps = band_figures(flow, fmid, fhigh)
    assert overlap == pytest.approx(50.0)
    assert fine == pytest.approx(1.5)
    assert np.allclose(steps, STEP)


@pytest.mark.parametrize("narrow", [3, 11])
def test_overlap_takes_the_narrowest_pair(narrow):
    print("one narrow band sets the least overlap, wherever it lies")
    flow, fmid, fhigh = linear_bands()
    fhigh[narrow] -= 0.4 * STEP
    overlap, fine, _ = band_figures(flow, fmid, fhigh)
    assert overlap == pytest.approx(10.0)
    assert fine == pytest.approx(1.1)


def test_gap_gives_negative_overlap():
    print("bands that do not meet give a negative overlap")
    flow, fmid, fhigh = linear_bands(fine=0.8 * STEP)
    overlap, _, _ = band_figures(flow, fmid, fhigh)
    assert overlap == pytest.approx(-20.0)


@pytest.mark.parametrize("bits", [(0, 1), (2, 3)])
def test_swapped_band_bits_give_negative_overlap(bits):
    print("codes with two band bits swapped overlap by less than nothing")
    flow, fmid, fhigh = linear_bands(fine=2.1 * STEP)
    assert band_figures(flow, fmid, fhigh)[0] == pytest.approx(110.0)
    order = [swap_bits(code, *bits) for code in range(16)]
    overlap, _, _ = band_figures(flow[order], fmid[order], fhigh[order])
    assert overlap < 0


def test_band_falling_with_control_gives_negative_fine_range():
    flow, fmid, fhigh = linear_bands()
    flow[4], fhigh[4] = fhigh[4], flow[4]
    assert band_figures(flow, fmid, fhigh)[1] == pytest.approx(-1.5)


@pytest.mark.parametrize("broken", ["nan", "short", "empty"])
def test_garbled_tables_fail(broken):
    flow, fmid, fhigh = linear_bands()
    if broken == "nan":
        fmid[7] = np.nan
    elif broken == "short":
        fhigh = fhigh[:-1]
    else:
        flow, fmid, fhigh = [], [], []
    with pytest.raises(BenchError):
        band_figures(flow, fmid, fhigh)


# Window margin

def test_window_margin_counts_twice_the_drift_either_sign():
    print("fine range 90 MHz, step 60 MHz, drift 10 MHz leave 10 MHz")
    flow, _, fhigh = linear_bands()
    steps = np.full(15, STEP)
    assert window_margin(flow, fhigh, steps, -10e6) == pytest.approx(10e6)
    assert window_margin(flow, fhigh, steps, 10e6) == pytest.approx(10e6)


def test_window_margin_takes_the_worst_band():
    flow, _, fhigh = linear_bands()
    fhigh[2] -= 20e6
    steps = np.full(15, STEP)
    assert window_margin(flow, fhigh, steps, 10e6) == pytest.approx(-10e6)


def test_window_margin_needs_a_drift():
    flow, _, fhigh = linear_bands()
    with pytest.raises(BenchError):
        window_margin(flow, fhigh, np.full(15, STEP), np.nan)


# Band and control point

def test_band_holding_target_nearest_its_middle():
    flow, fmid, fhigh = linear_bands()
    band = band_holding(flow, fmid, fhigh, 7.5e9)
    assert band == 8
    assert band_holding(flow, fmid, fhigh, 7.5e9 + 0.4 * STEP) == 9


def test_no_band_reaches_target():
    flow, fmid, fhigh = linear_bands()
    with pytest.raises(BenchError):
        band_holding(flow, fmid, fhigh, 9e9)


def test_control_for_interpolates():
    volts = [0.3, 0.6, 0.9]
    assert control_for(volts, [7.4e9, 7.46e9, 7.52e9], 7.49e9) == pytest.approx(0.75)
    with pytest.raises(BenchError):
        control_for(volts, [7.52e9, 7.46e9, 7.4e9], 7.49e9)
    with pytest.raises(BenchError):
        control_for(volts, [7.4e9, 7.46e9, 7.52e9], 7.6e9)


# Settling

def test_windowed_frequency_of_a_chirp():
    print("a frequency that steps by 2 MHz at 20 ns is read in each window")
    period_early, period_late = 1 / 7.500e9, 1 / 7.502e9
    early = np.arange(0, 20e-9, period_early)
    late = early[-1] + period_late * np.arange(1, int(20e-9 / period_late))
    centres, values = windowed_frequency(np.concatenate([early, late]), 2e-9, 38e-9, 2e-9)
    assert centres[0] == pytest.approx(3e-9)
    assert values[0] == pytest.approx(7.500e9, abs=20e3)
    assert values[-1] == pytest.approx(7.502e9, abs=20e3)


def test_frequency_between_reads_only_its_window():
    print("a tank that steps from 7.500 to 7.502 GHz at 20 ns reads each side alone")
    period_early, period_late = 1 / 7.500e9, 1 / 7.502e9
    early = np.arange(0, 20e-9, period_early)
    late = early[-1] + period_late * np.arange(1, int(20e-9 / period_late))
    crossings = np.concatenate([early, late])
    assert frequency_between(crossings, 12e-9, 18e-9) == pytest.approx(7.500e9, abs=20e3)
    assert frequency_between(crossings, 24e-9, 30e-9) == pytest.approx(7.502e9, abs=20e3)


def test_frequency_between_needs_crossings():
    with pytest.raises(BenchError):
        frequency_between(np.array([1e-9, 2e-9, 3e-9]), 1.5e-9, 4e-9)


def test_windowed_frequency_needs_crossings():
    with pytest.raises(BenchError):
        windowed_frequency(np.array([1e-9, 2e-9]), 0, 4e-9, 2e-9)


def test_settle_error_ignores_early_windows():
    centres = np.array([5e-9, 9e-9, 11e-9, 15e-9, 19e-9])
    values = np.array([7.6e9, 7.51e9, 7.5004e9, 7.4997e9, 7.5e9])
    assert settle_error(centres, values, 10e-9, 7.5e9) == pytest.approx(0.4e6)
    assert settle_error(centres, values, 8e-9, 7.5e9) == pytest.approx(10e6)


def test_settle_error_without_late_window_fails():
    with pytest.raises(BenchError):
        settle_error(np.array([5e-9]), np.array([7.5e9]), 10e-9, 7.5e9)


# Pull

def test_worst_pull_picks_the_largest_either_sign():
    print("pulls of +0.1 and -0.3 MHz give 0.3 MHz, in both orders")
    assert worst_pull({"a": 0.1e6, "b": -0.3e6}) == (pytest.approx(0.3e6), "b")
    assert worst_pull({"b": -0.3e6, "a": 0.1e6}) == (pytest.approx(0.3e6), "b")
    with pytest.raises(BenchError):
        worst_pull({})
    with pytest.raises(BenchError):
        worst_pull({"a": np.nan})


# Trap integration

def test_trap_correction_restores_an_ideal_tank():
    print("an ideal 7.5 GHz tank reads 7.4906 GHz with a 2.6 ps step")
    assert trap_corrected(7.4906e9, 2.6e-12) == pytest.approx(7.5e9, rel=2e-5)
    assert trap_corrected(7.5e9, 1e-12) > 7.5e9


# Division

def tank_and_divider(divider_amplitude, ratio=2):
    time = np.arange(0, 4e-9, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 7.5e9 * time)
    divided = divider_amplitude * np.sin(2 * np.pi * 7.5e9 / ratio * time + 0.3)
    return {"time": time, "v(tp)": tank, "v(tn)": -tank, "v(dp)": divided, "v(dn)": -divided}


def test_divides_by_two():
    print("a 3.75 GHz divider on a 7.5 GHz tank gives 0.5 cycles a cycle")
    assert divides(tank_and_divider(0.4), 1e-9) == pytest.approx(0.5, abs=0.05)


def test_divides_by_three_is_told_apart():
    assert divides(tank_and_divider(0.4, ratio=3), 1e-9) == pytest.approx(1 / 3, abs=0.05)


def test_still_divider_does_not_divide():
    print("a divider that only follows its drive at millivolts does not divide")
    assert divides(tank_and_divider(0.01), 1e-9) == 0.0


# vwin thresholds

def test_thresholds_move_inward_by_the_drift():
    print("a band 30 MHz lower when hot needs thresholds 0.1 V inside the ends")
    volts = np.linspace(0.3, 0.9, 5)
    cold = 7.4e9 + 300e6 * (volts - 0.3)
    hot = cold - 30e6
    low, high = thresholds(volts, cold, hot, 0.3, 0.9)
    assert low == pytest.approx(0.4)
    assert high == pytest.approx(0.8)
    assert thresholds(volts, hot, cold, 0.3, 0.9) == (pytest.approx(0.4), pytest.approx(0.8))


def test_thresholds_close_when_the_drift_exceeds_the_range():
    volts = np.linspace(0.3, 0.9, 5)
    cold = 7.4e9 + 100e6 * (volts - 0.3)
    low, high = thresholds(volts, cold, cold - 100e6, 0.3, 0.9)
    assert low == pytest.approx(0.9)
    assert high == pytest.approx(0.3)


def test_thresholds_need_rising_curves():
    volts = np.linspace(0.3, 0.9, 5)
    with pytest.raises(BenchError):
        thresholds(volts, 7.4e9 - volts * 1e8, 7.4e9 + volts * 1e8, 0.3, 0.9)


def test_thresholds_skip_points_not_simulated():
    print("NaN points outside the pairs read leave the thresholds as on whole curves")
    volts = np.linspace(0.3, 0.9, 5)
    cold = 7.4e9 + 300e6 * (volts - 0.3) - 100e6 * (volts - 0.6) ** 2
    hot = cold - 30e6
    whole = thresholds(volts, cold, hot, 0.3, 0.9)
    cold[2], hot[3] = np.nan, np.nan
    assert thresholds(volts, cold, hot, 0.3, 0.9) == (pytest.approx(whole[0]),
                                                      pytest.approx(whole[1]))


def test_thresholds_need_both_ends():
    volts = np.linspace(0.3, 0.9, 5)
    cold = 7.4e9 + 300e6 * (volts - 0.3)
    hot = cold - 30e6
    hot[0] = np.nan
    with pytest.raises(BenchError):
        thresholds(volts, cold, hot, 0.3, 0.9)


# Temperature points

def test_points_needed_first_takes_the_ends_and_the_pair_about_vctrl():
    print("vctrl 0.599 V on a 0.3 to 0.9 V grid first needs points 0, 1, 2 and 4")
    volts = np.linspace(0.3, 0.9, 5)
    empty = np.full(5, np.nan)
    assert points_needed(volts, empty, empty, 0.599, 0.3, 0.9) == [[0, 1, 2, 4], [0, 1, 2, 4]]
    assert points_needed(volts, empty, empty, volts[2], 0.3, 0.9) == [[0, 2, 4], [0, 2, 4]]


@pytest.mark.parametrize("hot_lower", [True, False])
def test_points_needed_then_takes_the_pair_about_the_other_end(hot_lower):
    print("a 30 MHz drift reads the 0.75 to 0.9 V pair of the higher curve; either order")
    volts = np.linspace(0.3, 0.9, 5)
    higher = 7.4e9 + 300e6 * (volts - 0.3) - 100e6 * (volts - 0.6) ** 2
    lower = higher - 30e6
    cold, hot = (higher, lower) if hot_lower else (lower, higher)
    first = points_needed(volts, np.full(5, np.nan), np.full(5, np.nan), 0.5, 0.3, 0.9)
    partial = [np.full(5, np.nan), np.full(5, np.nan)]
    for curve, whole, indices in zip(partial, (cold, hot), first):
        curve[indices] = whole[indices]
    second = points_needed(volts, *partial, 0.5, 0.3, 0.9)
    assert second == ([[3], []] if hot_lower else [[], [3]])
    for curve, whole, indices in zip(partial, (cold, hot), second):
        curve[indices] = whole[indices]
    assert points_needed(volts, *partial, 0.5, 0.3, 0.9) == [[], []]
    assert thresholds(volts, *partial, 0.3, 0.9) == (
        pytest.approx(thresholds(volts, cold, hot, 0.3, 0.9)[0]),
        pytest.approx(thresholds(volts, cold, hot, 0.3, 0.9)[1]))
    assert drift_at(volts, *partial, 0.5) == pytest.approx(drift_at(volts, cold, hot, 0.5))
    assert drift_at(volts, cold, hot, 0.5) == pytest.approx(-30e6 if hot_lower else 30e6)


def test_points_needed_on_the_measured_tt_curves():
    print("the tt curves of band 8 leave the 0.75 V point unread at both temperatures")
    volts = np.linspace(0.3, 0.9, 5)
    cold = np.array([7.4198, 7.4802, 7.5511, 7.6087, 7.6555]) * 1e9
    hot = np.array([7.3213, 7.3789, 7.4368, 7.4851, 7.5251]) * 1e9
    partial = [cold.copy(), hot.copy()]
    for curve in partial:
        curve[3] = np.nan
    assert points_needed(volts, *partial, 0.59895, 0.3, 0.9) == [[], []]
    assert thresholds(volts, *partial, 0.3, 0.9) == thresholds(volts, cold, hot, 0.3, 0.9)
    assert drift_at(volts, *partial, 0.59895) == drift_at(volts, cold, hot, 0.59895)


# Trim code after hand-off

class TrimBench:
    def __init__(self, folder):
        self.corner = "tt"
        self.folder = folder
        self.includes = ["corner.spice"]
        self.vdd = 1.2
        self.cpu = 10.0


@pytest.mark.parametrize("dividing, trim", [
    ([False, True, True, True, True, False, False, False], 2),
    ([False, False, False, True, True, True, True, True], 4),
    ([True, True, True, True, False, False, False, False], 2),
])
def test_chosen_trim_follows_the_dividing_codes(tmp_path, monkeypatch, dividing, trim):
    print("the code kept is the logic's choice from the codes that start at the corner")
    from lepod import modelbench

    def trim_codes(blocks, band, vctrl):
        assert (band, vctrl) == (9, 0.55)
        blocks.path("trim_start.log").write_text("Total analysis time (seconds) = 32.5\n")
        return dividing, [], []

    monkeypatch.setattr(modelbench, "trim_codes", trim_codes)
    bench = TrimBench(tmp_path)
    assert chosen_trim(bench, 9, 0.55) == (trim, dividing)
    assert bench.cpu == pytest.approx(42.5)


def test_chosen_trim_without_a_dividing_code_fails(tmp_path, monkeypatch):
    from lepod import modelbench
    from lepod.measure import MeasureError

    def trim_codes(blocks, band, vctrl):
        blocks.path("trim_start.log").write_text("Total analysis time (seconds) = 1\n")
        return [False] * 8, [], []

    monkeypatch.setattr(modelbench, "trim_codes", trim_codes)
    with pytest.raises(MeasureError):
        chosen_trim(TrimBench(tmp_path), 9, 0.55)


# Code that stops the divider

@pytest.mark.parametrize("dividing, trim, far", [
    ([True] * 6 + [False] * 2, 4, 7),
    ([False] * 2 + [True] * 6, 3, 0),
    ([True] * 4 + [False] * 4, 2, 7),
    ([False] + [True] * 6 + [False], 4, 0),
    ([False] + [True] * 6 + [False], 3, 7),
])
def test_stopping_code_is_the_farthest_that_does_not_start(dividing, trim, far):
    print("the divider is stopped at the idle code farthest from the chosen one, either side")
    assert stopping_code(dividing, trim) == far


def test_stopping_code_on_a_tie_takes_the_higher():
    print("codes 0 and 6 lie 3 codes from code 3, so code 6 stops the divider")
    assert stopping_code([False, True, True, True, True, True, False, True], 3) == 6


def test_no_stopping_code_where_every_code_starts():
    assert stopping_code([True] * 8, 4) is None


@pytest.mark.parametrize("dividing, trim", [([True] * 7, 3), ([True] * 4 + [False] * 4, 5),
                                            ([True] * 8, 8)])
def test_stopping_code_needs_a_whole_table_and_a_dividing_trim(dividing, trim):
    with pytest.raises(BenchError):
        stopping_code(dividing, trim)


# Voltage across the bank switches and the pair

def tank_record(vdd=1.2, swing=0.4, common=0.67, tail=0.2, off_bits=(3, 1), plate=1.2,
                plate_swing=0.35):
    """A tank at 7.5 GHz with the bank's off bits parked at plate and its on bits at 0 V."""
    time = np.linspace(0, 1e-9, 2001)
    phase = 2 * np.pi * 7.5e9 * time
    raw = {"time": time,
           "v(tp)": common + swing * np.sin(phase),
           "v(tn)": common - swing * np.sin(phase),
           "v(xvco.tail)": np.full(time.size, tail)}
    for bit in range(4):
        off = bit in off_bits
        raw["v(xvco.on%d)" % bit] = np.full(time.size, 0.0 if off else vdd)
        level, ripple = (plate, plate_swing) if off else (0.0, 0.02)
        raw["v(xvco.plate%dp)" % bit] = level + ripple * np.sin(phase)
        raw["v(xvco.plate%dn)" % bit] = level - ripple * np.sin(phase)
    return raw


def test_rating_is_the_kits_gate_limit():
    assert LV_RATING == pytest.approx(1.65)


def test_largest_difference_takes_the_worst_pair():
    print("the worst pair and the sign-free peak set the stress")
    time = np.linspace(0, 1, 101)
    quiet = (np.zeros(101), 0.1 * np.ones(101))
    loud = (0.2 * np.ones(101), 0.2 + 1.3 * np.sin(2 * np.pi * time))
    assert largest_difference([quiet, loud]) == pytest.approx(1.3, rel=1e-3)
    assert largest_difference([quiet]) == pytest.approx(0.1)


@pytest.mark.parametrize("broken", ["empty", "length", "nan"])
def test_largest_difference_fails_on_bad_records(broken):
    pairs = {"empty": [],
             "length": [(np.zeros(3), np.zeros(4))],
             "nan": [(np.array([0.0, np.nan]), np.zeros(2))]}[broken]
    with pytest.raises(BenchError):
        largest_difference(pairs)


def test_bank_stress_of_plates_parked_at_the_supply():
    print("off plates at vdd with 0.35 V of swing stand 1.55 V from their grounded gate")
    raw = tank_record()
    last = raw["time"] >= 0
    assert largest_difference(bank_pairs(raw, last)) == pytest.approx(1.55, abs=2e-3)


def test_bank_stress_follows_the_plate_level():
    print("parking the off plates at 0.6 vdd takes 0.48 V off the stress")
    raw = tank_record(plate=0.72, off_bits=(0, 1, 2, 3))
    last = raw["time"] >= 0
    assert largest_difference(bank_pairs(raw, last)) == pytest.approx(1.07, abs=2e-3)


def test_bank_stress_of_an_on_bit_is_its_gate_voltage():
    raw = tank_record(off_bits=())
    last = raw["time"] >= 0
    assert largest_difference(bank_pairs(raw, last)) == pytest.approx(1.22, abs=2e-3)


def test_bank_stress_reads_only_the_window():
    raw = tank_record(plate=0.72, off_bits=(0, 1, 2, 3))
    raw["v(xvco.plate1n)"][:100] = 3.0
    last = raw["time"] >= raw["time"][200]
    assert largest_difference(bank_pairs(raw, last)) == pytest.approx(1.07, abs=2e-3)


def test_pair_stress_of_a_wide_swing_is_its_gate_drain_voltage():
    print("0.55 V a side gives 1.1 V from gate to drain")
    raw = tank_record(swing=0.55, common=0.75, tail=0.3)
    last = raw["time"] >= 0
    assert largest_difference(pair_pairs(raw, last, 1.2)) == pytest.approx(1.1, abs=2e-3)


def test_pair_stress_counts_the_pmos_gate_source_voltage():
    print("a low common mode puts the PMOS gate 1.2 V below the supply")
    raw = tank_record(swing=0.3, common=0.3, tail=0.0)
    last = raw["time"] >= 0
    assert largest_difference(pair_pairs(raw, last, 1.5)) == pytest.approx(1.5, abs=2e-3)
