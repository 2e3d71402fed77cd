# Closed-loop bench

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lepod import deck, judge, measure
from lepod.loopmodel import (LoopValues, bandwidth_and_margin, characteristic_zero,
                             settling_cycles, simulate)
from lepod.model import LoopState, step_response
from lepod.rawfile import read_raw

LEAVES = ["vco", "vcobuf", "spdiv", "outbuf", "sampler", "gmcell", "pulser", "lpf", "vwin",
          "pfd", "cp", "cmldiv2", "divmux", "tspc15", "tspc8", "bias"]
# Behavioural in the settling run of the two-run scheme
OSCILLATOR_AND_DIVIDERS = ["vco", "vcobuf", "spdiv", "outbuf", "cmldiv2", "divmux", "tspc15",
                           "tspc8"]
CORNER_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}

F_VCO = 7.5e9
T_REF = 4e-9
N = 30

# Preset codes at each corner
BAND = {"tt": 8, "ss_hot": 8, "ff_cold": 10}
TRIM = {"tt": 3, "ss_hot": 2, "ff_cold": 7}

# Lock crossing: rising crossing of the first node minus the second
LOCK_CROSSING = ("xcore.tn", "xcore.tp")

TARGET_BANDWIDTH = 4.3e6
# The trim run turns the sampled phase through the cycle at this offset from 7.5 GHz
TRIM_DETUNE = 25e6

# Open-loop points for the oscillator gain, and the window for the lock point, kept where
# the varactor still tunes steeply
VCTRL_LOW = 0.4
VCTRL_HIGH = 0.6
VCTRL_WINDOW = (0.35, 0.65)
OPEN_STOP = 6e-9
# The oscillator's loads (divider, buffer bias, vctrl's own charge) settle over tens of ns and
# pull it by several MHz, more than the saturated detector can pull in, so the reference starts
# late and the open-loop frequency is read just before it.
REF_DELAY = 60e-9
SLICE_LENGTH = 20e-9
SLICE_DELAY = 6e-9
MARGIN_CYCLES = 5
MAX_BAND_STEPS = 5
LOCK_ATTEMPTS = 4
LOCK_TOLERANCE = 0.2e6
LOCK_STOP = REF_DELAY + 2e-9
LOCK_WINDOW = 12e-9
BAND_STEP = 65e6

# Two-run scheme. The transistor run is placed from an open-loop run of the same deck that
# stops just past its first ref edge; the settling run starts its behavioural oscillator on a
# known phase, so only the pulser's delay, read from that same open-loop run, places its edge.
PREDICT_REF = 12e-9
PREDICT_WINDOW = 4e-9
PRESET_TOLERANCE = 1e6
PRESET_RUNS = 2
CLEAR_OF_EDGE = 20e-12
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 6e-12
# The gm cell's first pulses after its enable carry a start charge of their own (about -6 fC at
# tt and -50 fC at ff_cold over the first two cycles), a hand-off event, so the transistor run's
# judged cycles start this many reference cycles after the enable edge, with the loop in lock
GM_START = 3
# Transistor runs hold the gm cell off while the varactor bias and the buffers settle with the
# reference running, because .ic sets voltages but not the varactors' charge; the loop closes
# at the first reference edge after WARM_UP, with the gm cell enabled ENABLE_LEAD before it,
# between two pulses.
WARM_UP = 100e-9
REF_START = 2e-9
DRIFT_WINDOW = 10e-9
DRIFT_LIMIT = 0.5e6
# A run placed from another's record counts as placed when its judged cycles start within these
# shares of the aimed offset, on the aimed side; nearer than 0.7 of 6 ps a loop that settles in
# a few cycles leaves fewer than three pairs of cycles to judge the correction by
PLACED = (0.7, 2.5)
# Least vctrl step between the warm-up runs that measures the settled gain
LEAST_GAIN_STEP = 5e-3
ENABLE_LEAD = 2e-9
ENABLE_EDGE = 50e-12
# Reference edges before the dividers are judged, while the tank's swing builds up
DIVIDER_FROM = 4
PHASE_STEP = 10e-12
SETTLE_REF = 4e-9
# The behavioural oscillator integrates its phase exactly, so its frequency does not depend on
# the step; 5 ps still gives 27 points a cycle on the sampler's track phase.
SETTLE_MAX_STEP = 5e-12
# Sampling edge after the lock crossing at lock, as the first whole loop settled at tt, and with
# the detector's stand-ins. A run on the transistor detector places its start from the lock
# point of its own block runs instead, START_OFFSET beyond it, give or take START_MARGIN; the
# run then measures where it locks.
LOCK_LAG = 6e-12
STANDIN_LOCK_LAG = 5e-12
START_OFFSET = 20e-12
# The blocks start from their operating point and take about two reference cycles to reach
# their periodic state (about 35 fC of extra charge at ff_cold), so the model is compared from
# the settling run's own state at the third edge
AGREEMENT_FROM = 2
START_MARGIN = 5e-12
LEAST_START = 10e-12
# Start the tank and the divider with short current pulses. An offset .ic on the tank stops
# the first time step at ff_cold since the varactors were coupled through MIMs.
TANK_KICK = "ikick xcore.tp xcore.tn pulse(0 20m 10p 10p 10p 50p 1)"
DIVIDER_KICK = "ikickdiv xcore.dp xcore.dn pulse(0 0.2m 10p 10p 10p 50p 1)"
# Filter as drawn in its schematic (R about 2.7 kOhm, C1 four 100 um MIMs, C2 one), until the
# corner's own values are measured
LPF_R = 2.7e3
LPF_C1 = 60e-12
LPF_C2 = 3e-12
# Whole periods of the oscillator and of the varactors' ripple at twice its frequency
CHARGE_WINDOW = 8 / F_VCO


def log(message):
    print(message, flush=True)


