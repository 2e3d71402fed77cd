# Pulls of the logic's state changes

import math
from dataclasses import dataclass

import numpy as np

from lepod import blocks, measure
from lepod.rawfile import read_plots, read_raw

TRIM_CODES = 8
GM_CODES = 4

# The sweep deck runs trim 3 with its divider kicked, so f_vmid holds that state's pull
BASE_TRIM = 3

# A state change's pull holds within about 0.02 MHz from 16 ns on while the tank itself still
# drifts, so every run starts from its own operating point and is read over the same window
PULL_STOP = 18e-9
PULL_FROM = 12e-9

# gm cell enabled 2 ns before a reference edge, between two pulses, with the sampled phase at
# the code's charge zero; the start charge is the excess over the first three cycles
ENABLE_EDGE = 5
START_CYCLES = 3
AFTER_CYCLES = 8
ENABLE_LEAD = 2e-9
REFERENCE_START = 2e-9


@dataclass
class StatePulls:
    buffer_off_hz: float
    trim_hz: list
    sel_hz: float
    gm_start_charge_c: list


def pull_runs(kept):
    """Runs as (name, trim, vcobuf enable, sel); base is the sweep's own state."""
    runs = [("base", BASE_TRIM, 1, 0), ("off", BASE_TRIM, 0, 0)]
    runs += [("trim%d" % code, code, 1, 0) for code in range(TRIM_CODES) if code != BASE_TRIM]
    runs.append(("sel", kept, 1, 1))
    return runs


def pull_deck(path, includes, vdd, band, vctrl, runs, raw):
    """Each run from its own operating point with the tank and divider kicked at its start."""
    lines = blocks.header("model bench: oscillator pull of each logic state", includes)
    lines += blocks.oscillator(vdd, buffer_enable="en_buf", sel="sel")
    lines += blocks.code_sources("band", 4, [0.0], [band], vdd)
    lines += blocks.code_sources("trim", 3, [0.0], [0], vdd)
    lines += ["ven_buf en_buf 0 %.6g" % vdd, "vsel sel 0 0", "vctl vctrl 0 %.6g" % vctrl]
    lines += blocks.start_kicks()
    tran = "tran %.4g %.6g 0 %.4g" % (blocks.OSCILLATOR_STEP, PULL_STOP, blocks.OSCILLATOR_STEP)
    analysis = ["set appendwrite"]
    for _, trim, enable, sel in runs:
        analysis += ["alter vtrim%d dc = %.6g" % (bit, vdd * ((trim >> bit) & 1))
                     for bit in range(3)]
        analysis += ["alter ven_buf dc = %.6g" % (vdd * enable),
                     "alter vsel dc = %.6g" % (vdd * sel), tran,
                     "write %s v(tp) v(tn)" % raw, "destroy all"]
    blocks.write(path, lines + blocks.control([], analysis))


def window_frequency(time, positive, negative, begin=PULL_FROM, end=PULL_STOP):
    crossings = measure.differential_crossings(time, positive, negative)
    inside = crossings[(crossings >= begin) & (crossings <= end)]
    if inside.size < 3:
        raise SystemExit("fewer than 3 tank crossings from %.3g to %.3g s" % (begin, end))
    return measure.frequency(inside)


def pulls_from_frequencies(frequencies):
    """Pulls against the sweep's state: vcobuf off, each trim code, and sel at the kept code."""
    base = frequencies["base"]
    trim = [frequencies["trim%d" % code] - base if code != BASE_TRIM else 0.0
            for code in range(TRIM_CODES)]
    return frequencies["off"] - base, trim, frequencies["sel"] - frequencies["kept"]


def start_deck(path, includes, vdd, vctrl, swing, code, start_s, raw):
    """gm cell at one code behind the sampler on a 7.5 GHz sine that starts at its mean at
    start_s, enabled ENABLE_LEAD before reference edge ENABLE_EDGE."""
    frequency = blocks.F_VCO
    enable = REFERENCE_START + ENABLE_EDGE * blocks.T_REF - ENABLE_LEAD
    stop = REFERENCE_START + (ENABLE_EDGE + AFTER_CYCLES) * blocks.T_REF + 0.5e-9
    lines = blocks.header("model bench: gm cell start charge", includes)
    lines += blocks.supplies(vdd)
    sine = "(time > %.6g ? %.6g * sin(%.10g * (time - %.6g)) : 0)" % (
        start_s, swing / 2, 2 * math.pi * frequency, start_s)
    lines += [
        blocks.reference(REFERENCE_START, vdd),
        blocks.instance("pulser", "pulser", ref="ref", clks="clks", clksb="clksb", pulse="pulse",
                        clk125="clk125", ib="ib_pulser", vdd="vdd", vss="0"),
        "btp tp 0 v = %.6g + %s" % (vdd / 2, sine),
        "btn tn 0 v = %.6g - %s" % (vdd / 2, sine),
        blocks.instance("sampler", "sampler", vp="tp", vn="tn", clks="clks", clksb="clksb",
                        hp="hp", hn="hn", vdd="vdd", vss="0"),
        blocks.instance("gmcell", "gmcell", hp="hp", hn="hn", pulse="pulse", en="en_gm",
                        gm1="gm1", gm0="gm0", vctrl="vctrl", ib="ib_gm", vdd="vdd", vss="0"),
        "vctrl vctrl 0 %.6g" % vctrl,
        blocks.level_source("ven_gm", "en_gm", [0.0, enable], [0.0, vdd]),
    ]
    lines += blocks.code_sources("gm", 2, [0.0], [code], vdd)
    tran = "tran %.4g %.6g 0 %.4g" % (blocks.DETECTOR_STEP, stop, blocks.DETECTOR_STEP)
    blocks.write(path, lines + blocks.control(["v(clks)", "i(vctrl)"], [tran], raw))
    return enable


