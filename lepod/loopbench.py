# Closed-loop bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lepod import deck, measure
from lepod.loopmodel import LoopValues, bandwidth_and_margin, settling_cycles, simulate
from lepod.rawfile import read_raw

LEAVES = ["vco", "vcobuf", "spdiv", "outbuf", "sampler", "gmcell", "pulser", "lpf", "vwin",
          "pfd", "cp", "cmldiv2", "divmux", "tspc15", "tspc8", "bias"]
CORNER_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}

F_VCO = 7.5e9
T_REF = 4e-9
N = 30

# Preset codes at each corner
BAND = {"tt": 8, "ss_hot": 8, "ff_cold": 10}
TRIM = {"tt": 3, "ss_hot": 2, "ff_cold": 7}

# gm cell at tt, from its block bench: gm and output current limit of each code
GM_SIEMENS = {0: 0.087e-3, 1: 0.113e-3, 2: 0.162e-3, 3: 0.204e-3}
GM_LIMIT = {0: 10e-6, 1: 16e-6, 2: 37e-6, 3: 47e-6}

# Sampled share of the tank swing, the lock crossing (rising crossing of the first node minus
# the second), and how far the sampling edge leads it; the transistor lead is the one that the
# whole loop settled to at tt
SAMPLER_GAIN = 0.76
LOCK_CROSSING = ("xcore.tn", "xcore.tp")
LOCK_LEAD = -6e-12
STANDIN_LOCK_LEAD = -5e-12

TARGET_BANDWIDTH = 4.3e6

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
START_OFFSET = 13e-12
SLICE_LENGTH = 20e-9
SLICE_DELAY = 6e-9
TWO_RUN_LIMIT = 1800
MARGIN_CYCLES = 5
MAX_BAND_STEPS = 5
LOCK_ATTEMPTS = 4
LOCK_TOLERANCE = 0.2e6
LOCK_STOP = REF_DELAY + 2e-9
LOCK_WINDOW = 12e-9
BAND_STEP = 65e6


def log(message):
    print(message, flush=True)


class Bench:
    def __init__(self, corner, folder, includes, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.band = BAND[corner]
        self.trim = TRIM[corner]
        self.gm_code = 1
        self.lock_lead = LOCK_LEAD
        self.folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(self.folder)

    def simulate(self, name, vctrl, stop, ref_delay=REF_DELAY, closed=True, pauses=()):
        overrides = {} if closed else {"en_gm": 0}
        initial = {"xcore.vctrl": vctrl, "xcore.xlpf.zero": vctrl,
                   "xcore.tp": self.vdd / 2 + 0.2, "xcore.tn": self.vdd / 2 - 0.2,
                   "xcore.dp": 0.05, "xcore.dn": 0.0}
        path = self.folder / (name + ".sp")
        deck.write_deck(path, self.includes, self.vdd, self.band, self.trim, self.gm_code,
                        ref_delay, stop, name + ".raw", initial, overrides, pauses=pauses)
        cpu = deck.run(path, self.folder, name + ".log")
        return read_raw(self.folder / (name + ".raw")), cpu

    def open_loop(self, name, vctrl, stop=OPEN_STOP, window=3e-9):
        """Frequency and amplitude over the window that ends at the first ref edge or the stop."""
        raw, _ = self.simulate(name, vctrl, stop, closed=False)
        time = raw["time"]
        end = min(stop, REF_DELAY)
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
            if VCTRL_WINDOW[0] <= vctrl_lock <= VCTRL_WINDOW[1]:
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
            if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1] or slope <= 0:
                log("  7.5 GHz leaves the window")
                return None
        log("  no convergence within %d runs" % LOCK_ATTEMPTS)
        return None

    def step_band(self, kvco, vctrl_lock):
        # Step by the bands that the frequency error mid-window spans, at least one
        f_mid = F_VCO - (vctrl_lock - sum(VCTRL_WINDOW) / 2) * kvco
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

    def pulse_timing(self, raw):
        # Time the sampling edge and the gate pulse against the first ref edge
        time = raw["time"]
        ref = measure.crossings(time, raw["v(ref)"], "rising", self.vdd / 2)
        clks = measure.crossings(time, raw["v(xcore.clks)"], "falling", self.vdd / 2)
        pulse_on = measure.crossings(time, raw["v(xcore.pulse)"], "rising", self.vdd / 2)
        pulse_off = measure.crossings(time, raw["v(xcore.pulse)"], "falling", self.vdd / 2)
        edge = ref[0]
        sample = clks[clks > edge][0] - edge
        start = pulse_on[pulse_on > edge][0]
        width = pulse_off[pulse_off > start][0] - start
        return edge, sample, start - edge - sample, width


