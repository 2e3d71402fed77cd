# Loop bench placement from the block runs

from types import SimpleNamespace

import numpy as np
import pytest

from lepod.loopbench import (REF_START, WarmUp, corner_lock_lag, enable_aim, place, placed,
                             step_agreement)
from lepod.model import LoopState, LoopValues, step_response
from lepod.modelbench import Share

PERIOD = 1 / 7.5e9


def values(slope_sign, zero=0.0):
    held = np.linspace(-0.6, 0.6, 13)
    charge = slope_sign * 4e-15 * (held - zero) / 0.3
    return LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.5, gm_s=0, pulse_s=0.4e-9,
                      pulse_delay_s=0.5e-9, held_v=held, charge_c=charge)


def test_rising_charge_locks_where_the_held_input_falls():
    # The held input falls through zero half a period after its rising zero, which lies
    # 0.5 rad after the rising crossing; the lock crossing is the falling one
    lag = corner_lock_lag(Share(gain=0.5, zero=0.5, offset=0.0, swing=1.0), values(1.0))
    assert lag == pytest.approx(0.5 / (2 * np.pi) * PERIOD, rel=1e-9)


def test_falling_charge_locks_where_the_held_input_rises():
    lag = corner_lock_lag(Share(gain=0.5, zero=0.5, offset=0.0, swing=1.0), values(-1.0))
    assert lag == pytest.approx((0.5 / (2 * np.pi) - 0.5) * PERIOD, rel=1e-9)


def test_detector_offset_moves_the_lag():
    # A zero at +0.1 V of a 0.5 V sampled sine lies arcsin(0.2) before the falling zero
    lag = corner_lock_lag(Share(gain=0.5, zero=0.5, offset=0.0, swing=1.0), values(1.0, zero=0.1))
    assert lag == pytest.approx((0.5 - np.arcsin(0.2)) / (2 * np.pi) * PERIOD, rel=1e-6)


def stepped(values, step=10e-12, lock=3e-12, cycles=60, vctrl=-1e-3, zero=-0.2e-3):
    """Errors that the model gives after a reference step, from a state at the step edge."""
    state = LoopState(phase_s=step, vctrl_v=vctrl, zero_v=zero)
    return step_response(values, cycles, state) + lock, lock


def test_model_from_its_own_step_agrees_exactly():
    print("model against its own response to a 10 ps step")
    loop = values(1.0)
    errors, lock = stepped(loop)
    difference, model = step_agreement(loop, errors, lock, [-1e-3], [-0.2e-3])
    assert difference == pytest.approx(0, abs=1e-9)
    np.testing.assert_allclose(model, errors, atol=1e-18)


@pytest.mark.parametrize("bump", [2e-12, -2e-12])
def test_largest_difference_is_a_share_of_the_step(bump):
    loop = values(1.0)
    errors, lock = stepped(loop)
    errors[20] += bump
    difference, _ = step_agreement(loop, errors, lock, [-1e-3], [-0.2e-3])
    print("a %+.0f ps bump reads %.1f %%" % (bump * 1e12, difference))
    assert difference == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_a_loop_of_another_gain_disagrees(gain):
    loop = values(1.0)
    other = values(1.0)
    other.kvco_hz_per_v *= gain
    errors, lock = stepped(other)
    difference, _ = step_agreement(loop, errors, lock, [-1e-3], [-0.2e-3])
    print("Kvco times %.1f: %.1f %% of the step" % (gain, difference))
    assert difference > 20


@pytest.mark.parametrize("target, frequency, shift", [
    (5e-12, 7.5e9, 3e-12),
    (-60e-12, 7.5e9, -62e-12),
    (70e-12, 7.5e9, 68e-12 - PERIOD),
    (5e-12, 7.5e9 + 0.5e6, 3e-12 - 60e-9 * 0.5e6 / 7.5e9),
], ids=["near", "below", "wrapped", "faster"])
def test_place_puts_the_enable_edge_on_target(target, frequency, shift):
    warm = WarmUp(vctrl=0.5, raw={}, enable=60e-9, frequency=7.5e9, drift=0, swing=1,
                  common=0.6, error=2e-12)
    delay = place(warm, target, frequency, PERIOD)
    print("target %.1f ps at %.4f GHz: shift %.2f ps" % (target * 1e12, frequency / 1e9,
                                                          (delay - REF_START) * 1e12))
    assert delay - REF_START == pytest.approx(shift, abs=1e-16)


@pytest.mark.parametrize("offset, enable_offset, start_offset, aim", [
    (6e-12, 4.31e-12, 2.50e-12, 7.81e-12),     # gm cell's start pulled the phase down
    (-6e-12, -6.35e-12, -7.62e-12, -4.73e-12),  # the same pull from below
    (6e-12, 6.0e-12, 6.0e-12, 6.0e-12),         # no start charge
])
def test_enable_aim_makes_up_the_start(offset, enable_offset, start_offset, aim):
    assert enable_aim(offset, enable_offset, start_offset) == pytest.approx(aim, abs=1e-18)


@pytest.mark.parametrize("start, offset, expected", [
    (6.98e-12, 6e-12, True),     # tt's run from above in CI's run of 825a12e
    (2.50e-12, 6e-12, False),    # ff_cold's first run from above: too near to judge
    (-6.58e-12, 6e-12, False),   # landed on the wrong side
    (-7.36e-12, -6e-12, True),   # ff_cold's run from below
    (16e-12, 6e-12, False),      # placed far past its aim
])
def test_placed_needs_the_aimed_side_and_distance(start, offset, expected):
    run = SimpleNamespace(approach=SimpleNamespace(start_offset=start))
    assert placed(run, offset) == expected
