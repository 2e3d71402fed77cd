# Phase sideband tests

import numpy as np
import pytest
from scipy.special import jv

from lepod import spur, spurbench
from lepod.measure import MeasureError
from lepod.rawfile import RawFileError, read_raw
from test_rawfile import raw_bytes

F0 = 7.5e9
FM = 250e6
# The half-rate pattern repeats every two reference cycles
PATTERN = 2 / FM


def expected_dbc(beta, division):
    beta = beta / division
    return 20 * np.log10(jv(1, beta) / jv(0, beta))


def uneven_time(stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(1.6 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def modulated(beta, theta=0.3, offset=0.0, half=0.0, stop=40e-9, step=1e-12, seed=1,
              amplitude=0.5, drift=0.0, added=0.0, added_from=np.inf):
    """Tank pair with phase modulation beta at 250 MHz and half at 125 MHz, uneven steps.

    drift is the frequency's slope in Hz/s, and added a second 250 MHz modulation in
    quadrature from added_from on.
    """
    time = uneven_time(stop, step, seed)
    switched = added * (time >= added_from)
    phase = (2 * np.pi * (F0 + offset) * time + np.pi * drift * time ** 2
             + beta * np.sin(2 * np.pi * FM * time + theta)
             + switched * np.cos(2 * np.pi * FM * time + theta)
             + half * np.sin(np.pi * FM * time + 1.1) + 0.2)
    # A second harmonic keeps the zero crossings off the sine's inflection
    wave = amplitude * (np.sin(phase) + 0.1 * np.sin(2 * phase + 0.4))
    return time, 0.6 + wave / 2, 0.6 - wave / 2


@pytest.mark.parametrize("beta", [0.03, 3e-3, 3e-4])
def test_sideband_reads_a_known_modulation(beta):
    time, positive, negative = modulated(beta)
    crossings = spur.zero_crossings(time, positive, negative)

    found = spur.sideband(crossings, F0, FM, 4e-9, 8, PATTERN)

    print("beta %.1e rad: read %.4e rad, %.2f dBc against %.2f dBc"
          % (beta, found.peak_rad, found.dbc(2), expected_dbc(beta, 2)))
    assert found.points == 8 * 60
    assert abs(found.dbc(2) - expected_dbc(beta, 2)) < 0.5
    assert abs(found.dbc(1) - found.dbc(2) - 6.02) < 0.05


def test_frequency_offset_and_half_rate_are_kept_apart():
    time, positive, negative = modulated(3e-3, offset=2e6, half=1e-2)
    crossings = spur.zero_crossings(time, positive, negative)

    main = spur.sideband(crossings, F0, FM, 4e-9, 8, PATTERN)
    half = spur.sideband(crossings, F0, FM / 2, 4e-9, 4, PATTERN)

    print("250 MHz %.2f dBc, 125 MHz %.2f dBc, carrier %.4f GHz"
          % (main.dbc(2), half.dbc(2), main.carrier / 1e9))
    assert abs(main.dbc(2) - expected_dbc(3e-3, 2)) < 0.5
    assert abs(half.dbc(2) - expected_dbc(1e-2, 2)) < 0.5
    assert abs(main.carrier - (F0 + 2e6)) < 2e3


def test_phase_of_the_sideband_follows_the_modulation():
    # Two windows of one run differ only by the added part, so their difference reads it
    time, positive, negative = modulated(3e-3, theta=0.0)
    _, positive2, negative2 = modulated(3e-3, theta=np.pi / 2)
    first = spur.sideband(spur.zero_crossings(time, positive, negative), F0, FM, 4e-9, 8, PATTERN)
    second = spur.sideband(spur.zero_crossings(time, positive2, negative2), F0, FM, 4e-9, 8, PATTERN)

    difference = abs(second.amplitude - first.amplitude)
    print("difference of two modulations 90 degrees apart: %.4e rad" % difference)
    assert difference == pytest.approx(np.sqrt(2) * 3e-3, rel=0.05)


def test_worst_sum_adds_magnitudes_in_both_orders():
    first = spur.Sideband(FM, 1e-3 + 1e-3j, 480, F0)
    second = spur.Sideband(FM, -3e-3j, 480, F0)

    for a, b in ((first, second), (second, first)):
        total = spur.worst_sum(a, b)
        print("worst sum %.4e rad" % total.peak_rad)
        assert total.peak_rad == pytest.approx(np.sqrt(2) * 1e-3 + 3e-3)
        # Two equal sidebands in the worst phase read 6.02 dB above one
        assert spur.worst_sum(a, a).dbc(2) - a.dbc(2) == pytest.approx(6.02, abs=0.01)


def test_worst_sum_refuses_mixed_or_no_sidebands():
    with pytest.raises(MeasureError):
        spur.worst_sum(spur.Sideband(FM, 1e-3, 480), spur.Sideband(FM / 2, 1e-3, 480))
    with pytest.raises(MeasureError):
        spur.worst_sum()
    with pytest.raises(MeasureError):
        spur.Sideband(FM, 1e-3, 480) - spur.Sideband(FM / 2, 1e-3, 480)


def test_windows_whole_periods_apart_subtract_to_the_added_modulation():
    # A quadrature modulation of 2e-3 rad switched on at 24 ns, read from 28 ns
    time, positive, negative = modulated(3e-3, added=2e-3, added_from=24e-9, stop=48e-9)
    crossings = spur.zero_crossings(time, positive, negative)

    clean = spur.sideband(crossings, F0, FM, 4e-9, 4, PATTERN)
    rippled = spur.sideband(crossings, F0, FM, 28e-9, 4, PATTERN)
    own = rippled - clean

    print("clean %.4e rad, rippled %.4e rad, added part %.4e rad"
          % (clean.peak_rad, rippled.peak_rad, own.peak_rad))
    assert own.peak_rad == pytest.approx(2e-3, rel=0.03)
    assert rippled.peak_rad == pytest.approx(np.hypot(3e-3, 2e-3), rel=0.03)


@pytest.mark.parametrize("drift", [2e13, -2e13])
def test_drift_is_read_with_its_sign_and_kept_out_of_the_sideband(drift):
    # 0.2 MHz a ns, so 2 MHz over 10 ns
    time, positive, negative = modulated(3e-3, drift=drift, offset=1e6)
    crossings = spur.zero_crossings(time, positive, negative)

    found = spur.sideband(crossings, F0, FM, 4e-9, 6, PATTERN)
    change = spur.frequency_drift(crossings, F0, 4e-9, 10e-9, 8e-9)

    print("drift %.3g Hz/s read %.3g Hz/s, %.4f MHz over 10 ns, %.2f dBc"
          % (drift, found.drift, change / 1e6, found.dbc(2)))
    assert found.drift == pytest.approx(drift, rel=0.02)
    assert change == pytest.approx(drift * 10e-9, rel=0.02)
    assert abs(found.dbc(2) - expected_dbc(3e-3, 2)) < 0.3
    # Mean over the window, centred at 16 ns
    assert found.carrier == pytest.approx(F0 + 1e6 + drift * 16e-9, abs=5e3)


def test_mean_frequency_of_a_modulated_tank():
    time, positive, negative = modulated(0.03, offset=-1.5e6, half=0.01)
    crossings = spur.zero_crossings(time, positive, negative)

    for start in (4e-9, 5.3e-9, 17e-9):
        found = spur.mean_frequency(crossings, F0, start, 8e-9)
        print("mean frequency from %.1f ns: %.6f GHz" % (start * 1e9, found / 1e9))
        assert found == pytest.approx(F0 - 1.5e6, abs=2e3)


def test_mean_frequency_outside_the_record_fails():
    time, positive, negative = modulated(3e-3, stop=20e-9)
    crossings = spur.zero_crossings(time, positive, negative)

    with pytest.raises(MeasureError):
        spur.mean_frequency(crossings, F0, 15e-9, 8e-9)
    with pytest.raises(MeasureError):
        spur.frequency_drift(crossings, F0, 4e-9, 10e-9, 8e-9)
    with pytest.raises(MeasureError):
        spur.mean_frequency(np.delete(crossings, 100), F0, 1e-9, 8e-9)


# Control voltage through the oscillator's gain

KVCO = 400e6


def control(ripple, theta=0.4, half=0.0, drift=0.0, stop=60e-9, step=5e-12, seed=2):
    """vctrl with a 250 MHz ripple, a 125 MHz ripple, a slope and 250 MHz gate pulses."""
    time = uneven_time(stop, step, seed)
    pulses = 1e-3 * ((time * FM) % 1 < 0.1)
    value = (0.6 + drift * time + ripple * np.cos(2 * np.pi * FM * time + theta)
             + half * np.cos(np.pi * FM * time) + pulses)
    return time, value


def pulse_term(periods=1):
    # The 250 MHz term of a 1 mV pulse 0.1 of the period wide
    return 2e-3 * np.sin(np.pi * 0.1) / np.pi


def test_control_ripple_gives_its_known_sideband():
    time, value = control(0.0)
    bare = spur.control_sideband(time, value, KVCO, FM, 8e-9, 10, PATTERN)

    # The pulses alone: phase peak Kvco * V / fm
    print("pulses: %.4e rad against %.4e rad" % (bare.peak_rad, KVCO * pulse_term() / FM))
    assert bare.peak_rad == pytest.approx(KVCO * pulse_term() / FM, rel=0.01)

    # A ripple in phase with the pulses' term adds to it
    time, value = control(1e-3, theta=-np.pi * 0.1)
    found = spur.control_sideband(time, value, KVCO, FM, 8e-9, 10, PATTERN)
    beta = KVCO * (1e-3 + pulse_term()) / FM
    print("ripple and pulses: %.4e rad, %.2f dBc against %.2f dBc"
          % (found.peak_rad, found.dbc(2), expected_dbc(beta, 2)))
    assert found.dbc(2) == pytest.approx(expected_dbc(beta, 2), abs=0.1)
    assert found.points == 10 * spur.CONTROL_SAMPLES


def test_control_half_rate_line_and_slope_are_kept_apart():
    time, value = control(0.0, half=2e-4, drift=1e5)
    main = spur.control_sideband(time, value, KVCO, FM, 8e-9, 10, PATTERN)
    half = spur.control_sideband(time, value, KVCO, FM / 2, 8e-9, 5, PATTERN)

    print("250 MHz %.4e rad, 125 MHz %.4e rad" % (main.peak_rad, half.peak_rad))
    assert main.peak_rad == pytest.approx(KVCO * pulse_term() / FM, rel=0.02)
    assert half.peak_rad == pytest.approx(KVCO * 2e-4 / (FM / 2), rel=0.02)


def test_control_and_tank_readings_agree():
    # An oscillator whose frequency follows the control: both readings give one sideband
    time, value = control(5e-4, half=1e-4, step=1e-12, stop=48e-9)
    phase = 2 * np.pi * np.concatenate(
        [[0.0], np.cumsum(np.diff(time) * KVCO * (value[1:] + value[:-1] - 1.2) / 2)])
    wave = 0.5 * np.sin(2 * np.pi * F0 * time + phase)
    crossings = spur.zero_crossings(time, 0.6 + wave / 2, 0.6 - wave / 2)

    for modulation, periods in ((FM, 8), (FM / 2, 4)):
        tank = spur.sideband(crossings, F0, modulation, 8e-9, periods, PATTERN)
        driven = spur.control_sideband(time, value, KVCO, modulation, 8e-9, periods, PATTERN)
        print("%.0f MHz: tank %.4e rad, control %.4e rad, difference %.2e rad"
              % (modulation / 1e6, tank.peak_rad, driven.peak_rad,
                 abs(tank.amplitude - driven.amplitude)))
        assert abs(tank.amplitude - driven.amplitude) < 0.02 * tank.peak_rad


@pytest.mark.parametrize("start, periods", [(50e-9, 10), (-1e-9, 4), (8e-9, 7.5)])
def test_control_window_outside_the_record_or_broken_fails(start, periods):
    time, value = control(1e-3)
    with pytest.raises(MeasureError):
        spur.control_sideband(time, value, KVCO, FM, start, periods, PATTERN)


def test_control_with_bad_samples_or_gain_fails():
    time, value = control(1e-3)
    with pytest.raises(MeasureError):
        spur.control_sideband(time, value, -KVCO, FM, 8e-9, 10, PATTERN)
    garbled = value.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        spur.control_sideband(time, garbled, KVCO, FM, 8e-9, 10, PATTERN)
    with pytest.raises(MeasureError):
        spur.control_sideband(time[:-5], value, KVCO, FM, 8e-9, 10, PATTERN)


def test_missing_crossing_fails():
    time, positive, negative = modulated(3e-3)
    crossings = spur.zero_crossings(time, positive, negative)
    gapped = np.delete(crossings, 300)

    with pytest.raises(MeasureError):
        spur.sideband(gapped, F0, FM, 4e-9, 8, PATTERN)


def test_wrong_carrier_fails():
    time, positive, negative = modulated(3e-3, offset=-3e9)
    crossings = spur.zero_crossings(time, positive, negative)

    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 8, PATTERN)


def test_short_record_fails():
    time, positive, negative = modulated(3e-3, stop=20e-9)
    crossings = spur.zero_crossings(time, positive, negative)

    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 8, PATTERN)