def unwrap(errors, period=1 / F_VCO):
    # Refer every error to the last one, so a lock point near half a period never wraps
    reference = errors[-1]
    return (errors - reference + period / 2) % period - period / 2 + reference


def includes_for(corner, folder, transistors=LEAVES):
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    root = deck.ROOT
    cells = [str(root / "build" / (leaf + ".spice")) for leaf in transistors]
    standins = [leaf for leaf in LEAVES if leaf not in transistors]
    if standins:
        Path(folder).mkdir(parents=True, exist_ok=True)
        deck.standins(Path(folder) / "standins.sp", standins)
        cells.append(str(Path(folder) / "standins.sp"))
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
        bench.lock_lead = STANDIN_LOCK_LEAD

    # Find a band whose 7.5 GHz point lies inside the window
    kvco, vctrl_lock = bench.find_band()

    # Time 20 ns of the closed loop with an early reference
    raw, cpu = bench.simulate("slice", vctrl_lock, SLICE_DELAY + SLICE_LENGTH, SLICE_DELAY,
                              pauses=(SLICE_DELAY,))
    if len(cpu) != 2:
        raise SystemExit("the slice reported %d CPU times, not 2" % len(cpu))
    per_cycle = (cpu[1] - cpu[0]) / (SLICE_LENGTH / T_REF)
    edge, sample_delay, pulse_delay, pulse_width = bench.pulse_timing(raw)
    swing = measure.amplitude(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"],
                              SLICE_DELAY - 3e-9, SLICE_DELAY)
    divider = bench.divider(raw)

    # Choose gm as the logic does, for a bandwidth nearest the plan's 4.3 MHz
    choices = {}
    for code, gm in GM_SIEMENS.items():
        trial = LoopValues(kvco_hz_per_v=kvco, amplitude_v=SAMPLER_GAIN * swing, gm_s=gm,
                           pulse_s=pulse_width, pulse_delay_s=pulse_delay,
                           current_limit_a=GM_LIMIT[code])
        choices[code] = (abs(np.log(bandwidth_and_margin(trial)[0] / TARGET_BANDWIDTH)), trial)
    bench.gm_code = min(choices, key=lambda code: choices[code][0])
    values = choices[bench.gm_code][1]

    # Estimate the run length from the measured gain and amplitude
    f_unity, margin = bandwidth_and_margin(values)
    settle = settling_cycles(values, START_OFFSET)
    cycles = settle + 10 + MARGIN_CYCLES
    projected = per_cycle * (REF_DELAY / T_REF + cycles)
    log("loop estimate with gm code %d: %.2f MHz, %.1f deg, settles in %d cycles; %d cycles to run"
        % (bench.gm_code, f_unity / 1e6, margin, settle, cycles))
    log("slice: %.1f s CPU for 20 ns of reference, %.1f s a reference cycle, %.0f s projected"
        % (cpu[1] - cpu[0], per_cycle, projected))
    common = [("band", bench.band), ("trim", bench.trim), ("gm_code", bench.gm_code),
              ("kvco_mhz_per_v", kvco / 1e6), ("amplitude_v", swing),
              ("pulse_ns", pulse_width * 1e9), ("estimate_bandwidth_mhz", f_unity / 1e6),
              ("estimate_margin_deg", margin), ("estimate_cycles", cycles),
              ("cpu_s_per_cycle", per_cycle), ("projected_cpu_s", projected)]
    if projected > TWO_RUN_LIMIT and not args.full:
        log("note: the whole transistor loop would take %.0f minutes of one core, over the 30 "
            "minutes past which the two-run scheme serves in its place; that scheme is not built, "
            "so lock is not shown at this corner" % (projected / 60))
        report([("locked", 0)] + common + divider)
        return 0

    # Refine the lock point; step the band when it leaves the window
    for step in range(MAX_BAND_STEPS):
        found = bench.refine(vctrl_lock, kvco)
        if found:
            raw, vctrl_lock, f_lock, swing = found
            break
        bench.step_band(kvco, vctrl_lock)
        kvco, vctrl_lock = bench.find_band()
    else:
        raise SystemExit("no band holds 7.5 GHz inside the window after %d steps" % MAX_BAND_STEPS)

    # Place the first ref edge a set distance from the expected lock point
    edge, sample_delay, pulse_delay, pulse_width = bench.pulse_timing(raw)
    rising = bench.crossings(raw)
    nearest = rising[np.argmin(np.abs(rising - (edge + sample_delay)))]
    ref_delay = REF_DELAY + (nearest - bench.lock_lead - sample_delay + START_OFFSET) - edge
    stop = ref_delay + cycles * T_REF + 0.5e-9
    log("open loop at lock: %.5f GHz, %.3f V peak, sample %.1f ps after ref, pulse %.3f ns"
        % (f_lock / 1e9, swing, sample_delay * 1e12, pulse_width * 1e9))

    # Run the whole loop
    raw, cpu = bench.simulate("loop", vctrl_lock, stop, ref_delay)
    time = raw["time"]
    ref_edges = measure.crossings(time, raw["v(ref)"], "rising", vdd / 2)
    oscillator = bench.crossings(raw)
    opposite = bench.crossings(raw, opposite=True)
    ref_edges = ref_edges[ref_edges < min(oscillator[-1], opposite[-1])]
    errors = unwrap(measure.phase_error(oscillator, ref_edges))

    # Count the crossings that lie farther from the reference edges, so none sits on an edge
    counted = max((oscillator, opposite),
                  key=lambda times: np.min(np.abs(measure.phase_error(times, ref_edges))))
    counts = measure.cycle_counts(counted, ref_edges)
    judgement = measure.judge_lock(counts, errors, ratio=N, cycles=10, tolerance=1e-12)
    start_distance = abs(errors[0] - errors[-1])
    locked = judgement.counts_exact and judgement.phase_steady and start_distance >= 10e-12


    # Compare with the loop estimate from the same start
    model = simulate(values, errors[0] - errors[-1], errors.size) + errors[-1]
    difference = 100 * np.max(np.abs(model - errors)) / start_distance

    report([("locked", int(locked)), ("start_error_ps", errors[0] * 1e12),
            ("final_error_ps", errors[-1] * 1e12), ("start_distance_ps", start_distance * 1e12),
            ("last10_span_ps", judgement.phase_span * 1e12),
            ("last10_count_min", judgement.count_min), ("last10_count_max", judgement.count_max),
            ("cycles", counts.size), ("vctrl_lock_v", vctrl_lock),
            ("estimate_difference_pct", difference), ("cpu_s", cpu[-1])]
           + common + bench.divider(raw))

    if args.plot:
        if len(transistors) == len(LEAVES):
            source = "schematic"
        elif transistors:
            source = "schematic of " + ", ".join(transistors) + ", the rest stand-ins"
        else:
            source = "behavioural stand-ins"
        plot(args.plot, ref_edges, errors, model, time, raw["v(xcore.vctrl)"], corner, source)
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
    top.plot(edges * 1e9, model * 1e12, "--", label="loop estimate")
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
