# Loop plant for the logic bench

import json
import math
from dataclasses import dataclass, field

import numpy as np

from lepod.loopmodel import LoopValues, segment, state_space
from lepod.model import detector_gain

FIELDS = {
    "f_vmid_hz": 16, "kvco_hz_per_v": 16, "vdd": None, "vmid": None, "vlo": None, "vhi": None,
    "vwlo": None, "vwhi": None, "icp_a": None, "r_ohm": None, "c1_f": None, "c2_f": None,
    "detector_held_v": 0, "detector_charge_c": 4, "amplitude_v": None, "pulse_s": None,
    "pulse_delay_s": None, "f_ref_hz": None, "n": None, "dividing_trim_codes": 8,
    "buffer_off_pull_hz": None, "trim_pull_hz": 8, "sel_pull_hz": None, "gm_start_charge_c": 4,
    "seed": None,
}
# The oscillator's tuning network, absent from older parameter files
OPTIONAL = {"tuning_r_ohm": 0.0, "tuning_c_f": 0.0}

# cmldiv2, tspc15 and tspc8 in oscillator cycles
FB_CYCLES = 30
CNT_CYCLES = 240


@dataclass
class Parameters:
    f_vmid_hz: list
    kvco_hz_per_v: list
    vdd: float
    vmid: float
    vlo: float
    vhi: float
    vwlo: float
    vwhi: float
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    detector_held_v: list
    detector_charge_c: list
    amplitude_v: float
    pulse_s: float
    pulse_delay_s: float
    f_ref_hz: float
    n: int
    dividing_trim_codes: list
    buffer_off_pull_hz: float
    trim_pull_hz: list
    sel_pull_hz: float
    gm_start_charge_c: list
    seed: int
    tuning_r_ohm: float = 0.0
    tuning_c_f: float = 0.0

    @classmethod
    def from_dict(cls, data):
        missing = sorted(set(FIELDS) - set(data))
        extra = sorted(set(data) - set(FIELDS) - set(OPTIONAL))
        if missing or extra:
            raise ValueError("parameters: missing %s, unknown %s" % (missing, extra))
        for name, length in list(FIELDS.items()) + [(name, None) for name in OPTIONAL]:
            if name not in data:
                continue
            value = data[name]
            if length is None:
                if isinstance(value, (list, dict, str, bool)) or value is None:
                    raise ValueError("parameter %s must be a number" % name)
            elif not isinstance(value, list) or (length and len(value) != length):
                raise ValueError("parameter %s must be a list of %d" % (name, length))
        held = data["detector_held_v"]
        if len(held) < 2 or any(not b > a for a, b in zip(held[:-1], held[1:])):
            raise ValueError("detector_held_v must rise through at least two points")
        if any(not isinstance(row, list) or len(row) != len(held)
               for row in data["detector_charge_c"]):
            raise ValueError("each row of detector_charge_c must match detector_held_v")
        if not all(isinstance(v, bool) for v in data["dividing_trim_codes"]):
            raise ValueError("dividing_trim_codes must hold booleans")
        if int(data["n"]) != data["n"] or int(data["seed"]) != data["seed"]:
            raise ValueError("n and seed must be integers")
        values = dict(data)
        values["n"] = int(data["n"])
        values["seed"] = int(data["seed"])
        return cls(**values)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_dict(json.load(handle))

    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    def __post_init__(self):
        # The loop holds where the charge falls with the sampled phase. A table that rises
        # through its zero is read on the other half of the sine, so its held axis turns over.
        held = np.asarray(self.detector_held_v, dtype=float)
        charge = np.asarray(self.detector_charge_c, dtype=float)
        centre = np.argmin(np.abs(held))
        if np.mean(np.gradient(charge, held, axis=1)[:, centre]) > 0:
            held, charge = -held[::-1], charge[:, ::-1]
        self._held = held
        self._charge = charge

    def detector_charge(self, gm, held_v):
        """Charge into vctrl per cycle at a held input; the table's end values beyond it."""
        return float(np.interp(held_v, self._held, self._charge[gm]))

    def loop_values(self, band, gm):
        gm_s, current_limit = detector_gain(self._held, self._charge[gm], self.pulse_s)
        return LoopValues(kvco_hz_per_v=self.kvco_hz_per_v[band], amplitude_v=self.amplitude_v,
                          gm_s=gm_s, pulse_s=self.pulse_s, pulse_delay_s=self.pulse_delay_s,
                          r_ohm=self.r_ohm, c1_f=self.c1_f, c2_f=self.c2_f,
                          f_ref_hz=self.f_ref_hz, n=self.n, current_limit_a=current_limit,
                          tuning_r_ohm=self.tuning_r_ohm, tuning_c_f=self.tuning_c_f)

    def pull_hz(self, controls):
        """Pull of vcobuf, the trim code and sel against the state in which f_vmid_hz was read."""
        if not controls.en_buf:
            return self.buffer_off_pull_hz
        return self.trim_pull_hz[controls.trim] + (self.sel_pull_hz if controls.sel else 0.0)


