# Sampling loop model, kept under its first name for the loop bench

from lepod.model import (LoopValues, bandwidth_and_margin, open_loop_gain, segment,
                         settling_cycles, simulate, state_space)

import numpy as np
from scipy.linalg import expm


@dataclass
class LoopValues:
    kvco_hz_per_v: float
    amplitude_v: float
    gm_s: float
    pulse_s: float
    pulse_delay_s: float
    r_ohm: float = 2.7e3
    c1_f: float = 60e-12
    c2_f: float = 3e-12
    f_ref_hz: float = 250e6
    n: int = 30
    current_limit_a: float = np.inf

    @property
    def f_vco_hz(self):
        return self.n * self.f_ref_hz

    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def kpd_a_per_rad(self):
        # Average pump current per radian of oscillator phase
        return self.amplitude_v * self.gm_s * self.pulse_s * self.f_ref_hz


def open_loop_gain(values, f_hz):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    r, c1, c2 = values.r_ohm, values.c1_f, values.c2_f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    kv = 2 * np.pi * values.kvco_hz_per_v
    delay = values.pulse_delay_s + values.pulse_s / 2
    return values.kpd_a_per_rad * impedance * kv / s * np.exp(-s * delay)


def bandwidth_and_margin(values):
    f = np.logspace(4, 9, 20001)
    gain = open_loop_gain(values, f)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError("open-loop gain has no unity crossing between 10 kHz and 1 GHz")
    k = below[0]
    # interpolate the crossing on log axes
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    f_unity = float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))
    phase = np.angle(open_loop_gain(values, f_unity), deg=True)
    return f_unity, float(180.0 + phase)


def segment(a_matrix, b_vector, duration):
    # Exact discrete step of dx/dt = A x + B i over one segment
    size = a_matrix.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a_matrix
    augmented[:size, size] = b_vector
    step = expm(augmented * duration)
    return step[:size, :size], step[:size, size]


def state_space(values):
    """Filter and oscillator as dx/dt = A x + B i, x = (C1 voltage, vctrl, phase in rad)."""
    r, c1, c2 = values.r_ohm, values.c1_f, values.c2_f
    kv = 2 * np.pi * values.kvco_hz_per_v
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0],
        [1 / (r * c2), -1 / (r * c2), 0.0],
        [0.0, kv, 0.0],
    ])
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def simulate(values, phase_error_s, cycles, vctrl_offset_v=0.0, sinusoidal=True):
    """Phase error at each reference edge, in seconds, positive when the oscillator leads."""
    w_vco = 2 * np.pi * values.f_vco_hz

    # state: C1 voltage, vctrl, phase (all as deviations from lock)
    a, b = state_space(values)
    before = segment(a, b, values.pulse_delay_s)
    during = segment(a, b, values.pulse_s)
    after = segment(a, b, values.t_ref_s - values.pulse_delay_s - values.pulse_s)

    state = np.array([vctrl_offset_v, vctrl_offset_v, phase_error_s * w_vco])
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = state[2] / w_vco
        sample = values.amplitude_v * (np.sin(state[2]) if sinusoidal else state[2])
        current = -np.clip(values.gm_s * sample, -values.current_limit_a, values.current_limit_a)
        state = before[0] @ state
        state = during[0] @ state + during[1] * current
        state = after[0] @ state
    return errors


def settling_cycles(values, phase_error_s, tolerance_s=1e-12, limit=2000):
    errors = simulate(values, phase_error_s, limit)
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance_s)[0]
    if outside.size and outside[-1] >= limit - 50:
        raise RuntimeError("loop estimate does not settle within %d cycles" % limit)
    return int(outside[-1] + 1) if outside.size else 0

__all__ = ["LoopValues", "bandwidth_and_margin", "open_loop_gain", "segment", "settling_cycles",
           "simulate", "state_space"]
