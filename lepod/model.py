# Phase-domain loop and noise model

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 100e6)


@dataclass
class LoopValues:
    """Loop parameters; phase is the oscillator's, in radians, and currents flow into vctrl.

    Without a measured characteristic the detector gives gm * amplitude * sin(phase) during the
    pulse, clipped at the current limit. With one, the charge of each pulse follows the measured
    charge against held input, and the held input is amplitude * sin(phase) about lock, with the
    sign that makes the loop hold there.

    The oscillator's tuning network loads vctrl with tuning_r_ohm in series with tuning_c_f,
    and Kvco acts on the voltage across that capacitor (vtune). Both at 0 leave the filter alone.
    """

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
    tuning_r_ohm: float = 0.0
    tuning_c_f: float = 0.0
    held_v: np.ndarray | None = field(default=None, repr=False)
    charge_c: np.ndarray | None = field(default=None, repr=False)

    def __post_init__(self):
        if (self.held_v is None) != (self.charge_c is None):
            raise ValueError("a characteristic needs both held inputs and charges")
        if self.held_v is not None:
            self.held_v = np.asarray(self.held_v, dtype=float)
            self.charge_c = np.asarray(self.charge_c, dtype=float)
            if self.held_v.shape != self.charge_c.shape or self.held_v.size < 3:
                raise ValueError("characteristic needs matching held inputs and charges, 3 or more")
            if not np.all(np.diff(self.held_v) > 0):
                raise ValueError("held inputs of the characteristic must increase")
            self._lock = characteristic_zero(self.held_v, self.charge_c)

    @property
    def f_vco_hz(self):
        return self.n * self.f_ref_hz

    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def delay_s(self):
        # Sampling edge to the middle of the gate pulse
        return self.pulse_delay_s + self.pulse_s / 2

    @property
    def kpd_a_per_rad(self):
        """Average current into the filter per radian of oscillator phase, at lock."""
        if self.held_v is None:
            return self.amplitude_v * self.gm_s * self.pulse_s * self.f_ref_hz
        held, slope, sign = self._lock
        angle = np.arcsin(np.clip(held / self.amplitude_v, -1, 1))
        return abs(slope) * self.amplitude_v * np.cos(angle) * self.f_ref_hz

    def pulse_current(self, phase_rad):
        """Current during the pulse for a phase error from lock, negative when the oscillator leads."""
        if self.held_v is None:
            sample = self.amplitude_v * np.sin(phase_rad)
            return -np.clip(self.gm_s * sample, -self.current_limit_a, self.current_limit_a)
        held, slope, sign = self._lock
        angle = np.arcsin(np.clip(held / self.amplitude_v, -1, 1))

        # The loop holds only where the held input falls as the oscillator leads if the charge
        # rises with it, so a lead reads the characteristic below the lock point, a lag above
        sample = self.amplitude_v * np.sin(angle - sign * phase_rad)
        return np.interp(sample, self.held_v, self.charge_c) / self.pulse_s


def detector_gain(held_v, charge_c, pulse_s):
    """gm at the characteristic's steepest point and its current limit, both during the pulse."""
    charge = np.asarray(charge_c, dtype=float)
    slope = np.gradient(charge, held_v)
    return float(np.max(np.abs(slope))) / pulse_s, float(np.max(np.abs(charge))) / pulse_s


def characteristic_zero(held_v, charge_c):
    """Held input where the charge crosses zero nearest 0 V, its slope and the slope's sign."""
    crossings = np.nonzero(np.sign(charge_c[:-1]) * np.sign(charge_c[1:]) <= 0)[0]
    crossings = [k for k in crossings if charge_c[k] != charge_c[k + 1]]
    if not crossings:
        raise ValueError("the detector's charge does not cross zero over its held inputs")
    zeros = []
    for k in crossings:
        fraction = charge_c[k] / (charge_c[k] - charge_c[k + 1])
        held = held_v[k] + fraction * (held_v[k + 1] - held_v[k])
        slope = (charge_c[k + 1] - charge_c[k]) / (held_v[k + 1] - held_v[k])
        zeros.append((abs(held), held, slope))
    _, held, slope = min(zeros)
    return held, slope, np.sign(slope)