class Bench:
    def __init__(self, corner, folder, includes, vdd, max_step=2.6e-12):
        self.corner = corner
        self.max_step = max_step
        self.folder = Path(folder).resolve()
        self.includes = includes
        self.vdd = vdd
        self.band = BAND[corner]
        self.trim = TRIM[corner]
        self.gm_code = 1
        self.lock_lag = LOCK_LAG
        self.filter = (LPF_R, LPF_C1, LPF_C2)
        self.tuning = None
        self.deck_options = {}
        self.window = VCTRL_WINDOW
        self.cpu_total = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(self.folder)

    def simulate(self, name, vctrl, stop, ref_delay=REF_DELAY, pauses=(), **options):
        initial = {"xcore.vctrl": vctrl, "xcore.xlpf.zero": vctrl}
        options = dict(self.deck_options, **options)
        top = Path(options.get("top", deck.TOP)).read_text()
        kicks = [TANK_KICK]
        if re.search(r"(?im)^xspdiv\s", top):
            kicks.append(DIVIDER_KICK)
        path = self.folder / (name + ".sp")
        deck.write_deck(path, self.includes, self.vdd, self.band, self.trim, self.gm_code,
                        ref_delay, stop, name + ".raw", initial,
                        max_step_s=self.max_step, pauses=pauses,
                        extra=kicks + list(options.pop("extra", ())), **options)
        cpu = deck.run(path, self.folder, name + ".log")
        self.cpu_total += cpu[-1]
        return read_raw(self.folder / (name + ".raw")), cpu

    def open_loop(self, name, vctrl, stop=OPEN_STOP, window=3e-9, ref_delay=REF_DELAY):
        """Frequency and amplitude over the window that ends at the first ref edge or the stop.

        The deck is the closed loop's own, gm cell enabled, because enabling it pulls the
        oscillator by over 1 MHz; the loop stays open until the first gate pulse.
        """
        raw, _ = self.simulate(name, vctrl, stop, ref_delay)
        time = raw["time"]
        end = min(stop, ref_delay)
        rising = measure.differential_crossings(time, raw["v(xcore.tn)"], raw["v(xcore.tp)"])
        frequency = measure.frequency(rising[(rising > end - window) & (rising < end)])
        swing = measure.amplitude(time, raw["v(xcore.tp)"], raw["v(xcore.tn)"], end - window, end)
        return raw, frequency, swing

    def band_gain(self):
        """Oscillator gain of the band and its 7.5 GHz point."""
        log("open loop: band %d at vctrl %.2f and %.2f V" % (self.band, VCTRL_LOW, VCTRL_HIGH))
        _, f_low, _ = self.open_loop("open_low", VCTRL_LOW)
        _, f_high, _ = self.open_loop("open_high", VCTRL_HIGH)
        kvco = (f_high - f_low) / (VCTRL_HIGH - VCTRL_LOW)
        if kvco <= 0:
            raise SystemExit("oscillator gain is not positive: %.4g Hz/V" % kvco)
        vctrl_lock = VCTRL_LOW + (F_VCO - f_low) / kvco
        log("  %.4f and %.4f GHz, Kvco %.1f MHz/V, 7.5 GHz at %.3f V"
            % (f_low / 1e9, f_high / 1e9, kvco / 1e6, vctrl_lock))
        return kvco, vctrl_lock

    def find_band(self):
        """Step the band until its 7.5 GHz point lies inside the window."""
        for step in range(MAX_BAND_STEPS):
            kvco, vctrl_lock = self.band_gain()
            if self.window[0] <= vctrl_lock <= self.window[1]:
                return kvco, vctrl_lock
            self.step_band(kvco, vctrl_lock)
        raise SystemExit("no band holds 7.5 GHz inside the window after %d steps" % MAX_BAND_STEPS)

    def refine(self, vctrl, slope):
        """Secant steps to the 7.5 GHz point; None if it leaves the window or won't converge.

        The proportional path holds only about 1 MHz of error while the saturated integral
        path slews slowly, so the preset must be close.
        """
        for attempt in range(LOCK_ATTEMPTS):
            raw, frequency, swing = self.open_loop("open_lock", vctrl, LOCK_STOP, LOCK_WINDOW)
            log("  %.5f GHz at %.4f V" % (frequency / 1e9, vctrl))
            if abs(frequency - F_VCO) < LOCK_TOLERANCE:
                return raw, vctrl, frequency, swing
            if attempt:
                slope = (frequency - previous[1]) / (vctrl - previous[0])
            previous = (vctrl, frequency)
            vctrl += (F_VCO - frequency) / slope
            if not self.window[0] <= vctrl <= self.window[1] or slope <= 0:
                log("  7.5 GHz leaves the window")
                return None
        log("  no convergence within %d runs" % LOCK_ATTEMPTS)
        return None

    def step_band(self, kvco, vctrl_lock):
        # Step by the bands that the frequency error mid-window spans, at least one
        f_mid = F_VCO - (vctrl_lock - sum(self.window) / 2) * kvco
        steps = int(round((F_VCO - f_mid) / BAND_STEP)) or (1 if f_mid < F_VCO else -1)
        band = min(15, max(0, self.band + steps))
        if band == self.band:
            raise SystemExit("7.5 GHz lies beyond the end band %d" % band)
        self.band = band

    def divider(self, raw, cycles=4):
        """Divider cycles in each of the last reference cycles, ct peak and currents there."""
        time = raw["time"]
        edges = measure.crossings(time, raw["v(ref)"], "rising", self.vdd / 2)[-(cycles + 1):]
        last = time > edges[0]
        divided = measure.differential_crossings(time, raw["v(xcore.dp)"], raw["v(xcore.dn)"])
        counts = measure.cycle_counts(divided, edges)
        return [("divider_count_min", counts.min()), ("divider_count_max", counts.max()),
                ("ct_peak_v", float(np.max(np.abs(raw["v(xcore.ct)"][last])))),
                ("vcobuf_ma", float(-np.mean(raw["i(vbuf)"][last]) * 1e3)),
                ("core_ma", float(-np.mean(raw["i(vdd)"][last]) * 1e3))]

    def crossings(self, raw, opposite=False):
        first, second = LOCK_CROSSING[::-1] if opposite else LOCK_CROSSING
        return measure.differential_crossings(raw["time"], raw["v(%s)" % first],
                                              raw["v(%s)" % second])

    def pulse_timing(self, raw, after=0.0):
        # Time the sampling edge and the gate pulse against the first ref edge after a time
        time = raw["time"]
        ref = measure.crossings(time, raw["v(ref)"], "rising", self.vdd / 2)
        ref = ref[ref >= after]
        clks = measure.crossings(time, raw["v(xcore.clks)"], "falling", self.vdd / 2)
        pulse_on = measure.crossings(time, raw["v(xcore.pulse)"], "rising", self.vdd / 2)
        pulse_off = measure.crossings(time, raw["v(xcore.pulse)"], "falling", self.vdd / 2)
        edge = ref[0]
        sample = clks[clks > edge][0] - edge
        start = pulse_on[pulse_on > edge][0]
        width = pulse_off[pulse_off > start][0] - start
        return edge, sample, start - edge - sample, width

    def predict(self, vctrl, kvco):
        """Open-loop runs to just past the first ref edge, stepping vctrl toward 7.5 GHz."""
        for run in range(PRESET_RUNS):
            raw, frequency, swing = self.open_loop("predict%d" % run, vctrl, PREDICT_REF + 2e-9,
                                                   PREDICT_WINDOW, PREDICT_REF)
            log("  %.5f GHz at %.4f V over the %.0f ns before the first ref edge"
                % (frequency / 1e9, vctrl, PREDICT_WINDOW * 1e9))
            if abs(frequency - F_VCO) < PRESET_TOLERANCE or run == PRESET_RUNS - 1:
                return raw, vctrl, frequency, swing
            vctrl += (F_VCO - frequency) / kvco

    def corrections(self, raw, edges, errors):
        """Mean phase error and filter charge added over each two cycles from the edges."""
        charges = judge.filter_charges(raw["time"], raw["v(xcore.vctrl)"],
                                       raw["v(xcore.xlpf.zero)"], edges, *self.filter[1:],
                                       CHARGE_WINDOW)
        return judge.paired_corrections(errors[:edges.size], charges)

    def devices(self):
        """MOS devices of each leaf in this bench's deck, logged, and their sum."""
        counts = deck.device_counts([name for name in self.includes[1:] if Path(name).exists()])
        leaves = {leaf: counts.get(leaf, 0) for leaf in LEAVES}
        log("  MOS devices: " + ", ".join("%s %d" % item for item in leaves.items()))
        return sum(leaves.values())

    def first_edge(self, raw, ref_delay, frequency, error):
        """Source delay that puts the first ref edge error after a lock crossing.

        The crossings come from an open-loop run of the same deck whose first ref edge came at
        ref_delay. Only those before that edge are used, because the sampler's first kick moves
        the tank, and the last of them is carried on by whole periods.
        """
        edge = self.reference_edges(raw)[0]
        clean = self.crossings(raw)
        clean = clean[clean < edge - CLEAR_OF_EDGE]
        period = 1 / frequency
        base = clean[-1] + error
        return ref_delay + base + round((edge - base) / period) * period - edge

    def divided(self, raw):
        """Rising edges of fb and cnt."""
        return [measure.crossings(raw["time"], raw[name], "rising", self.vdd / 2)
                for name in ("v(xcore.fb)", "v(cnt)")]

    def reference_edges(self, raw, limit=None):
        edges = measure.crossings(raw["time"], raw["v(ref)"], "rising", self.vdd / 2)
        return edges if limit is None else edges[edges < limit]


