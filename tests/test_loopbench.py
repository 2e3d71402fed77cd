# Loop bench placement from the block runs

import numpy as np
import pytest

from lepod.loopbench import agreement, corner_lock_lag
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


def settling(values, first, start=20e-12, lock=3e-12, cycles=60):
    """Errors that the model gives from a state at edge first, after disturbed cycles before it."""
    state = LoopState(phase_s=start, vctrl_v=-5e-3, zero_v=-0.5e-3)
    tail = step_response(values, cycles - first, state) + lock
    head = np.linspace(30e-12, 25e-12, first) + lock
    vctrl = np.concatenate([np.zeros(first), [-5e-3], np.full(cycles - first - 1, np.nan)])
    zero = np.concatenate([np.zeros(first), [-0.5e-3], np.full(cycles - first - 1, np.nan)])
    return np.concatenate([head, tail]), lock, vctrl, zero


def test_model_from_its_own_state_agrees_exactly():
    print("model against its own response from the third edge")
    loop = values(1.0)
    errors, lock, vctrl, zero = settling(loop, 2)
    assert agreement(loop, errors, lock, vctrl, zero, first=2) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bump", [2e-12, -2e-12])
def test_largest_difference_is_a_share_of_the_error_at_the_first_edge(bump):
    loop = values(1.0)
    errors, lock, vctrl, zero = settling(loop, 2)
    errors[20] += bump
    assert agreement(loop, errors, lock, vctrl, zero, first=2) == pytest.approx(10.0, rel=1e-9)


def test_disturbed_first_cycles_count_only_from_the_start():
    loop = values(1.0)
    errors, lock, vctrl, zero = settling(loop, 2)
    zero[:] = np.where(np.isnan(zero), 0, zero)
    vctrl[:] = np.where(np.isnan(vctrl), 0, vctrl)
    assert agreement(loop, errors, lock, vctrl, zero, first=0) > 10
    assert agreement(loop, errors, lock, vctrl, zero, first=2) == pytest.approx(0, abs=1e-9)
