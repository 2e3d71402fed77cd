# Sampling loop model, kept under its first name for the loop bench

from lepod.model import (LoopValues, bandwidth_and_margin, characteristic_zero, open_loop_gain,
                         segment, settling_cycles, simulate, state_space)

__all__ = ["LoopValues", "bandwidth_and_margin", "characteristic_zero", "open_loop_gain",
           "segment", "settling_cycles", "simulate", "state_space"]