def includes_for(corner, folder, transistors=LEAVES, parameters=None):
    """Decks to include: the corner and the leaves, with stand-ins for those not in transistors."""
    standins = [leaf for leaf in LEAVES if leaf not in transistors]
    folder = Path(folder)
    if standins:
        folder.mkdir(parents=True, exist_ok=True)
        deck.standins(folder / "standins.sp", standins, parameters)
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = os.environ["SIGNOFF_NETLIST"]
        if not standins:
            return [os.environ["SIGNOFF_HEADER"], netlist]
        deck.without_subcircuits(netlist, folder / "transistors.sp", standins)
        return [os.environ["SIGNOFF_HEADER"], str(folder / "transistors.sp"),
                str(folder / "standins.sp")]
    root = deck.ROOT
    cells = [str(root / "build" / (leaf + ".spice")) for leaf in transistors]
    if standins:
        cells.append(str(folder / "standins.sp"))
    missing = [name for name in cells if not Path(name).exists()]
    if missing:
        raise SystemExit("missing netlists (run make): " + " ".join(missing))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return [str(root / "benches" / "corners" / (corner + ".spice"))] + cells + [str(stdcells)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD closed loop on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--full", action="store_true",
                        help="run the whole loop even where it takes over 30 minutes")
    parser.add_argument("--transistors", default=",".join(LEAVES),
                        help="development aid: leaves on transistors, the rest as stand-ins "
                             "(comma list, empty for none)")
    args = parser.parse_args(argv)

    corner = args.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_VDD[corner]))
    folder = args.folder or str(deck.ROOT / "build" / "loop" / corner)
    transistors = [name for name in args.transistors.split(",") if name]
    unknown = set(transistors) - set(LEAVES)
    if unknown:
        raise SystemExit("unknown leaves: " + " ".join(sorted(unknown)))
    bench = Bench(corner, folder, includes_for(corner, folder, transistors), vdd)
    if not {"sampler", "gmcell"} <= set(transistors):
        bench.lock_lag = STANDIN_LOCK_LAG

    # Find a band whose 7.5 GHz point lies inside the window
    kvco, vctrl_lock = bench.find_band()

    # Measure the detector, the sampled swing and the trim code at this corner
    corner_blocks(bench, kvco, vctrl_lock)

    if args.full:
        return whole_loop(bench, kvco, vctrl_lock, transistors, args.plot)
    if set(transistors) != set(LEAVES):
        raise SystemExit("the two-run scheme needs every leaf on transistors; use --full")
    report(two_runs(bench, kvco, vctrl_lock, folder))
    return 0


@dataclass
class Slice:
    """The timed slice and the loop estimate made from it."""

    per_cycle: float
    swing: float
    pulse_width: float
    pulse_delay: float
    values: LoopValues
    cycles: int
    projected: float


def estimate(bench, kvco, raw, swing, after=0.0):
    """Choose gm and the loop's length from the gain, detector, swing and pulse at the corner."""
    edge, sample_delay, pulse_delay, pulse_width = bench.pulse_timing(raw, after)
    values = choose_gm(bench, kvco, swing, pulse_width, pulse_delay)
    f_unity, margin = bandwidth_and_margin(values)
    settle = settling_cycles(values, START_OFFSET + START_MARGIN)
    cycles = settle + 10 + MARGIN_CYCLES
    log("loop estimate with gm code %d: %.2f MHz, %.1f deg, settles in %d cycles; %d cycles to run"
        % (bench.gm_code, f_unity / 1e6, margin, settle, cycles))
    return Slice(np.nan, swing, pulse_width, pulse_delay, values, cycles, np.nan)