def start_charge(time, current, sampling, enable):
    """Charge of the first START_CYCLES cycles after enable beyond the settled cycles' charge."""
    edges = sampling[sampling > enable]
    if edges.size < START_CYCLES + 4:
        raise SystemExit("the start charge run holds %d sampling edges after the enable"
                         % edges.size)
    charges = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        charges.append(np.trapezoid(current[inside], time[inside]))
    charges = np.array(charges)
    settled = float(np.mean(charges[-3:]))
    # The first cycle after the enable also holds the pulse that the enable edge precedes
    before = (time >= enable - 0.1e-9) & (time <= edges[0])
    first = np.trapezoid(current[before], time[before])
    return float(first + np.sum(charges[:START_CYCLES] - settled))


def sampling_offset(detector_raw, vdd):
    """Time of the detector run's sampling edges within an oscillator period of 7.5 GHz."""
    raw = read_raw(detector_raw)
    edges = measure.crossings(raw["time"], raw["v(clks)"], "falling", vdd / 2)
    return float(edges[edges > REFERENCE_START][0] - REFERENCE_START)


def measure_pulls(bench, band, vctrl, kept, swing, lock_phases, log):
    """Pull of vcobuf off, of every trim code and of sel, and the gm cell's start charge."""
    log("state pulls: band %d, vctrl %.3f V, read from %g to %g ns"
        % (band, vctrl, PULL_FROM * 1e9, PULL_STOP * 1e9))
    runs = pull_runs(kept)
    if kept != BASE_TRIM:
        runs.append(("kept", kept, 1, 0))
    raw = bench.path("state_pull.raw")
    raw.unlink(missing_ok=True)
    pull_deck(bench.path("state_pull.sp"), bench.includes, bench.vdd, band, vctrl, runs, raw.name)
    bench.run("state_pull")
    plots = read_plots(raw)
    if len(plots) != len(runs):
        raise SystemExit("the pull deck wrote %d runs for %d" % (len(plots), len(runs)))
    frequencies = {}
    for (name, _, _, _), plot in zip(runs, plots):
        swing = measure.amplitude(plot["time"], plot["v(tp)"], plot["v(tn)"], PULL_FROM, PULL_STOP)
        if swing < 0.3:
            raise SystemExit("pull run %s: the tank swings %.3f V, so it does not oscillate"
                             % (name, swing))
        frequencies[name] = window_frequency(plot["time"], plot["v(tp)"], plot["v(tn)"])
    if kept == BASE_TRIM:
        frequencies["kept"] = frequencies["base"]
    off, trim, sel = pulls_from_frequencies(frequencies)
    log("  vcobuf off %+.3f MHz, sel at trim %d %+.3f MHz" % (off / 1e6, kept, sel / 1e6))
    log("  trim codes %s MHz" % " ".join("%+.3f" % (value / 1e6) for value in trim))

    # Start charge at each code's charge zero
    offset = sampling_offset(bench.path("detector.raw"), bench.vdd)
    period = 1 / blocks.F_VCO
    charges = []
    for code in range(GM_CODES):
        start = (offset - lock_phases[code] / (2 * math.pi) * period) % period
        name = "gm_start%d" % code
        deck_raw = bench.path(name + ".raw")
        deck_raw.unlink(missing_ok=True)
        enable = start_deck(bench.path(name + ".sp"), bench.includes, bench.vdd, vctrl, swing,
                            code, start, deck_raw.name)
        bench.run(name)
        plot = read_raw(deck_raw)
        edges = measure.crossings(plot["time"], plot["v(clks)"], "falling", bench.vdd / 2)
        charges.append(start_charge(plot["time"], plot["i(vctrl)"], edges, enable))
    log("  gm cell start charge %s fC" % " ".join("%+.1f" % (q * 1e15) for q in charges))
    return StatePulls(off, trim, sel, charges)
