# Loop model known answers

import pytest

from lepod.loopmodel import LoopValues, bandwidth_and_margin, settling_cycles, simulate


def nominal(**changes):
    values = dict(kvco_hz_per_v=213e6, amplitude_v=0.8, gm_s=0.1e-3, pulse_s=0.4e-9,
                  pulse_delay_s=0.5e-9)
    values.update(changes)
    return LoopValues(**values)


def test_detector_gain():
    # As * gm * Tp / Tref = 0.8 V * 0.1 mS * 0.1 = 8 uA/rad
    assert nominal().kpd_a_per_rad == pytest.approx(8e-6, rel=1e-9)


def test_unity_gain_far_above_zero():
    # With the zero far below and the pole far above, f_unity = Kpd * R * Kvco
    values = nominal(c1_f=1e-6, c2_f=1e-18, pulse_delay_s=0.0, pulse_s=1e-12)
    expected = values.kpd_a_per_rad * values.r_ohm * values.kvco_hz_per_v
    f_unity, margin = bandwidth_and_margin(values)
    assert f_unity == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(90.0, abs=1.0)


def test_gain_scales_bandwidth():
    low, _ = bandwidth_and_margin(nominal(gm_s=0.07e-3))
    high, _ = bandwidth_and_margin(nominal(gm_s=0.2e-3))
    assert 2.0 < high / low < 3.5


def test_nominal_loop_meets_plan():
    f_unity, margin = bandwidth_and_margin(nominal())
    assert 3.5e6 < f_unity < 5.5e6
    assert margin > 55.0


@pytest.mark.parametrize("start", [20e-12, -20e-12])
def test_step_settles_toward_zero_from_either_side(start):
    errors = simulate(nominal(), start, 200)
    assert errors[0] == pytest.approx(start)
    assert abs(errors[-1]) < 0.5e-12
    # the first correction reduces the error, so the sign of the loop is right
    assert abs(errors[3]) < abs(start)


def test_settling_grows_with_start_error():
    small = settling_cycles(nominal(), 10e-12)
    large = settling_cycles(nominal(), 20e-12)
    assert 20 < small < large < 200


def test_reversed_detector_locks_half_a_period_away():
    # With the gm sign swapped, the other zero crossing of the sine is the stable one
    errors = simulate(nominal(gm_s=-0.1e-3), 10e-12, 400)
    assert abs(errors[-1]) == pytest.approx(0.5 / 7.5e9, rel=0.01)


def test_current_limit_slows_a_large_step():
    free = settling_cycles(nominal(), 20e-12)
    limited = settling_cycles(nominal(current_limit_a=5e-6), 20e-12)
    assert limited > free
    errors = simulate(nominal(current_limit_a=5e-6), 20e-12, 2)
    # a limited first correction moves the phase less than the free one
    assert errors[1] > simulate(nominal(), 20e-12, 2)[1]
