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


def expected_dbc(beta, division):
    beta = beta / division
    return 20 * np.log10(jv(1, beta) / jv(0, beta))


def modulated(beta, theta=0.3, offset=0.0, half=0.0, stop=40e-9, step=1e-12, seed=1,
              amplitude=0.5):
    """Tank pair with phase modulation beta at 250 MHz and half at 125 MHz, uneven steps."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(1.6 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    phase = (2 * np.pi * (F0 + offset) * time + beta * np.sin(2 * np.pi * FM * time + theta)
             + half * np.sin(np.pi * FM * time + 1.1) + 0.2)
    # A second harmonic keeps the zero crossings off the sine's inflection
    wave = amplitude * (np.sin(phase) + 0.1 * np.sin(2 * phase + 0.4))
    return time, 0.6 + wave / 2, 0.6 - wave / 2


@pytest.mark.parametrize("beta", [0.03, 3e-3, 3e-4])
def test_sideband_reads_a_known_modulation(beta):
    time, positive, negative = modulated(beta)
    crossings = spur.zero_crossings(time, positive, negative)

    found = spur.sideband(crossings, F0, FM, 4e-9, 8)

    print("beta %.1e rad: read %.4e rad, %.2f dBc against %.2f dBc"
          % (beta, found.peak_rad, found.dbc(2), expected_dbc(beta, 2)))
    assert found.crossings == 8 * 60
    assert abs(found.dbc(2) - expected_dbc(beta, 2)) < 0.5
    assert abs(found.dbc(1) - found.dbc(2) - 6.02) < 0.05


def test_frequency_offset_and_half_rate_are_kept_apart():
    time, positive, negative = modulated(3e-3, offset=2e6, half=1e-2)
    crossings = spur.zero_crossings(time, positive, negative)

    main = spur.sideband(crossings, F0, FM, 4e-9, 8)
    half = spur.sideband(crossings, F0, FM / 2, 4e-9, 4)

    print("250 MHz %.2f dBc, 125 MHz %.2f dBc, carrier %.4f GHz"
          % (main.dbc(2), half.dbc(2), main.carrier / 1e9))
    assert abs(main.dbc(2) - expected_dbc(3e-3, 2)) < 0.5
    assert abs(half.dbc(2) - expected_dbc(1e-2, 2)) < 0.5
    assert abs(main.carrier - (F0 + 2e6)) < 2e3


def test_phase_of_the_sideband_follows_the_modulation():
    # Two windows of one run differ only by the added part, so their difference reads it
    time, positive, negative = modulated(3e-3, theta=0.0)
    _, positive2, negative2 = modulated(3e-3, theta=np.pi / 2)
    first = spur.sideband(spur.zero_crossings(time, positive, negative), F0, FM, 4e-9, 8)
    second = spur.sideband(spur.zero_crossings(time, positive2, negative2), F0, FM, 4e-9, 8)

    difference = abs(second.amplitude - first.amplitude)
    print("difference of two modulations 90 degrees apart: %.4e rad" % difference)
    assert difference == pytest.approx(np.sqrt(2) * 3e-3, rel=0.05)


def test_worst_sum_adds_magnitudes_in_both_orders():
    first = spur.Sideband(FM, 1e-3 + 1e-3j, 480, F0)
    second = spur.Sideband(FM, -3e-3j, 480, F0)

    for a, b in ((first, second), (second, first)):
        total = spurbench.worst_sum(a, b)
        assert total.peak_rad == pytest.approx(np.sqrt(2) * 1e-3 + 3e-3)


def test_missing_crossing_fails():
    time, positive, negative = modulated(3e-3)
    crossings = spur.zero_crossings(time, positive, negative)
    gapped = np.delete(crossings, 300)

    with pytest.raises(MeasureError):
        spur.sideband(gapped, F0, FM, 4e-9, 8)


def test_wrong_carrier_fails():
    time, positive, negative = modulated(3e-3, offset=-1e9)
    crossings = spur.zero_crossings(time, positive, negative)

    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 8)


def test_short_record_fails():
    time, positive, negative = modulated(3e-3, stop=20e-9)
    crossings = spur.zero_crossings(time, positive, negative)

    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 8)


def test_still_tank_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError):
        spur.zero_crossings(time, 0.6 + 0 * time, 0.5 + 0 * time)


def test_broken_window_fails():
    time, positive, negative = modulated(3e-3)
    crossings = spur.zero_crossings(time, positive, negative)
    with pytest.raises(MeasureError):
        spur.sideband(crossings, F0, FM, 4e-9, 7.5 + 1 / 60)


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