def test_still_tank_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError):
        spur.zero_crossings(time, 0.6 + 0 * time, 0.5 + 0 * time)


def test_broken_window_fails():
    time, positive, negative = modulated(3e-3)
    crossings = spur.zero_crossings(time, positive, negative)
    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 7.5 + 1 / 60, PATTERN)


def test_modulation_of_zero_has_no_dbc():
    with pytest.raises(MeasureError):
        spur.Sideband(FM, 0j, 480, F0).dbc(2)


# Raw files through the bench's reader

VARIABLES = [("time", "time"), ("v(xcore.tp)", "voltage"), ("v(xcore.tn)", "voltage")]


def write_raw(path, beta, points=None, binary=True):
    time, positive, negative = modulated(beta)
    path.write_bytes(raw_bytes(VARIABLES, [time, positive, negative], binary, points=points))
    return path


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_bench_reads_the_sideband_from_a_raw_file(tmp_path, binary):
    raw = read_raw(write_raw(tmp_path / "spur.raw", 3e-3, binary=binary))

    found = spurbench.phase_spur(raw, 4e-9, 8)

    print("raw file: %.2f dBc against %.2f dBc" % (found.dbc(2), expected_dbc(3e-3, 2)))
    assert abs(found.dbc(2) - expected_dbc(3e-3, 2)) < 0.5


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "spur.raw", 3e-3)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])

    with pytest.raises(RawFileError):
        spurbench.phase_spur(read_raw(path), 4e-9, 8)


