# Detector figures

import numpy as np
import pytest

from lepod import detector, pdbench
from lepod.measure import MeasureError
from lepod.ports import PORTS


def test_wrapped_offsets_pick_the_nearest_crossing():
    print("offsets from crossings 100 ps apart")
    crossings = np.arange(10) * 100e-12
    samples = np.array([210e-12, 290e-12, 550e-12])
    offsets = detector.wrapped_offsets(samples, crossings, 100e-12)
    assert offsets == pytest.approx([10e-12, -10e-12, 50e-12], abs=1e-15)


def test_wrapped_offsets_reject_samples_outside_the_crossings():
    with pytest.raises(MeasureError):
        detector.wrapped_offsets([50e-12], [100e-12, 200e-12], 100e-12)
    with pytest.raises(MeasureError):
        detector.wrapped_offsets([150e-12], [100e-12], 100e-12)


def test_window_charges_integrate_a_known_pulse():
    print("charge of a 10 uA, 0.4 ns pulse")
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 1.4e-9), 10e-6, 0.0)
    charges = detector.window_charges(time, current, [0.5e-9, 2e-9], [1.9e-9, 3e-9])
    assert charges[0] == pytest.approx(4e-15, rel=1e-2)
    assert charges[1] == pytest.approx(0, abs=1e-20)


def test_window_charges_reject_a_window_past_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        detector.window_charges(time, np.zeros(11), [0.5e-9], [1.5e-9])


def characteristic(x, slope=-2.0, offset=0.3, knee=10.0):
    # linear near zero, compressing as tanh beyond the knee
    return offset + slope * knee * np.tanh(x / knee)


def test_linearity_finds_the_ten_percent_points_of_a_tanh():
    print("tanh characteristic: 10 % below linear where tanh(u)/u = 0.9")
    x = np.linspace(-20, 20, 81)
    line = detector.linearity(x, characteristic(x), 1.0, 0.10)
    # tanh(u)/u = 0.9 at u = 0.584
    assert line.slope == pytest.approx(-2.0, rel=1e-2)
    assert line.offset == pytest.approx(0.3, abs=1e-3)
    assert line.high == pytest.approx(5.84, abs=0.12)
    assert line.low == pytest.approx(-5.84, abs=0.12)
    assert line.half_range == pytest.approx(5.84, abs=0.12)


def test_linearity_takes_the_narrower_side_in_either_order():
    x = np.linspace(-20, 20, 81)
    y = np.where(x > 0, characteristic(x, knee=5.0), characteristic(x, knee=20.0))
    one = detector.linearity(x, y, 1.0, 0.10)
    two = detector.linearity(x[::-1], y[::-1], 1.0, 0.10)
    assert one.half_range == pytest.approx(2.92, abs=0.12)
    assert two.half_range == pytest.approx(one.half_range)
    assert -one.low > 2 * one.high


def test_linearity_fails_when_the_sweep_stays_linear():
    x = np.linspace(-5, 5, 11)
    with pytest.raises(MeasureError):
        detector.linearity(x, 3 * x, 1.0, 0.10)


def test_linearity_needs_points_near_zero():
    x = np.array([-10.0, -5.0, 5.0, 10.0])
    with pytest.raises(MeasureError):
        detector.linearity(x, x, 1.0, 0.10)