def corner_blocks(bench, kvco, vctrl):
    """The sampler's share of the swing, the trim code, the detector's charge against held
    input and the filter's values, each measured at this corner by the model bench's block
    decks."""
    # Imported here because the model bench takes its includes from this module
    from lepod import modelbench
    from lepod.divjudge import choose_trim

    blocks = modelbench.Bench(bench.corner, bench.folder / "blocks", bench.includes, bench.vdd)
    bench.share = modelbench.sampler_share(blocks, bench.band, vctrl + TRIM_DETUNE / kvco)
    bench.sampler_gain = bench.share.gain
    bench.detector = modelbench.detector(blocks, vctrl, bench.share.swing)
    dividing, _, _ = modelbench.trim_codes(blocks, bench.band, vctrl)
    bench.trim = choose_trim(dividing)
    log("  trim code %d from dividing codes %s"
        % (bench.trim, [code for code, ok in enumerate(dividing) if ok]))

    # The resistor and capacitors move with the corner's process, so the model and the
    # correction's charge take the filter as measured here
    measured = modelbench.loop_noise(blocks, modelbench.levels(blocks), vctrl, 1)
    bench.filter = (measured.r, measured.c1, measured.c2)
    bench.tuning = modelbench.tuning_network(blocks, bench.band, bench.trim, vctrl, bench.filter)


def corner_lock_lag(share, values, period=1 / F_VCO):
    """Sampling edge after the lock crossing at lock on the transistor oscillator, from the
    trim run's sampled share and the detector's zero at the corner.

    The held input, gain * sin(p - zero) + offset of the swing at a phase p after a rising
    crossing of tp - tn, reaches the detector's zero there with a slope against the sign of the
    charge's slope, so that the loop holds.
    """
    held, _, sign = characteristic_zero(values.held_v, values.charge_c)
    swing = values.amplitude_v / share.gain
    angle = np.arcsin(np.clip((held / swing - share.offset) / share.gain, -1, 1))
    phase = share.zero + (np.pi - angle if sign > 0 else angle)

    return lag_after_lock_crossing(phase, period)


def agreement(values, errors, lock_error, vctrl, zero, first=None):
    """Largest difference between a settling run's phase errors and the model started from the
    run's own state at edge first, as a percentage of the error there.

    vctrl and zero hold the filter's two nodes at each edge, less the level that holds lock.
    """
    first = AGREEMENT_FROM if first is None else first
    state = LoopState(phase_s=errors[first] - lock_error, vctrl_v=vctrl[first],
                      zero_v=zero[first])
    model = step_response(values, errors.size - first, state) + lock_error
    return 100 * np.max(np.abs(model - errors[first:])) / abs(errors[first] - lock_error)


def lag_after_lock_crossing(phase, period=1 / F_VCO):
    """Sampling edge after the lock crossing, within half a period, for a sampling phase after
    a rising crossing of tp - tn."""
    # The lock crossing is the falling crossing of tp - tn, half a period after the rising one
    lag = (phase - np.pi) / (2 * np.pi) * period
    return (lag + period / 2) % period - period / 2


def project(timed, cpu):
    """CPU of the whole loop from the first two CPU reports, 20 ns of reference apart."""
    if len(cpu) < 2:
        raise SystemExit("the run reported %d CPU times, not at least 2" % len(cpu))
    timed.per_cycle = (cpu[1] - cpu[0]) / (SLICE_LENGTH / T_REF)
    timed.projected = timed.per_cycle * (REF_DELAY / T_REF + timed.cycles)
    log("20 ns of reference: %.1f s a reference cycle, %.0f s projected for the whole loop"
        % (timed.per_cycle, timed.projected))


def choose_gm(bench, kvco, swing, pulse_width, pulse_delay):
    """Set gm as the logic does, for a bandwidth nearest the plan's 4.3 MHz."""
    from lepod import modelbench

    table = bench.detector
    sampled = bench.sampler_gain * swing
    bench.gm_code = modelbench.choose_gm(table, sampled, pulse_width, pulse_delay, kvco,
                                         bench.filter, bench.tuning)
    return modelbench.detector_values(table, bench.gm_code, sampled, pulse_width, pulse_delay,
                                      kvco, bench.filter, bench.tuning)


def common_figures(bench, kvco, timed):
    f_unity, margin = bandwidth_and_margin(timed.values)
    return [("band", bench.band), ("trim", bench.trim), ("gm_code", bench.gm_code),
            ("kvco_mhz_per_v", kvco / 1e6), ("amplitude_v", timed.swing),
            ("pulse_ns", timed.pulse_width * 1e9), ("estimate_bandwidth_mhz", f_unity / 1e6),
            ("estimate_margin_deg", margin), ("estimate_cycles", timed.cycles),
            ("lpf_r_ohm", bench.filter[0]), ("lpf_c1_pf", bench.filter[1] * 1e12),
            ("lpf_c2_pf", bench.filter[2] * 1e12),
            ("tuning_r_ohm", bench.tuning.r if bench.tuning else 0.0),
            ("tuning_c_pf", bench.tuning.c * 1e12 if bench.tuning else 0.0),
            ("cpu_s_per_cycle", timed.per_cycle), ("projected_cpu_s", timed.projected),
            ("mos_devices", bench.devices())]


@dataclass
class WarmUp:
    """A transistor run held open loop, the gm cell off, while its slow nodes settle with the
    reference running; figures are read about the reference edge where a judged run would
    enable the gm cell."""

    vctrl: float
    raw: dict
    enable: float
    frequency: float
    drift: float
    swing: float
    common: float
    error: float
    delay: float = REF_START


def cycle_frequency(raw, crossings, centre):
    """Mean frequency over the reference cycle centred on a time, kicks included."""
    inside = crossings[(crossings > centre - T_REF / 2) & (crossings < centre + T_REF / 2)]
    return measure.frequency(inside)


