# Power bench reader tests

import numpy as np
import pytest

from lepod import powerbench
from lepod.rawfile import RawFileError, read_raw
from test_rawfile import raw_bytes

SUPPLIES = ["vdd_vco", "vdd_bias"]


def currents_raw(tmp_path, points=None):
    # Uneven steps: dense where the vco current pulses high, so a plain mean of samples reads high
    time = np.concatenate([np.linspace(0, 1e-9, 11)[:-1], np.linspace(1e-9, 2e-9, 101)[:-1],
                           np.linspace(2e-9, 4e-9, 21)])
    vco = np.where((time >= 1e-9) & (time < 2e-9), 8e-3, 4e-3)
    bias = np.full_like(time, 0.75e-3)
    variables = [("time", "time"), ("i(vsense_vco)", "current"), ("i(vsense_bias)", "current")]
    path = tmp_path / "power.raw"
    path.write_bytes(raw_bytes(variables, [time, vco, bias], points=points))
    return path


def test_sense_sources_feed_each_block_from_vdd():
    assert powerbench.sense_lines(SUPPLIES) == ["vsense_vco vdd vdd_vco 0",
                                                "vsense_bias vdd vdd_bias 0"]


def test_block_currents_are_time_averages(tmp_path):
    raw = read_raw(currents_raw(tmp_path))

    currents = powerbench.block_currents(raw, SUPPLIES, 0.0, 4e-9)

    print("vco %.4f mA, bias %.4f mA" % (currents["vco"] * 1e3, currents["bias"] * 1e3))
    assert set(currents) == {"vco", "bias"}
    # 8 mA for 1 ns and 4 mA for 3 ns, with the step between samples shared by both levels
    assert currents["vco"] == pytest.approx(5e-3, rel=0.02)
    assert currents["bias"] == pytest.approx(0.75e-3, rel=1e-9)


def test_missing_block_current_fails(tmp_path):
    raw = read_raw(currents_raw(tmp_path))
    with pytest.raises(KeyError):
        powerbench.block_currents(raw, SUPPLIES + ["vdd_cp"], 0.0, 4e-9)


def test_window_outside_the_run_fails(tmp_path):
    raw = read_raw(currents_raw(tmp_path))
    with pytest.raises(ValueError):
        powerbench.block_currents(raw, SUPPLIES, 0.0, 5e-9)


def test_truncated_power_raw_fails(tmp_path):
    path = currents_raw(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:-100])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_divided_counts_read_half_rate(tmp_path):
    time = np.linspace(0, 16e-9, 16001)
    phase = 2 * np.pi * 3.75e9 * time + 0.3
    variables = [("time", "time"), ("v(dp)", "voltage"), ("v(dn)", "voltage")]
    path = tmp_path / "div.raw"
    path.write_bytes(raw_bytes(variables, [time, np.sin(phase), -np.sin(phase)]))
    edges = np.array([1e-9, 5e-9, 9e-9, 13e-9])

    counts = powerbench.divided_counts(read_raw(path), edges, "v(dp)", "v(dn)")

    assert list(counts) == [15, 15, 15]
