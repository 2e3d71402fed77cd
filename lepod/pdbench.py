# Phase-detector bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lepod import deck, detector, measure, modelbench
from lepod.divjudge import choose_trim
from lepod.measure import MeasureError
from lepod.ports import PORTS
from lepod.rawfile import read_raw
from lepod.vcobench import log_cpu

LEAVES = ["vco", "vcobuf", "spdiv", "outbuf", "cmldiv2", "divmux", "sampler", "gmcell",
          "pulser", "lpf", "bias"]
CORNER_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26, "slow_cold": 1.14,
              "fast_hot_low": 1.14}

# Band search from the logic's first band, stepped until the 7.5 GHz point lies inside the
# window, at the trim code that the logic holds until its trim search
F_VCO = 7.5e9
FIRST_BAND = 8
BAND_SEARCH_TRIM = 4
BAND_WINDOW = (0.35, 0.65)
BAND_STEP = 65e6
MAX_BAND_STEPS = 5

N = 30
T_REF = 4e-9
MAX_STEP = 2.6e-12
# The oscillator's start-up kick is a differential current impulse, so the coupling capacitors
# of the sampler keep the operating point's charge and the held voltages start centred.
KICK_A = 2e-3
FIRST_EDGE = 8e-9
FREQUENCY_WINDOW = (5e-9, 8e-9)
LEAST_SWING = 0.2
# Oscillator control in the sweep, and the second point for its gain
VCTRL_OSC = 0.6
VCTRL_STEP = 0.15
GM_VCTRL = 0.6
OFFSET_LEVELS = (0.3, 0.6, 0.9)
OFFSET_CODE = 1
LINEAR_CODE = 1
CODES = (0, 1, 2, 3)
# Sampling offsets from the lock crossing: a settling cycle, a pair either side of the zero for
# each code's gain and for the offsets at the other output levels, then the linearity sweep
NEAR = 3e-12
BRACKET = 6e-12
SWEEP = (8e-12, 13e-12, 18e-12, 24e-12, 30e-12)
# The held input crosses zero this long after the lock crossing (sampler's track delay, from a
# run at tt); targets are placed about that point and every offset is measured again
HELD_LAG = 11.5e-12
# The lag run's offsets from the lock crossing; the held zero moves with the sampler's level
# and corner by more than the pairs about it are apart, so it is found at the corner first
LAG_OFFSETS = (-6e-12, 0.0, 6e-12, 12e-12, 18e-12, 24e-12, 30e-12)
# Delay from the divided tank's edge to the reference's mid-swing through the bench's ideal
# elements (bridges, ramp threshold, shaping RC), from a run at tt; the pulser's own delay is
# measured at the corner, and every offset is measured again in the sweep itself
LOCK_PATH = 75e-12
LEAST_DELAY = 30e-12
LINEAR_TOLERANCE = 0.10
GM_LINEAR_V = 0.3
TARGET_CROSSOVER = 4.3e6
# Charge window around each gate pulse: the output's switching transients settle within it
WINDOW_BEFORE = 0.3e-9
WINDOW_AFTER = 0.8e-9
# The hold is read from this long after the sampling edge, once its clock edge has passed
HOLD_SETTLE = 0.1e-9
SAVED = ["v(tp)", "v(tn)", "v(ref)", "v(clks)", "v(pulse)", "v(hp)", "v(hn)", "i(vout)",
         "v(xsampler.xp)", "v(xsampler.xn)"]


def log(message):
    print(message, flush=True)


def bias_instance(connections):
    """The bias block instantiated by its port list; unnamed outputs get their own nets."""
    ports = PORTS["bias"].split()
    nets = [connections.get(port, "bias_" + port) for port in ports]
    return "xbias %s bias" % " ".join(nets)


def bits(value, width):
    return ["vdd" if (value >> k) & 1 else "0" for k in reversed(range(width))]