def held_open(bench, raw, vctrl, delay, enable):
    """Figures of a run held open up to its enable edge: the frequency over the reference
    cycle that ends ENABLE_LEAD before it, swing, common level and the phase error there."""
    crossings = bench.crossings(raw)
    edges = bench.reference_edges(raw)
    edge = edges[np.argmin(np.abs(edges - enable))]
    level = (raw["v(xcore.tp)"] + raw["v(xcore.tn)"]) / 2
    before = edge - ENABLE_LEAD - T_REF
    return WarmUp(vctrl=vctrl, raw=raw, enable=edge, delay=delay,
                  frequency=cycle_frequency(raw, crossings, before + T_REF / 2), drift=np.nan,
                  swing=measure.amplitude(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"],
                                          before, edge - ENABLE_LEAD),
                  common=judge.window_mean(raw["time"], level, before, edge - ENABLE_LEAD),
                  error=measure.phase_error(crossings, [edge])[0])


def warm_up(bench, name, vctrl):
    """Run the transistor deck open loop to the enable edge and on through the drift window,
    the drift read over whole reference cycles at a fixed vctrl."""
    enable = REF_START + np.ceil((WARM_UP - REF_START) / T_REF) * T_REF
    raw, cpu = bench.simulate(name, vctrl, enable + DRIFT_WINDOW + 0.5e-9, REF_START,
                              overrides={"en_gm": 0})
    warm = held_open(bench, raw, vctrl, REF_START, enable)
    crossings = bench.crossings(raw)
    centres = warm.enable + T_REF / 2 + np.arange(0, DRIFT_WINDOW - T_REF + 1e-12, T_REF / 2)
    frequencies = [cycle_frequency(raw, crossings, centre) for centre in centres]
    warm.drift = float(np.max(frequencies) - np.min(frequencies))
    log("  %s: %.5f GHz at %.4f V before the enable edge at %.1f ns, drift %.3f MHz over the "
        "next %.0f ns, %.3f V peak, %.0f s" % (name, warm.frequency / 1e9, vctrl, warm.enable * 1e9,
                                               warm.drift / 1e6, DRIFT_WINDOW * 1e9, warm.swing,
                                               cpu[-1]))
    return warm


def settled_gain(bench, kvco, vctrl):
    """Two warm-up runs, the second at the first's 7.5 GHz point by the band's gain: the gain
    between them with the reference running, the second run, and the 7.5 GHz point from both."""
    log("warm-up: band %d, the gm cell held off for %.0f ns with the reference running"
        % (bench.band, WARM_UP * 1e9))
    first = warm_up(bench, "warm0", vctrl)
    second = warm_up(bench, "warm1", vctrl + (F_VCO - first.frequency) / kvco)
    if abs(second.vctrl - first.vctrl) >= LEAST_GAIN_STEP:
        kvco = (second.frequency - first.frequency) / (second.vctrl - first.vctrl)
    if kvco <= 0:
        raise SystemExit("the settled oscillator's gain is not positive: %.4g Hz/V" % kvco)
    vctrl = second.vctrl + (F_VCO - second.frequency) / kvco
    log("  settled gain %.1f MHz/V, 7.5 GHz at %.4f V" % (kvco / 1e6, vctrl))
    return second, vctrl, kvco


def settling_run(settle, values, vctrl_settle, sample_delay, edge_offset, period):
    """Settle from START_OFFSET off lock, then step the reference by PHASE_STEP once settled."""
    before = settling_cycles(values, START_OFFSET + START_MARGIN) + 10 + MARGIN_CYCLES
    after = settling_cycles(values, PHASE_STEP) + 10 + MARGIN_CYCLES
    crossing = (round(SETTLE_REF / period - 0.5) + 0.5) * period
    delay = crossing + settle.lock_lag + START_OFFSET - sample_delay - edge_offset
    stop = delay + (before + after) * T_REF + 0.5e-9
    step_from = delay + before * T_REF
    log("settling run: behavioural oscillator and dividers, %d cycles, then a %.0f ps step of the "
        "reference and %d cycles" % (before, PHASE_STEP * 1e12, after))
    reference = deck.reference_pwl(settle.vdd, delay, stop, step_from, PHASE_STEP)
    raw, cpu = settle.simulate("settle", vctrl_settle, stop, delay, reference=reference)

    # Judge lock before the step and again at the end
    lock_crossings = settle.crossings(raw)
    opposite = settle.crossings(raw, opposite=True)
    edges = settle.reference_edges(raw, min(lock_crossings[-1], opposite[-1]))
    fb, cnt = settle.divided(raw)
    if edges.size < before + after + 1:
        raise SystemExit("the settling run holds %d reference edges, not %d"
                         % (edges.size, before + after + 1))
    settled = judge.judge_settling(lock_crossings, opposite, edges[:before], period, N, 10,
                                   1e-12, LEAST_START, fb, cnt)
    stepped = judge.judge_settling(lock_crossings, opposite, edges[before:], period, N, 10,
                                   1e-12, PHASE_STEP / 2, fb, cnt)
    return raw, cpu, edges, before, settled, stepped


def step_agreement(values, errors, lock_error, vctrl, zero, step=PHASE_STEP):
    """Largest difference between the run's phase errors after a reference step and the model
    started from the run's own state at the step, as a percentage of the step.

    vctrl and zero hold the filter's two nodes at each edge from the step on, less the level
    that holds lock.
    """
    state = LoopState(phase_s=errors[0] - lock_error, vctrl_v=vctrl[0], zero_v=zero[0])
    model = step_response(values, errors.size, state) + lock_error
    return 100 * np.max(np.abs(model - errors)) / step, model


def place(warm, target, frequency, period):
    """Reference delay that puts the enable edge target after its lock crossing, from an
    earlier run held open to that edge: at another frequency the tank's phase there moves by
    the frequency change over the time since it started."""
    predicted = warm.error + warm.enable * (frequency - warm.frequency) / F_VCO
    shift = (target - predicted + period / 2) % period - period / 2
    return warm.delay + shift


@dataclass
class TransistorRun:
    """A transistor run judged over TRANSISTOR_CYCLES from GM_START cycles after its enable edge,
    and its own record held open to that edge."""

    passed: bool
    approach: judge.ApproachJudgement
    enable_offset: float
    per_cycle: float
    figures: list
    record: WarmUp


