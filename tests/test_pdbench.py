# Phase-detector bench band search tests

import pytest

from lepod import pdbench
from lepod.vcobench import BenchError, log_cpu

KVCO = 200e6


# Control voltage at 7.5 GHz

def test_lock_control_on_a_rising_line():
    print("7.48 GHz at 0.6 V and 200 MHz/V reach 7.5 GHz at 0.7 V")
    assert pdbench.lock_control(7.48e9, KVCO) == pytest.approx(0.7)
    assert pdbench.lock_control(7.52e9, KVCO) == pytest.approx(0.5)


@pytest.mark.parametrize("frequency, kvco", [(7.5e9, -KVCO), (7.5e9, 0.0),
                                             (float("nan"), KVCO), (7.5e9, float("nan"))])
def test_lock_control_needs_a_rising_band(frequency, kvco):
    with pytest.raises(SystemExit):
        pdbench.lock_control(frequency, kvco)


# Band steps

def test_band_inside_the_window_is_kept():
    print("a 7.5 GHz point at 0.35, 0.5 or 0.65 V keeps the band")
    for vctrl in (0.35, 0.5, 0.65):
        assert pdbench.next_band(8, vctrl, KVCO) is None


@pytest.mark.parametrize("vctrl, band", [(0.2, 7), (0.0, 6), (0.8, 9), (1.0, 10)])
def test_band_steps_toward_the_window(vctrl, band):
    print("a point below the window means a fast band, so the code falls, and the reverse")
    assert pdbench.next_band(8, vctrl, KVCO) == band


def test_band_steps_at_least_one():
    print("a point just outside the window still moves the band by one")
    assert pdbench.next_band(8, 0.66, KVCO) == 9
    assert pdbench.next_band(8, 0.34, KVCO) == 7


@pytest.mark.parametrize("band, vctrl", [(15, 0.9), (0, 0.1)])
def test_band_beyond_the_end_fails(band, vctrl):
    with pytest.raises(SystemExit):
        pdbench.next_band(band, vctrl, KVCO)


def test_band_step_needs_its_inputs():
    with pytest.raises(SystemExit):
        pdbench.next_band(8, float("nan"), KVCO)
    with pytest.raises(SystemExit):
        pdbench.next_band(8, 0.9, -KVCO)


# CPU from a log

def test_log_cpu_takes_the_last_report(tmp_path):
    print("the last analysis time of a deck is its whole CPU")
    path = tmp_path / "run.log"
    path.write_text("Total analysis time (seconds) = 12.5\n"
                    "Total analysis time (seconds) = 40.25\n")
    assert log_cpu(path) == pytest.approx(40.25)


def test_log_cpu_without_a_report_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("no analysis\n")
    with pytest.raises(BenchError):
        log_cpu(path)
    with pytest.raises(FileNotFoundError):
        log_cpu(tmp_path / "missing.log")
