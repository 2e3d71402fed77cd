# Loop bench placement from the block runs

import numpy as np
import pytest

from lepod.loopbench import corner_lock_lag
from lepod.model import LoopValues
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