def transistor_run(bench, name, earlier, vctrl, kvco, lock_error, offset, period):
    """Whole deck from its operating point, the gm cell enabled between two pulses ENABLE_LEAD
    before the enable edge, which is placed offset from the lock point from an earlier run held
    open to it; TRANSISTOR_CYCLES are judged from GM_START cycles after that edge."""
    frequency = earlier.frequency + kvco * (vctrl - earlier.vctrl)
    delay = place(earlier, lock_error + offset, frequency, period)
    enable = earlier.enable - earlier.delay + delay
    stop = enable + (GM_START + TRANSISTOR_CYCLES) * T_REF + 0.5e-9
    switch = enable - ENABLE_LEAD
    drive = "ven_gm en_gm_drive 0 pwl(0 0 %.6g 0 %.6g %.4g)" % (switch, switch + ENABLE_EDGE,
                                                                bench.vdd)
    log("transistor run %s: enable edge at %.1f ns, %+.1f ps from the lock point, %d cycles "
        "judged from %d cycles after it" % (name, enable * 1e9, offset * 1e12,
                                             TRANSISTOR_CYCLES, GM_START))
    raw, cpu = bench.simulate(name, vctrl, stop, delay, pauses=(enable, enable + SLICE_LENGTH),
                              overrides={"en_gm": "en_gm_drive"}, extra=[drive])
    if len(cpu) != 3:
        raise SystemExit("the transistor run reported %d CPU times, not 3" % len(cpu))
    record = held_open(bench, raw, vctrl, delay, enable)

    # The gm cell's start, then the judged cycles
    lock_crossings = bench.crossings(raw)
    opposite = bench.crossings(raw, opposite=True)
    edges = bench.reference_edges(raw, min(lock_crossings[-1], opposite[-1]))
    enabled = int(np.argmin(np.abs(edges - enable)))
    first = enabled + GM_START
    if edges.size < first + TRANSISTOR_CYCLES + 1:
        raise SystemExit("the transistor run holds %d reference edges from the enable edge, "
                         "not %d" % (edges.size - enabled, GM_START + TRANSISTOR_CYCLES + 1))
    all_errors = judge.unwrap(measure.phase_error(
        lock_crossings, edges[enabled:first + TRANSISTOR_CYCLES + 1]), period, lock_error)
    start_errors, errors = all_errors[:GM_START + 1], all_errors[GM_START:]
    start_charge = np.diff(judge.filter_charges(
        raw["time"], raw["v(xcore.vctrl)"], raw["v(xcore.xlpf.zero)"], edges[enabled:first + 1],
        *bench.filter[1:], CHARGE_WINDOW))
    log("  gm cell's start: %+.2f ps from lock at the enable edge, %+.2f ps after %d cycles; "
        "filter charge %s fC a cycle" % (
            (start_errors[0] - lock_error) * 1e12, (start_errors[-1] - lock_error) * 1e12,
            GM_START, " ".join("%+.1f" % (value * 1e15) for value in start_charge)))
    judged = edges[first:first + TRANSISTOR_CYCLES + 1]
    counted = judge.farther_crossings(lock_crossings, opposite, judged)
    counts = measure.cycle_counts(counted, judged)
    correction = judge.judge_correction(*bench.corrections(raw, judged, errors), lock_error)
    approach = judge.judge_approach(errors, lock_error)
    fb, cnt = bench.divided(raw)
    dividers = judge.judge_dividers(counted, fb, cnt,
                                    edges[DIVIDER_FROM:first + TRANSISTOR_CYCLES + 1])
    per_cycle = (cpu[1] - cpu[0]) / (SLICE_LENGTH / T_REF)
    log("  start %+.2f ps, end %+.2f ps from lock; counts %d to %d; %d pairs judged, %d wrong; "
        "fb %s a cycle, cnt every %s fb edges; %.3f MHz off before the enable; %.1f s a "
        "reference cycle" % (
            approach.start_offset * 1e12, approach.end_offset * 1e12, counts.min(),
            counts.max(), correction.judged, correction.wrong,
            "/".join(str(value) for value in sorted(set(dividers.fb_per_cycle))),
            "/".join(str(value) for value in sorted(set(dividers.cnt_spacing))) or "none",
            (record.frequency - F_VCO) / 1e6, per_cycle))

    passed = bool(dividers.exact and np.all(counts == N) and approach.nearer
                  and correction.right_sign)
    figures = [("locked", int(passed)), ("dividers_exact", int(dividers.exact)),
               ("cnt_edges", dividers.cnt_edges),
               ("start_offset_ps", approach.start_offset * 1e12),
               ("end_offset_ps", approach.end_offset * 1e12),
               ("count_min", int(counts.min())), ("count_max", int(counts.max())),
               ("correction_judged", correction.judged),
               ("correction_wrong", correction.wrong),
               ("enable_offset_ps", (start_errors[0] - lock_error) * 1e12),
               ("start_charge_fc", float(np.sum(start_charge)) * 1e15),
               ("preset_error_mhz", (record.frequency - F_VCO) / 1e6), ("vctrl_v", vctrl),
               ("cpu_s", cpu[-1])]
    return TransistorRun(passed, approach, start_errors[0] - lock_error, per_cycle, figures,
                         record)


def placed(run, offset):
    """The judged cycles start on the aimed side of lock, near the aimed offset."""
    start = run.approach.start_offset * np.sign(offset)
    return PLACED[0] * abs(offset) <= start <= PLACED[1] * abs(offset)


def enable_aim(offset, enable_offset, start_offset):
    """Offset to aim the enable edge at so that the judged cycles start offset from lock, from
    an earlier run that moved from enable_offset at its enable edge to start_offset at its
    judged start while the gm cell started."""
    return offset + enable_offset - start_offset


def placed_run(bench, name, earlier, vctrl, kvco, lock_error, offset, period):
    """A transistor run placed from an earlier record and, if its judged cycles missed their side
    or their distance, once more from its own record, aimed past the phase that the gm cell's
    start moved: the sampler pulls the open tank by an amount that follows the reference's
    phase, which the placing record held elsewhere."""
    run = transistor_run(bench, name, earlier, vctrl, kvco, lock_error, offset, period)
    if not placed(run, offset):
        aim = enable_aim(offset, run.enable_offset, run.approach.start_offset)
        log("  judged from %+.2f ps against %+.1f ps aimed; run again from its own record, the "
            "enable edge aimed at %+.2f ps" % (run.approach.start_offset * 1e12, offset * 1e12,
                                              aim * 1e12))
        run = transistor_run(bench, name + "_again", run.record, vctrl, kvco, lock_error, aim,
                             period)
    return run