def filter_impedance(values, f_hz):
    """R in series with C1, C2 across: vctrl per current in."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    r, c1, c2 = values.r_ohm, values.c1_f, values.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def tuning_impedance(values, f_hz):
    """Tuning network looking in from vctrl, infinite without its capacitor."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    if values.tuning_c_f == 0:
        return np.full(s.shape, np.inf, dtype=complex)
    return values.tuning_r_ohm + 1 / (s * values.tuning_c_f)


def tuning_transfer(values, f_hz):
    """vtune per vctrl."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return 1 / (1 + s * values.tuning_r_ohm * values.tuning_c_f)


def control_impedance(values, f_hz):
    """vctrl per current in: the filter in parallel with the tuning network."""
    filter_z = filter_impedance(values, f_hz)
    if values.tuning_c_f == 0:
        return filter_z
    tuning_z = tuning_impedance(values, f_hz)
    return filter_z * tuning_z / (filter_z + tuning_z)


def open_loop_gain(values, f_hz):
    """Continuous form Kpd * Z(s) * H(s) * Kvco / s * exp(-s * Td), H from vctrl to vtune."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    kv = 2 * np.pi * values.kvco_hz_per_v
    return (values.kpd_a_per_rad * control_impedance(values, f_hz)
            * tuning_transfer(values, f_hz) * kv / s * np.exp(-s * values.delay_s))


def state_space(values):
    """Filter and oscillator as dx/dt = A x + B i, x = (C1 voltage, vctrl, phase in rad[, vtune]).

    vtune is a fourth state when the tuning network has a resistor; without one its capacitor
    sits on vctrl beside C2.
    """
    r, c1, c2 = values.r_ohm, values.c1_f, values.c2_f
    kv = 2 * np.pi * values.kvco_hz_per_v
    r_tune, c_tune = values.tuning_r_ohm, values.tuning_c_f
    if r_tune == 0 or c_tune == 0:
        c2 = c2 + c_tune
        a = np.array([
            [-1 / (r * c1), 1 / (r * c1), 0.0],
            [1 / (r * c2), -1 / (r * c2), 0.0],
            [0.0, kv, 0.0],
        ])
        return a, np.array([0.0, 1 / c2, 0.0])

    # vctrl carries the filter and the network, Kvco acts on vtune
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
        [1 / (r * c2), -1 / (r * c2) - 1 / (r_tune * c2), 0.0, 1 / (r_tune * c2)],
        [0.0, 0.0, 0.0, kv],
        [0.0, 1 / (r_tune * c_tune), 0.0, -1 / (r_tune * c_tune)],
    ])
    return a, np.array([0.0, 1 / c2, 0.0, 0.0])


def initial_state(values, state, phase_rad):
    """State vector of a LoopState: vtune starts at vctrl unless given."""
    x = [state.zero_v, state.vctrl_v, phase_rad]
    if state_space(values)[0].shape[0] == 4:
        x.append(state.vctrl_v if state.vtune_v is None else state.vtune_v)
    return np.array(x, dtype=float)


def segment(a_matrix, b_vector, duration):
    # Exact discrete step of dx/dt = A x + B i over one segment
    size = a_matrix.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a_matrix
    augmented[:size, size] = b_vector
    step = expm(augmented * duration)
    return step[:size, :size], step[:size, size]


def cycle_map(values):
    """One reference cycle: x' = E x + F i for a pulse current i, and the three segments."""
    a, b = state_space(values)
    before = segment(a, b, values.pulse_delay_s)
    during = segment(a, b, values.pulse_s)
    after = segment(a, b, values.t_ref_s - values.pulse_delay_s - values.pulse_s)
    e = after[0] @ during[0] @ before[0]
    f = after[0] @ during[1]
    return e, f, (before, during, after)


def sampled_open_loop_gain(values, f_hz):
    """Discrete form: the linearised detector sampled once a reference cycle, z = exp(sT)."""
    e, f, _ = cycle_map(values)
    gain = values.kpd_a_per_rad * values.t_ref_s / values.pulse_s
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * values.t_ref_s)
    out = np.empty(z.shape, dtype=complex)
    for k, point in np.ndenumerate(z):
        out[k] = gain * np.linalg.solve(point * np.eye(e.shape[0]) - e, f)[2]
    return out