@dataclass
class Controls:
    band: int = 8
    gm: int = 1
    trim: int = 4
    sel: int = 0
    en_bias: int = 0
    en_vco: int = 0
    en_buf: int = 0
    en_gm: int = 0
    en_cp: int = 0
    en_pfd: int = 0
    en_div: int = 0
    hold: int = 0b100
    rst: int = 1


@dataclass
class Step:
    edges: list = field(default_factory=list)
    low: bool = False
    high: bool = False
    sampling: bool = False
    phase_error_s: float = 0.0
    frequency_hz: float = 0.0
    vctrl_v: float = 0.0


def _crossings(start, end, spacing, offset=0.0):
    """Multiples of spacing (plus offset) in (start, end], as indices."""
    first = math.floor((start - offset) / spacing) + 1
    last = math.floor((end - offset) / spacing)
    return range(first, last + 1)


class Plant:
    """Oscillator, filter, helper and sampling loop, stepped once a reference cycle."""

    def __init__(self, parameters, start_cycles=None, cnt_delay_s=1.5e-9):
        self.p = parameters
        rng = np.random.default_rng(parameters.seed)
        self.t_ref = parameters.t_ref_s
        self.period_ps = int(round(self.t_ref * 1e12))
        self.cycle = 0
        self.theta = float(rng.uniform(0, CNT_CYCLES)) if start_cycles is None else float(start_cycles)
        self.chain = self.theta
        # Divider delay and start state put fb anywhere among the oscillator cycles
        self.fb_phase = float(rng.uniform(0, FB_CYCLES))
        self.cnt_level = 0
        self.v1 = parameters.vmid
        self.v2 = parameters.vmid
        self.vtune = parameters.vmid
        self.states = 4 if parameters.tuning_r_ohm > 0 and parameters.tuning_c_f > 0 else 3
        self.up = False
        self.down = False
        self.fb_next = None
        self.cnt_delay_s = cnt_delay_s
        self.sel_delay_s = 0.15e-9
        # Bench-side stimuli beyond the parameter file
        self.drift = None
        self.offset_sampling = 0.0
        self.chain_rate = 1.0
        # Output rate of a code that runs off its drive, seen through divmux when sel = 1
        self.code_rates = {}
        self.follow_drive = False
        self.divider_dead_after_s = None
        self.rng = rng
        self.holding_codes = ()
        self.spdiv_on = False
        self.buffer_on = False
        self.gm_on = False
        self._cache = {}
        self._spaces = {}

    # Exact segments per band, composed from power-of-two steps of 1 ps
    def _segment(self, band, duration_ps):
        key = (band, duration_ps)
        step = self._cache.get(key)
        if step is not None:
            return step
        if band not in self._spaces:
            a, b = state_space(self.p.loop_values(band, 0))
            self._spaces[band] = [segment(a, b, (1 << bit) * 1e-12) for bit in range(16)]
        powers = self._spaces[band]
        matrix = np.eye(self.states)
        vector = np.zeros(self.states)
        for bit in range(16):
            if duration_ps >> bit & 1:
                step_matrix, step_vector = powers[bit]
                matrix, vector = step_matrix @ matrix, step_matrix @ vector + step_vector
        self._cache[key] = (matrix, vector)
        return matrix, vector

    def frequency(self, band, vctrl):
        return self.p.f_vmid_hz[band] + self.p.kvco_hz_per_v[band] * (vctrl - self.p.vmid)

    def phase_error_s(self):
        turns = self.theta - self.p.n * self.cycle
        wrapped = turns - round(turns)
        return wrapped / (self.p.n * self.p.f_ref_hz)

    def divider_runs(self, controls, time_s):
        """spdiv divides at a code that starts it, or at a holding code that it reached while
        dividing; a stopped vcobuf stops it."""
        if not controls.en_buf:
            return False
        if self.divider_dead_after_s is not None and time_s >= self.divider_dead_after_s:
            return False
        if self.p.dividing_trim_codes[controls.trim]:
            return True
        return self.spdiv_on and controls.trim in self.holding_codes

    def dividing(self, controls, time_s):
        self.spdiv_on = self.divider_runs(controls, time_s)
        return controls.sel == 0 or self.spdiv_on

    def step(self, controls):
        p = self.p
        time_s = self.cycle * self.t_ref
        band = controls.band
        running = bool(controls.en_bias and controls.en_vco)
        counting = running and bool(controls.en_div) and not controls.rst
        hold = controls.hold & 0b111
        if hold not in (0, 0b001, 0b010, 0b100):
            raise ValueError("hold is not one-hot: %s" % format(hold, "03b"))
        helper = bool(controls.en_cp and controls.en_pfd)
        sampling = bool(controls.en_gm)
        result = Step(sampling=sampling and not helper and hold == 0)
        result.phase_error_s = self.phase_error_s()

        offset_hz = self.offset_sampling * p.n * p.f_ref_hz if sampling else 0.0
        offset_hz += p.pull_hz(controls) if running else 0.0

        # A restarted divider comes up in either phase of its output, which the chain sees
        # through divmux when sel = 1
        if running and controls.en_buf and controls.sel and not self.buffer_on:
            self.chain += float(self.rng.integers(0, 2))
        self.buffer_on = bool(running and controls.en_buf)
        starting = sampling and not self.gm_on
        self.gm_on = sampling
        f_start = self.frequency(band, self.vtune) + offset_hz
        theta_start = self.theta
        chain_start = self.chain
        divides = self.dividing(controls, time_s)

        if hold:
            # Held: vctrl sits at the level and C1 follows through R
            level = {0b100: p.vmid, 0b010: p.vlo, 0b001: p.vhi}[hold]
            self.v2 = level
            self.v1 = level + (self.v1 - level) * math.exp(-self.t_ref / (p.r_ohm * p.c1_f))
            tau = p.tuning_r_ohm * p.tuning_c_f
            self.vtune = level + (self.vtune - level) * math.exp(-self.t_ref / tau) if tau else level
            theta_end = theta_start + (self.frequency(band, level) + offset_hz) * self.t_ref
            self.up = self.down = False
        else:
            theta_end = self._advance(controls, f_start, chain_start, helper, sampling,
                                      offset_hz, starting)
        if not running:
            theta_end = theta_start
        self.theta = theta_end

        # Counter chain follows the oscillator while its source divides. A divider that does not
        # divide is silent, or runs at its drive rate when it follows the drive.
        rate = self.chain_rate if divides else (2.0 if self.follow_drive else 0.0)
        if divides and controls.sel and self.spdiv_on:
            rate *= self.code_rates.get(controls.trim, 1.0)
        chain_end = chain_start + (theta_end - theta_start) * rate if counting else chain_start
        self.chain = chain_end
        if chain_end > chain_start:
            delay = self.cnt_delay_s + (self.sel_delay_s if controls.sel else 0.0)
            if self.drift is not None:
                delay += self.drift(time_s)
            for index in _crossings(chain_start, chain_end, CNT_CYCLES / 2):
                when = (index * CNT_CYCLES / 2 - chain_start) / (chain_end - chain_start)
                level = 1 if index % 2 == 0 else 0
                edge_s = time_s + when * self.t_ref + delay
                result.edges.append((int(round(edge_s * 1e12)), level))
                self.cnt_level = level

        result.low = self.v2 < p.vwlo
        result.high = self.v2 > p.vwhi
        result.frequency_hz = (theta_end - theta_start) / self.t_ref
        result.vctrl_v = self.v2
        self.cycle += 1
        return result

    def _feedback_edges(self, chain_start, f_start, helper):
        """Feedback edge times in the coming reference period, each edge index exactly once."""
        if not helper:
            self.fb_next = None
            return []
        if f_start <= 0:
            return []
        if self.fb_next is None:
            self.fb_next = _crossings(chain_start, chain_start, FB_CYCLES, self.fb_phase).start

        # Edges the chain passed unannounced belong to the reference edge
        times = []
        while self.fb_next * FB_CYCLES + self.fb_phase <= chain_start:
            times.append(0)
            self.fb_next += 1

        # Predict the rest at the start frequency. The true chain can fall short of an edge
        # announced here when the frequency drops within the period, so the index moves on
        # anyway and the edge is never announced twice.
        while True:
            at = int(round((self.fb_next * FB_CYCLES + self.fb_phase - chain_start) / f_start * 1e12))
            if at >= self.period_ps:
                return times
            times.append(at)
            self.fb_next += 1

    def _advance(self, controls, f_start, chain_start, helper, sampling, offset_hz, starting):
        p = self.p
        band = controls.band
        period = self.period_ps
        events = {0: ["ref"]}

        # Feedback edges of the helper
        for at in self._feedback_edges(chain_start, f_start, helper):
            events.setdefault(at, []).append("fb")

        pulse_current = 0.0
        if sampling and self.offset_sampling == 0.0:
            sample = p.amplitude_v * math.sin(2 * math.pi * (self.theta - p.n * self.cycle))
            charge = p.detector_charge(controls.gm, sample)
            if starting:
                charge += p.gm_start_charge_c[controls.gm]
            pulse_current = charge / p.pulse_s
            start = int(round(p.pulse_delay_s * 1e12))
            stop = int(round((p.pulse_delay_s + p.pulse_s) * 1e12))
            events.setdefault(start, []).append("pulse_on")
            events.setdefault(stop, []).append("pulse_off")

        state = np.array([self.v1 - p.vmid, self.v2 - p.vmid, 0.0, self.vtune - p.vmid])
        state = state[:self.states]
        pulse = False
        times = sorted(events) + [period]
        for begin, end in zip(times[:-1], times[1:]):
            for event in events[begin]:
                if event == "ref":
                    if self.down:
                        self.down = False
                    else:
                        self.up = True
                elif event == "fb":
                    if self.up:
                        self.up = False
                    else:
                        self.down = True
                elif event == "pulse_on":
                    pulse = True
                elif event == "pulse_off":
                    pulse = False
            if not helper:
                self.up = self.down = False
            current = p.icp_a * (int(self.up) - int(self.down)) if helper else 0.0
            if pulse:
                current += pulse_current
            if end > begin:
                matrix, vector = self._segment(band, end - begin)
                state = matrix @ state + vector * current

        # Pump output stops at the rails
        self.v1 = state[0] + p.vmid
        self.v2 = min(max(state[1] + p.vmid, 0.0), p.vdd)
        self.vtune = min(max(state[3] + p.vmid, 0.0), p.vdd) if state.size == 4 else self.v2
        return (self.theta + (p.f_vmid_hz[band] + offset_hz) * self.t_ref
                + state[2] / (2 * math.pi))