def two_runs(bench, kvco, vctrl_lock, folder):
    """Settling run with behavioural oscillator and dividers, a reference step in it, then two
    transistor runs started either side of lock once the tank has settled."""
    period = 1 / F_VCO

    # Hold the loop open with the reference running until the tank has settled, twice
    warm, vctrl_preset, kvco_local = settled_gain(bench, kvco, vctrl_lock)
    _, sample_delay, pulse_delay, pulse_width = bench.pulse_timing(warm.raw,
                                                                   warm.enable - T_REF / 2)
    edge_offset = bench.reference_edges(warm.raw)[0] - REF_START
    log("  sample %.1f ps after ref, pulse %.3f ns" % (sample_delay * 1e12, pulse_width * 1e9))

    # Fit the behavioural oscillator to the settled transistor one at this corner
    kvco_open, kvco = kvco, kvco_local
    vctrl_settle = vctrl_preset
    parameters = {"vco": {"fbottom": F_VCO + kvco * (0.6 - vctrl_settle), "fstep": 0,
                          "kvco": kvco, "amplitude": warm.swing, "common": warm.common,
                          "tuning_r": bench.tuning.r, "tuning_c": bench.tuning.c}}
    keep = [leaf for leaf in LEAVES if leaf not in OSCILLATOR_AND_DIVIDERS]
    settle = Bench(bench.corner, folder, includes_for(bench.corner, folder, keep, parameters),
                   bench.vdd, max_step=SETTLE_MAX_STEP)
    settle.band, settle.trim, settle.filter = bench.band, bench.trim, bench.filter
    settle.tuning = bench.tuning
    timed = estimate(bench, kvco, warm.raw, warm.swing, warm.enable - T_REF / 2)
    values = timed.values
    settle.gm_code = bench.gm_code

    # Start the settling run away from the lock point that the detector run found on its sine,
    # as the behavioural oscillator gives; its lock crossings fall at odd half periods
    settle.lock_lag = bench.lock_lag = lag_after_lock_crossing(
        bench.detector.lock_phase[bench.gm_code], period)
    log("  lock point from the detector run: sampling edge %.1f ps after the lock crossing"
        % (settle.lock_lag * 1e12))
    settle_devices = settle.devices()
    raw, cpu, edges, before, settled, stepped = settling_run(
        settle, values, vctrl_settle, sample_delay, edge_offset, period)
    lock_error = settled.errors[-1]
    settle_correction = judge.judge_correction(
        *settle.corrections(raw, edges[:before], settled.errors), lock_error)
    log("  start %.1f ps from lock, last 10 cycles within %.3f ps, %.3f ps still to go"
        % (settled.start_distance * 1e12, settled.lock.phase_span * 1e12,
           settled.remaining * 1e12))
    log("  after the step: last 10 cycles within %.3f ps, %.3f ps still to go"
        % (stepped.lock.phase_span * 1e12, stepped.remaining * 1e12))

    # Compare the response to the step with the model
    step_edges = edges[before:]
    errors = judge.unwrap(measure.phase_error(settle.crossings(raw), step_edges), period,
                          lock_error)
    levels = [np.interp(step_edges, raw["time"], raw[name]) - vctrl_settle
              for name in ("v(xcore.vctrl)", "v(xcore.xlpf.zero)")]
    difference, _ = step_agreement(values, errors, lock_error, *levels)
    log("  model agreement from the %.0f ps reference step on the settling run: %.1f %% of the "
        "step" % (PHASE_STEP * 1e12, difference))

    # Transistor runs from either side of lock, the second placed from the first's record
    above = placed_run(bench, "above", warm, vctrl_preset, kvco, lock_error, TRANSISTOR_STEP,
                       period)
    below = placed_run(bench, "below", above.record, vctrl_preset, kvco, lock_error,
                       -TRANSISTOR_STEP, period)
    sides = above.approach.start_offset * below.approach.start_offset < 0
    timed.per_cycle = per_cycle = above.per_cycle
    timed.projected = per_cycle * (WARM_UP / T_REF + timed.cycles + settling_cycles(
        values, PHASE_STEP) + 10)
    log("whole loop at %.1f s a reference cycle: %.0f s projected from the operating point "
        "through lock and a step" % (per_cycle, timed.projected))
    drift_ok = warm.drift <= DRIFT_LIMIT

    locked = bool(settled.locked and stepped.locked and drift_ok and sides
                  and above.passed and below.passed)
    figures = [
        ("locked", int(locked)),
        ("drift_mhz", warm.drift / 1e6),
        ("open_kvco_mhz_per_v", kvco_open / 1e6),
        ("warm_error_mhz", (warm.frequency - F_VCO) / 1e6),
        ("warm_vctrl_v", warm.vctrl),
        ("settle_locked", int(settled.locked)),
        ("settle_start_distance_ps", settled.start_distance * 1e12),
        ("settle_last10_span_ps", settled.lock.phase_span * 1e12),
        ("settle_remaining_ps", settled.remaining * 1e12),
        ("settle_last10_count_min", settled.lock.count_min),
        ("settle_last10_count_max", settled.lock.count_max),
        ("settle_dividers_exact", int(settled.dividers.exact)),
        ("settle_cycles", before),
        ("settle_lock_error_ps", lock_error * 1e12),
        ("lock_lag_ps", bench.lock_lag * 1e12),
        ("settle_correction_judged", settle_correction.judged),
        ("settle_correction_wrong", settle_correction.wrong),
        ("step_locked", int(stepped.locked)),
        ("step_last10_span_ps", stepped.lock.phase_span * 1e12),
        ("step_remaining_ps", stepped.remaining * 1e12),
        ("step_cycles", edges.size - 1 - before),
        ("agreement_pct", difference),
        ("settle_vctrl_v", vctrl_settle),
        ("settle_cpu_s", cpu[-1]),
        ("settle_mos", settle_devices),
        ("common_mode_v", warm.common),
    ]
    figures += [("transistor_sides", int(sides))]
    for label, run in (("above", above), ("below", below)):
        figures += [("transistor_%s_%s" % (label, name), value) for name, value in run.figures]
    return figures + common_figures(bench, kvco, timed) + [
        ("transistor_" + name, value) for name, value in bench.divider(above.record.raw)]