def unity_crossing(gain_function, values, f_low=1e4, f_high=None):
    """Frequency where |gain| falls through 1 and the phase margin there, in degrees."""
    f_high = f_high or values.f_ref_hz / 2
    f = np.logspace(np.log10(f_low), np.log10(f_high), 4001)
    magnitude = np.abs(gain_function(values, f))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError("open-loop gain has no unity crossing between %.3g and %.3g Hz"
                         % (f_low, f_high))
    k = below[0]

    # Interpolate on log axes, then refine by bisection
    low, high = f[k - 1], f[k]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(gain_function(values, middle)) >= 1:
            low = middle
        else:
            high = middle
    f_unity = float(np.sqrt(low * high))
    phase = np.angle(gain_function(values, f_unity), deg=True)
    return f_unity, float((180.0 + phase + 180.0) % 360.0 - 180.0)


def bandwidth_and_margin(values):
    """Unity-gain frequency and phase margin of the continuous form."""
    return unity_crossing(open_loop_gain, values, f_high=1e9)


def sampled_bandwidth_and_margin(values):
    """Unity-gain frequency and phase margin of the discrete form."""
    return unity_crossing(sampled_open_loop_gain, values)


@dataclass
class LoopState:
    """Deviations from lock at a reference edge."""

    phase_s: float = 0.0
    vctrl_v: float = 0.0
    zero_v: float = 0.0
    vtune_v: float | None = None


def step_response(values, cycles, state=None, phase_step_s=0.0, frequency_step_hz=0.0):
    """Phase error at each reference edge in seconds, positive when the oscillator leads.

    The phase step is added to the state's phase at the first edge, and the frequency step
    offsets the oscillator from the first edge on, as a pull that the loop must absorb.
    """
    state = state or LoopState()
    w_vco = 2 * np.pi * values.f_vco_hz
    a, b = state_space(values)

    # Carry the oscillator's offset as a last, constant state
    size = a.shape[0]
    extended = np.zeros((size + 1, size + 1))
    extended[:size, :size] = a
    extended[2, size] = 2 * np.pi * frequency_step_hz
    b_extended = np.append(b, 0.0)
    before = segment(extended, b_extended, values.pulse_delay_s)
    during = segment(extended, b_extended, values.pulse_s)
    after = segment(extended, b_extended,
                    values.t_ref_s - values.pulse_delay_s - values.pulse_s)

    phase = (state.phase_s + phase_step_s) * w_vco
    x = np.append(initial_state(values, state, phase), 1.0)
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = x[2] / w_vco
        current = values.pulse_current(x[2])
        x = before[0] @ x
        x = during[0] @ x + during[1] * current
        x = after[0] @ x
    return errors


def simulate(values, phase_error_s, cycles, vctrl_offset_v=0.0):
    """Phase error at each reference edge after a phase error and a vctrl offset."""
    state = LoopState(phase_s=phase_error_s, vctrl_v=vctrl_offset_v, zero_v=vctrl_offset_v)
    return step_response(values, cycles, state)


def settling_cycles(values, phase_error_s, tolerance_s=1e-12, limit=2000, **step):
    """Reference cycles until the phase error stays within the tolerance of its final value."""
    errors = step_response(values, limit, LoopState(phase_s=phase_error_s), **step)
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance_s)[0]
    if outside.size and outside[-1] >= limit - 50:
        raise RuntimeError("loop estimate does not settle within %d cycles" % limit)
    return int(outside[-1] + 1) if outside.size else 0


# Noise


def reference_phase_noise(f_hz):
    """Stated reference profile at 250 MHz: -130 dBc/Hz at 10 kHz, -150 dBc/Hz from 1 MHz."""
    decades = np.log10(np.clip(np.asarray(f_hz, dtype=float), 1e4, 1e6) / 1e4)
    return -130.0 - 10.0 * decades