def test_zero_input_value_interpolates_and_needs_a_bracket():
    assert detector.zero_input_value([-0.1, 0.3], [-2.0, 6.0]) == pytest.approx(0.0)
    assert detector.zero_input_value([0.3, -0.1], [7.0, -1.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        detector.zero_input_value([0.1, 0.3], [1.0, 2.0])


def test_crossover_matches_the_integrator_limit():
    print("crossover of a loop whose filter is a bare capacitor above its zero")
    kpd, kvco, r, c1, c2 = 6e-6, 250e6, 2.7e3, 60e-12, 3e-12
    fc = detector.crossover(kpd, kvco, r, c1, c2)
    # Above the zero and below the pole the gain is Kpd R Kvco / f
    assert fc == pytest.approx(kpd * r * kvco, rel=0.15)
    doubled = detector.crossover(2 * kpd, kvco, r, c1, c2)
    assert doubled > 1.5 * fc
    with pytest.raises(MeasureError):
        detector.crossover(-kpd, kvco, r, c1, c2)


def test_hold_in_is_crossover_times_linear_phase():
    assert detector.hold_in(4e6, 0.5) == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        detector.hold_in(4e6, 0)


def test_bias_instance_follows_the_port_list():
    line = pdbench.bias_instance({"en": "vdd", "ib_gm": "ib_gm", "vdd": "vdd", "vss": "0"})
    words = line.split()
    ports = PORTS["bias"].split()
    assert words[0] == "xbias" and words[-1] == "bias"
    assert len(words) == len(ports) + 2
    assert words[1 + ports.index("ib_gm")] == "ib_gm"
    assert words[1 + ports.index("vss")] == "0"
    assert words[1 + ports.index("vmid")] == "bias_vmid"


def test_delays_land_each_sample_on_its_offset():
    print("delays for a 133 ps tank and a 200 ps sample delay")
    period = 133e-12
    targets = [(0.0, 1, 0.6, "settle"), (-3e-12, 2, 0.6, "gain"), (20e-12, 1, 0.3, "sweep")]
    for delay, (offset, code, level, _) in zip(pdbench.delays_for(targets, 200e-12, period),
                                                targets):
        assert delay[0] >= pdbench.LEAST_DELAY
        landed = (delay[0] + 200e-12 - pdbench.HELD_LAG - offset) % period
        assert min(landed, period - landed) == pytest.approx(0, abs=1e-15)
        assert delay[1:] == (code, level)


def test_schedule_covers_every_code_and_level():
    rows = pdbench.schedule_targets()
    gains = [row for row in rows if row[3] == "gain"]
    assert sorted({row[1] for row in gains}) == list(pdbench.CODES)
    for code in pdbench.CODES:
        signs = {np.sign(row[0]) for row in gains if row[1] == code}
        assert signs == {-1.0, 1.0}
    levels = {row[2] for row in rows if row[3] in ("gain", "offset")}
    assert levels == set(pdbench.OFFSET_LEVELS)


def test_table_steps_between_indices():
    text = pdbench.table("v(x)", [(0, 10.0), (1, 0.2), (2, 0.3)])
    values = [float(word) for word in text[len("pwl(v(x), "):-1].split(",")]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (-1, 10.0)
    assert (0.45, 10.0) in points and (0.55, 0.2) in points
    assert points[-1] == (3, 0.3)


def test_deviation_at_reads_a_tanh_at_both_sides():
    print("tanh deviation at u = 0.5 is 1 - tanh(0.5)/0.5")
    x = np.linspace(-20, 20, 161)
    expected = 1 - np.tanh(0.5) / 0.5
    assert detector.deviation_at(x, characteristic(x), 1.0, 5.0) == pytest.approx(expected, abs=0.01)
    lopsided = np.where(x > 0, characteristic(x, knee=5.0), characteristic(x))
    assert detector.deviation_at(x, lopsided, 1.0, 5.0) == pytest.approx(
        1 - np.tanh(1.0), abs=0.02)
    with pytest.raises(MeasureError):
        detector.deviation_at(x, characteristic(x), 1.0, 25.0)


# Hold droop

def held_record():
    # hp falls 4 mV/ns and hn rises 1 mV/ns from 0.2 V, sampled every 10 ps
    time = np.linspace(0, 4e-9, 401)
    return time, 0.2 - 4e6 * time, 0.2 + 1e6 * time


def test_hold_droop_reads_each_side_and_the_difference():
    print("droop over 0.8 ns of holds that fall 4 mV/ns and rise 1 mV/ns")
    time, positive, negative = held_record()
    side_p, side_n, difference = detector.hold_droop(time, positive, negative,
                                                     [0.1e-9, 2.1e-9], [0.9e-9, 2.9e-9])
    assert side_p == pytest.approx([-3.2e-3, -3.2e-3], abs=1e-9)
    assert side_n == pytest.approx([0.8e-3, 0.8e-3], abs=1e-9)
    assert difference == pytest.approx([-4.0e-3, -4.0e-3], abs=1e-9)


def test_hold_droop_of_a_still_hold_is_zero():
    time = np.linspace(0, 1e-9, 11)
    flat = np.full(11, 0.3)
    side_p, side_n, difference = detector.hold_droop(time, flat, flat, [0.2e-9], [0.75e-9])
    assert side_p[0] == side_n[0] == difference[0] == 0.0


@pytest.mark.parametrize("starts, stops", [([0.5e-9], [0.4e-9]), ([0.5e-9], [5e-9]),
                                           ([-1e-9], [0.5e-9]), ([], [])])
def test_hold_droop_rejects_bad_windows(starts, stops):
    time, positive, negative = held_record()
    with pytest.raises(MeasureError):
        detector.hold_droop(time, positive, negative, starts, stops)


def test_hold_droop_rejects_a_broken_record():
    time, positive, negative = held_record()
    with pytest.raises(MeasureError):
        detector.hold_droop(time, positive[:-1], negative, [0.1e-9], [0.9e-9])
    positive[50] = np.nan
    with pytest.raises(MeasureError):
        detector.hold_droop(time, positive, negative, [0.1e-9], [0.9e-9])


def test_cycles_read_the_droop_from_settling_to_the_pulse():
    print("a synthetic sweep: samples at 10 and 14 ns, pulse 0.9 to 1.3 ns later, hn drooping")
    period = 1 / 7.5e9
    time = np.arange(0, 20e-9, 1e-12)
    vdd = 1.2
    clks = np.where((time % 4e-9) < 2e-9, vdd, 0.0)
    since = (time % 4e-9) - 2e-9
    pulse = np.where((since > 0.9e-9) & (since < 1.3e-9), vdd, 0.0)
    phase = 2 * np.pi * time / period
    hn = 0.3 - np.where(since > 0, 2e6 * since, 0.0)
    raw = {"time": time, "v(clks)": clks, "v(pulse)": pulse, "v(tp)": 0.6 + 0.4 * np.sin(phase),
           "v(tn)": 0.6 - 0.4 * np.sin(phase), "v(hp)": np.full(time.size, 0.3), "v(hn)": hn,
           "i(vout)": np.zeros(time.size)}
    offsets, starts, widths, held, charges, common, droop = pdbench.cycles(raw, period)
    assert offsets.size == 2
    assert starts == pytest.approx(0.9e-9, abs=2e-12)
    assert widths == pytest.approx(0.4e-9, abs=2e-12)
    # hn falls 2 mV/ns from the sampling edge; read from 0.1 ns to the pulse at 0.9 ns
    assert droop[:, 0] == pytest.approx(0.0, abs=1e-9)
    assert droop[:, 1] == pytest.approx(-1.6e-3, abs=1e-5)
    assert droop[:, 2] == pytest.approx(1.6e-3, abs=1e-5)
    assert common == pytest.approx(0.3 - 0.5 * 2e6 * 1.1e-9, abs=1e-5)


def test_switch_trough_takes_the_lower_node_after_the_first_edge():
    time = np.linspace(0, 20e-9, 2001)
    xp = 0.3 + 0.2 * np.sin(2 * np.pi * time / 1e-9)
    xn = np.where(time < pdbench.FIRST_EDGE, -0.5, 0.3 - 0.25 * np.sin(2 * np.pi * time / 1e-9))
    raw = {"time": time, "v(xsampler.xp)": xp, "v(xsampler.xn)": xn}
    assert pdbench.switch_trough(raw) == pytest.approx(0.05, abs=1e-3)


def test_held_lag_corrects_for_late_edges_and_the_held_zero():
    print("edges land 4 ps late and the held input crosses zero 15 ps after lock")
    intended = np.array([-6, 0, 6, 12, 18, 24, 30]) * 1e-12
    landed = intended + 4e-12
    held = -0.03 * (landed - 15e-12) * 1e12
    assert pdbench.held_lag(intended, landed, held) == pytest.approx(11e-12, abs=1e-15)
    on_time = -0.06 * (intended - 15e-12) * 1e12
    assert pdbench.held_lag(intended, intended, on_time) == pytest.approx(15e-12, abs=1e-15)


def test_held_lag_fails_clearly_without_a_crossing():
    intended = np.array([0, 6, 12]) * 1e-12
    with pytest.raises(SystemExit, match="does not cross zero"):
        pdbench.held_lag(intended, intended, [0.3, 0.2, 0.1])