def test_raw_file_cut_at_half_its_points_fails(tmp_path):
    # A header that claims half the points gives a record too short for the window
    time, _, _ = modulated(3e-3)
    path = write_raw(tmp_path / "spur.raw", 3e-3, points=time.size // 2)

    with pytest.raises((RawFileError, MeasureError)):
        spurbench.phase_spur(read_raw(path), 4e-9, 8)


def test_garbled_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "spur.raw", 3e-3, binary=False)
    text = path.read_bytes().replace(b"No. Points:", b"No. Pints:")
    path.write_bytes(text)

    with pytest.raises(RawFileError):
        spurbench.phase_spur(read_raw(path), 4e-9, 8)


def test_raw_file_without_the_tank_fails(tmp_path):
    time, positive, _ = modulated(3e-3)
    path = tmp_path / "spur.raw"
    path.write_bytes(raw_bytes(VARIABLES[:2], [time, positive]))

    with pytest.raises(KeyError):
        spurbench.phase_spur(read_raw(path), 4e-9, 8)


# Sampling edges and gate pulses

def timing_record(cycles=6, delay=250e-12, alternation=2e-12, pulse_delay=1.1e-9,
                  width=0.4e-9, vdd=1.2):
    """ref, clks and pulse as piecewise-linear edges of 20 ps, every other sample late."""
    time = np.arange(0, (cycles + 1) * 4e-9, 1e-12)
    ref = np.zeros_like(time)
    clks = np.full_like(time, vdd)
    pulse = np.zeros_like(time)
    for k in range(cycles + 1):
        edge = 1e-9 + k * 4e-9
        sample = edge + delay + (alternation if k % 2 else 0.0)
        ref += vdd * np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * (time < edge + 2e-9)
        clks -= vdd * np.clip((time - sample) / 20e-12 + 0.5, 0, 1) * (time < sample + 1e-9)
        begin = sample + pulse_delay
        pulse += vdd * (np.clip((time - begin) / 20e-12 + 0.5, 0, 1)
                        - np.clip((time - begin - width) / 20e-12 + 0.5, 0, 1))
    return {"time": time, "v(ref)": ref, "v(xcore.clks)": clks, "v(xcore.pulse)": pulse}