def ssb_to_phase(l_dbc):
    """Single-sided phase spectrum (rad^2/Hz) from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def phase_to_ssb(s_phase):
    return 10 * np.log10(np.asarray(s_phase, dtype=float) / 2)


def oscillator_phase_noise(f_hz, sensitivity, white, flicker=None):
    """Free-running phase spectrum (rad^2/Hz, single-sided) from the ISF and bias-point noise.

    sensitivity holds the phase per injected charge (rad/C) at K points over a cycle, white
    the single-sided current noise (A^2/Hz) there. flicker, shaped (sources, K, frequencies),
    holds each source's low-frequency excess; each source is one process over the cycle, so
    only the cycle mean of sensitivity times its amplitude converts it.
    """
    h = np.asarray(sensitivity, dtype=float)
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    rate = np.mean(h ** 2 * np.asarray(white, dtype=float))
    if flicker is not None:
        amplitude = np.sqrt(np.clip(np.asarray(flicker, dtype=float), 0, None))
        c0 = np.mean(h[None, :, None] * amplitude, axis=1)
        rate = rate + np.sum(c0 ** 2, axis=0)
    return rate / w ** 2


def closed_loop(values, f_hz):
    """Transfer of detector-input phase and of oscillator phase to the output phase."""
    gain = open_loop_gain(values, f_hz)
    return gain / (1 + gain), 1 / (1 + gain)


def loop_noise(values, f_hz, sources):
    """Output phase spectrum at the oscillator of each source (rad^2/Hz, single-sided).

    sources maps a name to (kind, spectrum): 'detector' in oscillator rad^2/Hz at the
    detector's input, 'current' in A^2/Hz into the filter, 'vctrl' in V^2/Hz at vctrl,
    'oscillator' in free-running rad^2/Hz and 'output' added after the loop.
    """
    f = np.asarray(f_hz, dtype=float)
    low_pass, high_pass = closed_loop(values, f)
    kv = 2 * np.pi * values.kvco_hz_per_v
    out = {}
    for name, (kind, spectrum) in sources.items():
        spectrum = np.broadcast_to(np.asarray(spectrum, dtype=float), f.shape)
        if kind == "detector":
            out[name] = spectrum * np.abs(low_pass) ** 2
        elif kind == "current":
            out[name] = spectrum / values.kpd_a_per_rad ** 2 * np.abs(low_pass) ** 2
        elif kind == "vctrl":
            out[name] = (spectrum * np.abs(tuning_transfer(values, f)) ** 2
                         * (kv / (2 * np.pi * f)) ** 2 * np.abs(high_pass) ** 2)
        elif kind in ("oscillator", "output"):
            out[name] = spectrum * (np.abs(high_pass) ** 2 if kind == "oscillator" else 1.0)
        else:
            raise ValueError("unknown noise source kind %r" % kind)
    return out


def integrated_jitter(f_hz, s_phase, f_carrier, band=JITTER_BAND_HZ):
    """RMS jitter in seconds of a single-sided phase spectrum over the band, at f_carrier."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_phase, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2 or not np.all(np.diff(f) > 0):
        raise ValueError("phase spectrum needs matching, increasing frequencies")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("phase spectrum covers %.3g to %.3g Hz, not the band" % (f[0], f[-1]))
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("phase spectrum holds negative or non-finite values")

    # Integrate on a log grid, log-log interpolation between the given points
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    positive = np.maximum(s, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(positive)))
    power = np.trapezoid(values, grid)
    return float(np.sqrt(power) / (2 * np.pi * f_carrier))


def edge_jitter_spectrum(sigma_s, f_out, edges_per_cycle=2):
    """Single-sided phase spectrum at f_out of independent timing errors of sigma on each edge."""
    rate = edges_per_cycle * f_out
    return 2 * (2 * np.pi * f_out * sigma_s) ** 2 / rate


def sampled_noise(variance_v2, amplitude_v, f_ref):
    """Detector-input phase spectrum of a held voltage with independent samples."""
    return 2 * variance_v2 / amplitude_v ** 2 / f_ref


def gated_current_noise(white_a2, flicker_a2, duty):
    """Average-current spectrum of a noise current that flows only during the pulse.

    White noise keeps its share of the time; slow noise is scaled by the duty as a current.
    """
    return duty * np.asarray(white_a2) + duty ** 2 * np.asarray(flicker_a2)