class Bench:
    def __init__(self, corner, folder, includes, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.band = FIRST_BAND
        self.trim = BAND_SEARCH_TRIM
        self.cpu = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(self.folder)

    def write(self, name, vctrl_osc, stop, ref_delay=None, schedule=(), gm_code=1, en_gm=True,
              tank_period=T_REF / N):
        """A deck of the detector on the real oscillator, bias and buffer loads.

        With a schedule of (delay, code, level) per cycle, the reference is the tank divided
        by 30 and delayed by each cycle's own delay, and the gm code and the held output level
        change in each cycle's low half; otherwise the reference is a 250 MHz pulse train from
        ref_delay, or stays low without one.
        """
        root = deck.ROOT
        vdd = self.vdd
        lines = ["* LEPOD phase-detector bench: %s" % name]
        lines += [".include %s" % path for path in self.includes]
        lines += [
            ".include %s" % (root / "spice" / "coils.sp"),
            ".include %s" % (root / "spice" / "serload.sp"),
            "vdd vdd 0 %.4g" % vdd,
            bias_instance({"en": "vdd", "ib_vco": "ib_vco", "ib_vcobuf": "ib_vcobuf",
                           "ib_outbuf": "ib_outbuf", "ib_gm": "ib_gm",
                           "ib_pulser": "ib_pulser", "ib_cmldiv": "ib_cmldiv",
                           "vdd": "vdd", "vss": "0"}),
            "xvco tp tn vctrl %s vdd ib_vco vdd 0 vco" % " ".join(bits(self.band, 4)),
            "xlosc tp tn osc_tap 0 osc_coil",
            "xvcobuf tp tn ct vdd ib_vcobuf vdd 0 vcobuf",
            "xlct ct 0 0 ct_coil",
            "xldiv dp dn ct 0 div_coil",
            "xspdiv dp dn %s bias_vlo bias_vhi 0 spdiv" % " ".join(bits(self.trim, 3)),
            "xoutbuf dp dn outp outn ib_outbuf vdd 0 outbuf",
            "xload outp outn vdd 0 serload",
            "xcmldiv2 tp tn cdp cdn vdd ib_cmldiv vdd 0 cmldiv2",
            "cwcdp cdp 0 10f",
            "cwcdn cdn 0 10f",
            "vvctrl vctrl 0 %.4g" % vctrl_osc,
            "ikick tn tp pulse(0 %.4g 0.1n 20p 20p 40p 1)" % KICK_A,
            *self.reference(ref_delay, schedule, tank_period),
            "rref refsrc ref 100",
            "xpulser ref clks clksb pulse clk125 ib_pulser vdd 0 pulser",
            "cwclk125 clk125 0 10f",
            "xsampler tp tn clks clksb hp hn vdd 0 sampler",
            "xgm hp hn pulse en_gm gm1 gm0 gmout ib_gm vdd 0 gmcell",
            "ven en_gm 0 %.4g" % (vdd if en_gm else 0),
            "vout gmout level 0",
            *self.controls(schedule, gm_code),
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "save %s" % " ".join(SAVED),
            "tran %.4g %.6g 0 %.4g" % (MAX_STEP, stop, MAX_STEP),
            "rusage all",
            "write %s.raw" % name,
            ".endc",
            ".end",
        ]
        path = self.folder / (name + ".sp")
        path.write_text("\n".join(lines) + "\n")
        return path

    def reference(self, ref_delay, schedule, tank_period=T_REF / N):
        vdd = self.vdd
        if not schedule:
            if ref_delay is None:
                return ["vref refsrc 0 0"]
            return ["vref refsrc 0 pulse(0 %.4g %.6g 100p 100p %.6g %.6g)"
                    % (vdd, ref_delay, T_REF / 2 - 100e-12, T_REF)]
        # Cycle k's delay in ns, as volts, while the schedule index sits at k; no edge before
        # the first cycle
        delays = [(0, 10.0)] + [(k + 1, delay * 1e9) for k, (delay, _, _) in enumerate(schedule)]
        return [
            # the tank divided by 30 through event-driven models
            "bcompare compare 0 v = %.4g*(1 + tanh((v(tn) - v(tp))/0.2))" % (vdd / 2),
            "acompare [compare] [compared] refadc",
            ".model refadc adc_bridge(in_low=%.4g in_high=%.4g rise_delay=1e-12 fall_delay=1e-12)"
            % (0.4 * vdd, 0.6 * vdd),
            "adivide compared divided divide30",
            ".model divide30 d_fdiv(div_factor=%d high_cycles=%d i_count=0 rise_delay=1e-12 "
            "fall_delay=1e-12)" % (N, N // 2),
            "adivided [divided] [div] refdac",
            ".model refdac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)",
            # schedule index: one volt over each low half of div from the first edge on
            "bindex 0 index i = %.6g*(1 - v(div))*(time > %.6g)"
            % (1e-12 / (N // 2 * tank_period), FIRST_EDGE),
            "cindex index 0 1p",
            "rindex index 0 1e12",
            # delay ramp, 1 V/ns while div is high
            "bramp 0 ramp i = 1e-3*v(div)*(time > 0)",
            "breset ramp 0 i = 10*v(ramp)*(1 - v(div))",
            "cramp ramp 0 1p",
            "rramp ramp 0 1e12",
            "bdelay delay 0 v = %s" % table("v(index)", delays),
            "bedge edge 0 v = %.4g*(1 + tanh((v(ramp) - v(delay))/0.03))" % (vdd / 2),
            "rshape edge shaped 45",
            "cshape shaped 0 1p",
            "eref refsrc 0 shaped 0 1",
        ]

    def controls(self, schedule, gm_code):
        vdd = self.vdd
        if not schedule:
            gm1, gm0 = bits(gm_code, 2)
            return ["vgm1 gm1 0 %.4g" % (vdd if gm1 == "vdd" else 0),
                    "vgm0 gm0 0 %.4g" % (vdd if gm0 == "vdd" else 0),
                    "vlevel level 0 %.4g" % GM_VCTRL]
        first = schedule[0]
        rows = [(0, first)] + [(k + 1, row) for k, row in enumerate(schedule)]
        return [
            "bgm1 gm1 0 v = %s" % table("v(index)", [(k, vdd * ((code >> 1) & 1))
                                                     for k, (_, code, _) in rows]),
            "bgm0 gm0 0 v = %s" % table("v(index)", [(k, vdd * (code & 1))
                                                     for k, (_, code, _) in rows]),
            "blevel level 0 v = %s" % table("v(index)", [(k, level) for k, (_, _, level) in rows]),
        ]

    def run(self, name, *args, **kwargs):
        path = self.write(name, *args, **kwargs)
        cpu = deck.run(path, self.folder, name + ".log")
        self.cpu += cpu[-1]
        return read_raw(self.folder / (name + ".raw")), cpu[-1]

    def open_pair(self, prefix):
        """Open-loop runs at VCTRL_OSC, with the reference from FIRST_EDGE, and VCTRL_OSC +
        VCTRL_STEP: the first's raw, frequency and swing, and the oscillator's gain."""
        stop = FIRST_EDGE + 1.5e-9
        raw, _ = self.run(prefix + "open", VCTRL_OSC, stop, ref_delay=FIRST_EDGE)
        frequency, swing = oscillator(raw)
        high, _ = oscillator(self.run(prefix + "open_high", VCTRL_OSC + VCTRL_STEP,
                                      FIRST_EDGE)[0])
        kvco = (high - frequency) / VCTRL_STEP
        if kvco <= 0:
            raise SystemExit("oscillator gain is not positive: %.4g Hz/V" % kvco)
        return raw, frequency, swing, kvco

    def find_band(self):
        """Step the band until its 7.5 GHz point lies inside the window; the open pair of the
        band found and its 7.5 GHz point."""
        for _ in range(MAX_BAND_STEPS):
            log("pd: band %d at vctrl %.2f and %.2f V, trim %d" % (
                self.band, VCTRL_OSC, VCTRL_OSC + VCTRL_STEP, self.trim))
            pair = self.open_pair("band%02d_" % self.band)
            vctrl_lock = lock_control(pair[1], pair[3])
            log("  %.4f GHz, Kvco %.1f MHz/V, 7.5 GHz at %.3f V"
                % (pair[1] / 1e9, pair[3] / 1e6, vctrl_lock))
            following = next_band(self.band, vctrl_lock, pair[3])
            if following is None:
                return pair, vctrl_lock
            self.band = following
        raise SystemExit("no band holds 7.5 GHz inside the window after %d steps"
                         % MAX_BAND_STEPS)


def lock_control(frequency, kvco, vctrl=VCTRL_OSC, target=F_VCO):
    """Control voltage at the target on the line through frequency at vctrl with slope kvco."""
    if not np.isfinite(frequency) or not np.isfinite(kvco):
        raise SystemExit("the band's frequency or gain is missing")
    if kvco <= 0:
        raise SystemExit("oscillator gain is not positive: %.4g Hz/V" % kvco)
    return vctrl + (target - frequency) / kvco


def next_band(band, vctrl_lock, kvco, window=BAND_WINDOW, step=BAND_STEP, target=F_VCO):
    """None when the target lies inside the window, else the band to try next.

    The step covers the bands that the frequency error at the window's middle spans, at least
    one; a higher band runs faster.
    """
    if not np.isfinite(vctrl_lock) or not kvco > 0:
        raise SystemExit("the band's 7.5 GHz point or gain is missing")
    if window[0] <= vctrl_lock <= window[1]:
        return None
    middle = target - (vctrl_lock - sum(window) / 2) * kvco
    steps = int(round((target - middle) / step)) or (1 if middle < target else -1)
    following = min(15, max(0, band + steps))
    if following == band:
        raise SystemExit("7.5 GHz lies beyond the end band %d" % band)
    return following


def table(variable, steps):
    """A B-source pwl() of variable that holds each step's value around its index and moves
    to the next one over the middle tenth between them."""
    points = []
    for number, (index, value) in enumerate(steps):
        if number:
            points.append("%.4g, %.6g" % (index - 0.55, steps[number - 1][1]))
            points.append("%.4g, %.6g" % (index - 0.45, value))
        else:
            points.append("%.4g, %.6g" % (index - 1, value))
    points.append("%.4g, %.6g" % (steps[-1][0] + 1, steps[-1][1]))
    return "pwl(%s, %s)" % (variable, ", ".join(points))


def schedule_targets():
    """(offset, code, level, role) for each cycle of the locked run."""
    rows = [(0.0, LINEAR_CODE, GM_VCTRL, "settle")]
    for sign in (-1, 1):
        rows += [(sign * NEAR, code, GM_VCTRL, "gain") for code in CODES]
    for level in OFFSET_LEVELS:
        if level != GM_VCTRL:
            rows += [(sign * BRACKET, OFFSET_CODE, level, "offset") for sign in (-1, 1)]
    for offset in SWEEP:
        rows += [(sign * offset, LINEAR_CODE, GM_VCTRL, "sweep") for sign in (-1, 1)]
    return rows


def delays_for(targets, sample_delay, tank_period, lag=HELD_LAG):
    """Divided-edge delays that put each sample at its offset after a lock crossing."""
    delays = []
    for offset, code, level, _ in targets:
        delay = (offset + lag - sample_delay) % tank_period
        while delay < LEAST_DELAY:
            delay += tank_period
        delays.append((delay, code, level))
    return delays


def lag_targets():
    """(offset, code, level, role) for each cycle of the lag run."""
    return [(0.0, LINEAR_CODE, GM_VCTRL, "settle")] + [
        (offset, LINEAR_CODE, GM_VCTRL, "lag") for offset in LAG_OFFSETS]


def held_lag(intended, landed, held):
    """Lag to place targets about the held zero: where the held input crosses zero, in
    landed offsets, less the median amount by which the edges landed late."""
    intended = np.asarray(intended, dtype=float)
    landed = np.asarray(landed, dtype=float)
    late = float(np.median(landed - intended))
    try:
        zero = detector.zero_input_value(held, landed)
    except MeasureError as error:
        raise SystemExit("pd: the lag run's held input does not cross zero (%s); held %s V"
                         % (error, " ".join("%.3f" % value for value in held)))
    return zero - late


def oscillator(raw, window=FREQUENCY_WINDOW):
    """Frequency and differential peak swing of the tank over a window."""
    time = raw["time"]
    crossings = measure.differential_crossings(time, raw["v(tn)"], raw["v(tp)"])
    inside = crossings[(crossings > window[0]) & (crossings < window[1])]
    swing = measure.amplitude(time, raw["v(tp)"], raw["v(tn)"], *window)
    if swing < LEAST_SWING:
        raise SystemExit("the tank does not oscillate: %.3g V" % swing)
    return measure.frequency(inside), swing


def cycles(raw, tank_period):
    """Per reference cycle: sampling offset, pulse start after the sample, pulse width, held
    input, charge, held common level and the hold droop (each side and the difference) up to
    the pulse, for every cycle whose charge window ends inside the run."""
    time = raw["time"]
    half = float(np.max(raw["v(clks)"])) / 2
    samples = measure.crossings(time, raw["v(clks)"], "falling", half)
    samples = samples[samples > FIRST_EDGE]
    tracks = measure.crossings(time, raw["v(clks)"], "rising", half)
    rises = measure.crossings(time, raw["v(pulse)"], "rising", half)
    falls = measure.crossings(time, raw["v(pulse)"], "falling", half)
    samples = samples[samples < falls[-1] - WINDOW_AFTER - T_REF / 2]
    lock = measure.differential_crossings(time, raw["v(tn)"], raw["v(tp)"])
    offsets = detector.wrapped_offsets(samples, lock, tank_period)
    rise = np.array([rises[rises > s][0] for s in samples])
    fall = np.array([falls[falls > r][0] for r in rise])
    track = np.array([tracks[tracks > s][0] if np.any(tracks > s) else np.inf for s in samples])
    if np.any(fall > track):
        raise SystemExit("a gate pulse ends outside the hold phase")
    held = np.interp((rise + fall) / 2, time, raw["v(hp)"] - raw["v(hn)"])
    common = np.interp((rise + fall) / 2, time, (raw["v(hp)"] + raw["v(hn)"]) / 2)
    charges = detector.window_charges(time, raw["i(vout)"], rise - WINDOW_BEFORE,
                                      fall + WINDOW_AFTER)
    droop = np.column_stack(detector.hold_droop(time, raw["v(hp)"], raw["v(hn)"],
                                                samples + HOLD_SETTLE, rise))
    return offsets, rise - samples, fall - rise, held, charges, common, droop


def switch_trough(raw, start=FIRST_EDGE):
    """Lowest level of either switch-side node after start."""
    time = raw["time"]
    inside = time > start
    return float(min(np.min(raw["v(xsampler.xp)"][inside]),
                     np.min(raw["v(xsampler.xn)"][inside])))


def gm_headroom(bench, common, code=LINEAR_CODE, held=GM_LINEAR_V):
    """Least drain-source margin over saturation of the gm cell's two tails, held inputs at
    common plus and minus half of held, from an operating point on the bias block."""
    path = bench.folder / "gm_headroom.sp"
    names = ["@n.xgm.xm%s.nsg13_lv_pmos[%s]" % (device, value)
             for device in ("tailp", "tailn") for value in ("vds", "vdss")]
    gm1, gm0 = bits(code, 2)
    lines = ["* LEPOD gm cell headroom"]
    lines += [".include %s" % name for name in bench.includes]
    lines += [
        "vdd vdd 0 %.4g" % bench.vdd,
        bias_instance({"en": "vdd", "ib_gm": "ib_gm", "vdd": "vdd", "vss": "0"}),
        "vhp hp 0 %.4g" % common,
        "vhn hn 0 %.4g" % common,
        "xgm hp hn 0 vdd %s %s vctrl ib_gm vdd 0 gmcell" % (gm1, gm0),
        "vctrl vctrl 0 %.4g" % GM_VCTRL,
        ".control",
        "set num_threads=1",
    ]
    for sign in (1, -1):
        lines += ["alter vhp = %.4g" % (common + sign * held / 2),
                  "alter vhn = %.4g" % (common - sign * held / 2),
                  "op",
                  "print %s" % " ".join(names)]
    lines += ["rusage all", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    bench.cpu += deck.run(path, bench.folder, "gm_headroom.log")[-1]
    values = {name: [] for name in names}
    for line in (bench.folder / "gm_headroom.log").read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in values:
            values[words[0].strip()].append(float(words[1]))
    if any(len(found) != 2 for found in values.values()):
        raise SystemExit("the gm cell's operating points printed no tail voltages")
    margins = [np.array(values[names[k]]) - np.array(values[names[k + 1]]) for k in (0, 2)]
    return float(np.min(margins))


def filter_values(bench):
    """R, C1 and C2 of the loop filter at the corner, from two small-signal points."""
    path = bench.folder / "lpf.sp"
    lines = ["* LEPOD loop filter values"]
    lines += [".include %s" % name for name in bench.includes]
    lines += [
        "vdd vdd 0 %.4g" % bench.vdd,
        "vfilter filter 0 dc 0.6 ac 1",
        "vmid mid 0 0.6",
        "vlo lo 0 0.3",
        "vhi hi 0 0.9",
        "xlpf filter mid lo hi 0 0 0 vdd 0 lpf",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e3 1e3",
        "let total = imag(-i(vfilter))/(2*pi*1e3)",
        "print total",
        "ac lin 1 1e9 1e9",
        "let r = 1/real(-i(vfilter))",
        "let c2 = imag(-i(vfilter))/(2*pi*1e9)",
        "print r c2",
        "rusage all",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    bench.cpu += deck.run(path, bench.folder, "lpf.log")[-1]
    values = {}
    for line in (bench.folder / "lpf.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("total", "r", "c2"):
            values[words[0]] = float(words[2])
    if set(values) != {"total", "r", "c2"}:
        raise SystemExit("the filter run printed no values")
    return values["r"], values["total"] - values["c2"], values["c2"]


def includes_for(corner, folder):
    """Decks to include: the corner and the leaves."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    root = deck.ROOT
    cells = [str(root / "build" / (leaf + ".spice")) for leaf in LEAVES]
    missing = [name for name in cells if not Path(name).exists()]
    if missing:
        raise SystemExit("missing netlists (run make): " + " ".join(missing))
    return [str(root / "benches" / "corners" / (corner + ".spice"))] + cells


def report(figures):
    for name, value in figures:
        if not np.isfinite(value):
            raise SystemExit("%s is not a number" % name)
        print("%s = %s" % (name, ("%d" % value) if isinstance(value, (int, np.integer))
                                 else ("%.4f" % value)), flush=True)


def main(argv=None):
    try:
        return measure_detector(argv)
    except MeasureError as error:
        raise SystemExit("pd: a figure could not be read: %s" % error)


def measure_detector(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD phase detector on the real oscillator")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    corner = args.corner
    if "SIGNOFF_VDD" in os.environ:
        vdd = float(os.environ["SIGNOFF_VDD"])
    elif corner in CORNER_VDD:
        vdd = CORNER_VDD[corner]
    else:
        raise SystemExit("no supply known for corner %s" % corner)
    folder = Path(args.folder or deck.ROOT / "build" / "pd" / corner)
    bench = Bench(corner, folder, includes_for(corner, folder), vdd)

    # Find the band and choose the trim code at the corner, as the logic does
    pair, vctrl_lock = bench.find_band()
    blocks = modelbench.Bench(corner, folder / "blocks", bench.includes, vdd)
    dividing, _, _ = modelbench.trim_codes(blocks, bench.band, vctrl_lock)
    bench.cpu += log_cpu(blocks.path("trim_start.log"))
    trim = choose_trim(dividing)
    log("pd: trim code %d from dividing codes %s"
        % (trim, [code for code, ok in enumerate(dividing) if ok]))

    # Oscillator gain, enable pull and the pulser's delay at that code, before any gate pulse
    if trim != bench.trim:
        bench.trim = trim
        log("pd: oscillator at vctrl %.2f and %.2f V, trim %d" % (
            VCTRL_OSC, VCTRL_OSC + VCTRL_STEP, trim))
        pair = bench.open_pair("")
    raw, f_open, swing, kvco = pair
    ref_edge = measure.crossings(raw["time"], raw["v(ref)"], "rising", vdd / 2)[0]
    sample = measure.crossings(raw["time"], raw["v(clks)"], "falling", vdd / 2)
    sample_delay = sample[sample > ref_edge][0] - ref_edge
    log("pd: gm cell off")
    disabled, _ = oscillator(bench.run("open_disabled", VCTRL_OSC, FIRST_EDGE, en_gm=False)[0])
    log("  %.4f GHz, %.3f V peak, Kvco %.1f MHz/V, sample %.1f ps after ref"
        % (f_open / 1e9, swing, kvco / 1e6, sample_delay * 1e12))

    # Held zero at the corner, from a short run of edges placed after the lock crossing
    log("pd: held zero")
    tank_period = 1 / f_open
    targets = lag_targets()
    schedule = delays_for(targets, sample_delay + LOCK_PATH, tank_period, lag=0.0)
    stop = FIRST_EDGE + (len(schedule) + 2) * T_REF + 2e-9
    raw, _ = bench.run("lag", VCTRL_OSC, stop, schedule=schedule, tank_period=tank_period)
    landed, _, _, held, _, _, _ = cycles(raw, tank_period)
    if landed.size < len(targets):
        raise SystemExit("%d sampling edges for %d scheduled cycles" % (landed.size, len(targets)))
    lag = held_lag(LAG_OFFSETS, landed[1:len(targets)], held[1:len(targets)])
    log("  held %s V at %s ps; lag %.1f ps" % (
        " ".join("%.3f" % value for value in held[1:len(targets)]),
        " ".join("%.1f" % value for value in landed[1:len(targets)] * 1e12), lag * 1e12))

    # Locked sweep: each sampling edge placed at its offset from the held zero
    log("pd: locked sweep")
    targets = schedule_targets()
    schedule = delays_for(targets, sample_delay + LOCK_PATH, tank_period, lag=lag)
    stop = FIRST_EDGE + (len(schedule) + 2) * T_REF + 2e-9
    raw, cpu = bench.run("sweep", VCTRL_OSC, stop, schedule=schedule, tank_period=tank_period)
    offsets, starts, widths, held, charges, common, droop = cycles(raw, tank_period)
    if offsets.size < len(targets):
        raise SystemExit("%d sampling edges for %d scheduled cycles" % (offsets.size, len(targets)))
    offsets, starts, widths, held, charges, common, droop = (
        values[:len(targets)] for values in (offsets, starts, widths, held, charges, common,
                                             droop))
    trough = switch_trough(raw)
    codes = np.array([row[1] for row in targets])
    levels = np.array([row[2] for row in targets])
    roles = np.array([row[3] for row in targets])
    log("  %d cycles, offsets %.1f to %.1f ps, CPU %.0f s"
        % (offsets.size, offsets.min() * 1e12, offsets.max() * 1e12, cpu))
    # Offsets from the point where the held input crosses zero
    main = ((roles == "gain") | (roles == "sweep")) & (codes == LINEAR_CODE)
    held_zero = detector.zero_input_value(held[main], offsets[main])
    offsets = offsets - held_zero
    radians = 2 * np.pi * offsets / tank_period

    # Sampled slope and gain per code; the lock crossing restores, so the charge falls
    # with the offset
    gain = roles == "gain"
    slope_v = np.polyfit(radians[gain], held[gain], 1)[0]
    figures = [("band", bench.band), ("trim_code", bench.trim), ("f_osc_ghz", f_open / 1e9),
               ("swing_v", swing),
               ("held_lag_ps", held_zero * 1e12),
               ("kvco_mhz_per_v", kvco / 1e6),
               ("gm_enable_pull_mhz", (f_open - disabled) / 1e6),
               ("as_v_per_rad", -slope_v)]
    r, c1, c2 = filter_values(bench)
    figures += [("lpf_r_ohm", r), ("lpf_c1_pf", c1 * 1e12), ("lpf_c2_pf", c2 * 1e12)]
    # Gain per code: charge per held volt from the code's own pair, times the sampled slope
    # fitted over every pair, which the offsets' scatter of a ps or two would spoil per code
    kpd = {}
    for code in CODES:
        chosen = gain & (codes == code)
        per_volt = np.polyfit(held[chosen], charges[chosen], 1)[0]
        kpd[code] = per_volt * -slope_v / T_REF
        figures += [("gm_ms_code%d" % code, per_volt / np.mean(widths[chosen]) * 1e3),
                    ("kpd_ua_per_rad_code%d" % code, kpd[code] * 1e6)]
    if min(kpd.values()) <= 0 or slope_v >= 0:
        raise SystemExit("the detector does not restore at the lock crossing")

    # Linear range of the sweep code, in ps and in held volts
    chosen = ((roles == "gain") | (roles == "sweep")) & (codes == LINEAR_CODE)
    span = np.max(np.abs(offsets[gain & (codes == LINEAR_CODE)])) * 1.01
    try:
        line = detector.linearity(offsets[chosen], charges[chosen], span, LINEAR_TOLERANCE)
    except MeasureError as error:
        raise SystemExit("pd: no linear range for code %d: %s; offsets %s ps, charges %s fC"
                         % (LINEAR_CODE, error,
                            " ".join("%.1f" % value for value in offsets[chosen] * 1e12),
                            " ".join("%.1f" % value for value in charges[chosen] * 1e15)))
    linear_s = line.half_range
    linear_rad = 2 * np.pi * linear_s / tank_period
    figures += [("linear_range_ps", linear_s * 1e12), ("linear_range_v", -slope_v * linear_rad)]

    # The gm cell alone: charge against held input, its deviation from linear at the held
    # input that the gm cell is specified to
    span = np.max(np.abs(held[gain & (codes == LINEAR_CODE)])) * 1.01
    deviation = detector.deviation_at(held[chosen], charges[chosen], span, GM_LINEAR_V)
    figures.append(("gm_deviation_pct_at_0p3_v", 100 * deviation))

    # Hold-in at each code: fc from Kpd, Kvco and the filter, times the linear range in
    # radians, which is fc*Vlin/As
    best = None
    for code in CODES:
        fc = detector.crossover(kpd[code], kvco, r, c1, c2)
        hold = detector.hold_in(fc, linear_rad)
        figures += [("crossover_mhz_code%d" % code, fc / 1e6),
                    ("hold_in_mhz_code%d" % code, hold / 1e6)]
        if best is None or (abs(np.log(fc / TARGET_CROSSOVER))
                            < abs(np.log(best[1] / TARGET_CROSSOVER))):
            best = (code, fc, hold)
    figures += [("gm_code", best[0]), ("hold_in_mhz", best[2] / 1e6)]

    # Charge at zero held input at each output level
    for level in OFFSET_LEVELS:
        chosen = (roles != "settle") & np.isclose(levels, level) & (codes == OFFSET_CODE)
        offset = detector.zero_input_value(held[chosen], charges[chosen])
        figures.append(("charge_offset_fc_at_%s" % ("%.1f" % level).replace(".", "p"),
                        offset * 1e15))

    # Hold droop up to the gate pulse, and the levels that set it and the gm cell's headroom
    settled = roles != "settle"
    level = float(np.mean(common[settled]))
    figures += [("switch_trough_v", trough), ("held_common_v", level),
                ("gm_tail_margin_v", gm_headroom(bench, level)),
                ("hold_droop_mv", float(np.max(np.abs(droop[settled, 2]))) * 1e3),
                ("hold_droop_p_mv", float(np.max(np.abs(droop[settled, 0]))) * 1e3),
                ("hold_droop_n_mv", float(np.max(np.abs(droop[settled, 1]))) * 1e3),
                ("hold_droop_lock_mv", float(np.max(np.abs(droop[gain, 2]))) * 1e3)]
    figures += [("pulse_ns", float(np.mean(widths[settled])) * 1e9),
                ("pulse_spread_ps", float(np.ptp(widths[settled])) * 1e12),
                ("pulse_start_ns", float(np.mean(starts[settled])) * 1e9),
                ("sweep_cpu_s", cpu), ("cpu_s", bench.cpu)]
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