def test_sampling_timing_is_the_mean_over_pairs_of_cycles():
    raw = timing_record()

    (delay, pulse_delay, width), ref, samples = spurbench.sampling_timing(raw, 1.2, 0.5e-9,
                                                                         24.5e-9)

    print("sampling %.2f ps after ref, pulse %.1f ps later, %.1f ps wide, %d edges"
          % (delay * 1e12, pulse_delay * 1e12, width * 1e12, ref.size))
    assert ref.size == 6
    assert delay == pytest.approx(251e-12, abs=0.05e-12)
    assert pulse_delay == pytest.approx(1.1e-9, abs=0.1e-12)
    assert width == pytest.approx(0.4e-9, abs=0.1e-12)
    assert np.allclose(samples - ref, [250e-12, 252e-12] * 3, atol=0.05e-12)


def test_sampling_timing_without_a_following_edge_fails():
    raw = timing_record()
    raw["v(xcore.clks)"] = np.where(raw["time"] > 15e-9, 1.2, raw["v(xcore.clks)"])

    with pytest.raises(SystemExit):
        spurbench.sampling_timing(raw, 1.2, 0.5e-9, 24.5e-9)
    with pytest.raises(SystemExit):
        spurbench.sampling_timing(timing_record(), 1.2, 30e-9, 40e-9)


class Crossings:
    """Stands in for the bench's lock crossings."""

    def __init__(self, times):
        self.times = times

    def crossings(self, raw):
        return self.times


@pytest.mark.parametrize("lag", [12e-12, -20e-12])
def test_sample_lag_is_folded_about_the_lock_crossing(lag):
    period = 1 / F0
    lock = np.arange(1, 2000) * period
    samples = np.array([300, 330, 360]) * period + lag

    found = spurbench.sample_lag(Crossings(lock), None, samples)

    print("lag %.1f ps read %.3f ps" % (lag * 1e12, found * 1e12))
    assert found == pytest.approx(lag, abs=1e-15)
    with pytest.raises(SystemExit):
        spurbench.sample_lag(Crossings(lock[500:]), None, samples)