def sampling_jitter_noise(sigma_s, f_vco, f_ref):
    """Detector-input phase spectrum of an independent timing error of sigma on each sample."""
    return 2 * (2 * np.pi * f_vco * sigma_s) ** 2 / f_ref


def tank_phase_noise(f_hz, current_a2, capacitance_f, amplitude_v):
    """Free-running phase spectrum of an LC tank from its white differential current noise.

    The tank's own swing is a sine, so its ISF is cos over the charge swing C * A, and the
    white current converts through the mean of the ISF squared, a half.
    """
    charge = capacitance_f * amplitude_v
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    return current_a2 / (2 * charge ** 2 * w ** 2)


def injection_locked_noise(f_hz, s_free, f_lock):
    """Own phase noise that an injection-locked oscillator passes: high-pass at its lock range."""
    f = np.asarray(f_hz, dtype=float)
    return np.asarray(s_free, dtype=float) * f ** 2 / (f ** 2 + f_lock ** 2)


def jitter_by_source(f_hz, spectra, f_carrier, reference="ref"):
    """RMS jitter of each source, their total as powers, and the total without the reference."""
    jitter = {name: integrated_jitter(f_hz, spectrum, f_carrier)
              for name, spectrum in spectra.items()}
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    without = float(np.sqrt(sum(value ** 2 for name, value in jitter.items()
                                if name != reference)))
    return jitter, total, without


def clock_path_jitter(noise_v2, slews_v_per_s):
    """Timing error of an edge through a chain of stages: each stage's noise over its slew,
    summed as powers."""
    noise = np.asarray(noise_v2, dtype=float)
    slews = np.abs(np.asarray(slews_v_per_s, dtype=float))
    if noise.shape != slews.shape or np.any(noise < 0) or np.any(slews == 0):
        raise ValueError("need one non-negative noise and one non-zero slew a stage")
    return float(np.sqrt(np.sum(noise / slews ** 2)))


def slow_delay_noise(s_delay, f_vco):
    """Detector-input phase spectrum of a sampling delay that drifts slowly (s^2/Hz)."""
    return (2 * np.pi * f_vco) ** 2 * np.asarray(s_delay, dtype=float)


def cycle_current_noise(phases, current_a2):
    """White current noise of a tank at points over its cycle, weighted as its ISF weights it.

    phases run from the rising zero crossing of the tank's voltage, where the ISF, a cosine,
    peaks. The result is the stationary noise that tank_phase_noise converts alike.
    """
    phases = np.asarray(phases, dtype=float)
    current = np.asarray(current_a2, dtype=float)
    return float(2 * np.mean(np.cos(phases) ** 2 * current))


def lock_corner(free_hz, dividing, kept):
    """Corner of an injection-locked divider's own noise, from its codes' free frequencies.

    A lock edge lies halfway between the last dividing code and the first that does not
    divide, or half a step beyond a bank end that divides. The corner is sqrt(d1 * d2) for the
    kept code's distances to the two edges, Adler's sqrt(f_lock^2 - detuning^2) with the
    centre of the lock range taken between the edges. Returns the low edge, the high edge and
    the corner.
    """
    free = np.asarray(free_hz, dtype=float)
    dividing = [bool(value) for value in dividing]
    if free.size != len(dividing) or free.size < 2 or not dividing[kept]:
        raise ValueError("need a free frequency for each code, the kept code among the dividing")
    order = np.argsort(free)
    free, dividing = free[order], [dividing[k] for k in order]
    position = int(np.nonzero(order == kept)[0][0])
    edges = []
    for direction in (-1, 1):
        k = position
        while 0 <= k + direction < free.size and dividing[k + direction]:
            k += direction
        neighbour = k + direction
        if 0 <= neighbour < free.size:
            edges.append((free[k] + free[neighbour]) / 2)
        else:
            edges.append(free[k] + (free[k] - free[k - direction]) / 2)
    low, high = edges
    corner = np.sqrt((high - free[position]) * (free[position] - low))
    return float(low), float(high), float(corner)