def whole_loop(bench, kvco, vctrl_lock, transistors, plot_path):
    """The whole loop from its operating point: held open while the tank settles, closed
    START_OFFSET from the lock point that the detector runs give, settled, then a reference
    step of PHASE_STEP and settled again."""
    period = 1 / F_VCO
    warm, vctrl_preset, kvco = settled_gain(bench, kvco, vctrl_lock)
    _, sample_delay, _, _ = bench.pulse_timing(warm.raw, warm.enable - T_REF / 2)
    timed = estimate(bench, kvco, warm.raw, warm.swing, warm.enable - T_REF / 2)
    values = timed.values
    before = timed.cycles
    after = settling_cycles(values, PHASE_STEP) + 10 + MARGIN_CYCLES

    # Close the loop START_OFFSET from the lock point, stepping the reference once settled
    if {"sampler", "gmcell"} <= set(transistors):
        bench.lock_lag = corner_lock_lag(bench.share, values)
    target = bench.lock_lag - sample_delay + START_OFFSET
    delay = place(warm, target, warm.frequency + kvco * (vctrl_preset - warm.vctrl), period)
    enable = warm.enable - warm.delay + delay
    # The reference's edges lag its nominal start by the pulser's input delay, so the step
    # goes in half a cycle ahead of the edge that it moves
    step_from = enable + (before - 0.5) * T_REF
    stop = step_from + (after + 0.5) * T_REF + 0.5e-9
    switch = enable - ENABLE_LEAD
    drive = "ven_gm en_gm_drive 0 pwl(0 0 %.6g 0 %.6g %.4g)" % (switch, switch + ENABLE_EDGE,
                                                                bench.vdd)
    log("whole loop: enable edge at %.1f ns, %d cycles, a %.0f ps step of the reference, %d "
        "cycles" % (enable * 1e9, before, PHASE_STEP * 1e12, after))
    reference = deck.reference_pwl(bench.vdd, delay, stop, step_from, PHASE_STEP)
    raw, cpu = bench.simulate("loop", vctrl_preset, stop, delay, reference=reference,
                              pauses=(enable, enable + SLICE_LENGTH),
                              overrides={"en_gm": "en_gm_drive"}, extra=[drive])
    timed.per_cycle = (cpu[1] - cpu[0]) / (SLICE_LENGTH / T_REF)
    timed.projected = cpu[-1]

    # Judge lock before the step and at the end
    oscillator = bench.crossings(raw)
    opposite = bench.crossings(raw, opposite=True)
    edges = bench.reference_edges(raw, min(oscillator[-1], opposite[-1]))
    first = int(np.argmin(np.abs(edges - enable)))
    step_edge = first + before
    edges = edges[first:]
    if edges.size < before + after + 1:
        raise SystemExit("the whole loop holds %d reference edges from the enable edge, not %d"
                         % (edges.size, before + after + 1))
    fb, cnt = bench.divided(raw)
    settled = judge.judge_settling(oscillator, opposite, edges[:before], period, N, 10, 1e-12,
                                   LEAST_START, fb, cnt)
    stepped = judge.judge_settling(oscillator, opposite, edges[before:], period, N, 10, 1e-12,
                                   PHASE_STEP / 2, fb, cnt)
    lock_error = settled.errors[-1]
    errors = judge.unwrap(measure.phase_error(oscillator, edges), period, lock_error)
    levels = [np.interp(edges[before:], raw["time"], raw[name])
              - np.interp(edges[before - 1], raw["time"], raw[name])
              for name in ("v(xcore.vctrl)", "v(xcore.xlpf.zero)")]
    difference, model = step_agreement(values, errors[before:], lock_error, *levels)
    log("  locked before the step %s (last 10 within %.3f ps, %.3f ps to go), after %s "
        "(%.3f ps, %.3f ps); model agreement from the step %.1f %%"
        % (settled.locked, settled.lock.phase_span * 1e12, settled.remaining * 1e12,
           stepped.locked, stepped.lock.phase_span * 1e12, stepped.remaining * 1e12,
           difference))
    locked = settled.locked and stepped.locked and warm.drift <= DRIFT_LIMIT

    report([("locked", int(locked)), ("drift_mhz", warm.drift / 1e6),
            ("start_error_ps", (errors[0] - lock_error) * 1e12),
            ("settle_locked", int(settled.locked)),
            ("start_distance_ps", settled.start_distance * 1e12),
            ("last10_span_ps", settled.lock.phase_span * 1e12),
            ("remaining_ps", settled.remaining * 1e12),
            ("dividers_exact", int(settled.dividers.exact)),
            ("step_locked", int(stepped.locked)),
            ("step_last10_span_ps", stepped.lock.phase_span * 1e12),
            ("step_remaining_ps", stepped.remaining * 1e12),
            ("agreement_pct", difference), ("cycles", before + after),
            ("step_edge", step_edge), ("vctrl_v", vctrl_preset), ("cpu_s", cpu[-1])]
           + common_figures(bench, kvco, timed) + bench.divider(raw))

    if plot_path:
        if len(transistors) == len(LEAVES):
            source = "schematic"
        elif transistors:
            source = "schematic of " + ", ".join(transistors) + ", the rest stand-ins"
        else:
            source = "behavioural stand-ins"
        model = np.concatenate([np.full(before, np.nan), model])
        plot(plot_path, edges, errors - lock_error, model - lock_error, raw["time"],
             raw["v(xcore.vctrl)"], bench.corner, source)
    return 0


def report(figures):
    for name, value in figures:
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, (int, np.integer))
                                 else ("%.4f" % value)))


def plot(path, edges, errors, model, time, vctrl, corner, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(edges * 1e9, errors * 1e12, "o-", markersize=3, label=source)
    top.plot(edges * 1e9, model * 1e12, "--", label="model from the step")
    top.set_ylabel("phase error (ps)")
    top.legend()
    top.grid(True)
    bottom.plot(time * 1e9, vctrl)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(True)
    figure.suptitle("LEPOD lock transient, %s, %s" % (source, corner))
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
