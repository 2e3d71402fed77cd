# Reference spur bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lepod import deck, judge, measure, spur
from lepod.loopbench import (CORNER_VDD, F_VCO, N, PREDICT_REF, PREDICT_WINDOW,
                             PRESET_TOLERANCE, T_REF, Bench, includes_for, log, report)

# Blocks that idle in lock and load no tank: their nets that the rest reads are tied to the
# level they hold when off (the phase-frequency detector's outputs sit low).
DROPPED = {"xdivmux", "xtspc15", "xtspc8", "xpfd"}
TIES = {"pump_up": "vss", "pump_dn": "vss"}
CELLS = ["vco", "vcobuf", "spdiv", "outbuf", "cmldiv2", "sampler", "gmcell", "pulser", "lpf",
         "vwin", "cp", "bias"]

SAVED = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.vctrl)", "v(xcore.clks)",
         "v(xcore.pulse)", "v(xcore.dp)", "v(xcore.dn)"]

# Trap integration slows the tank by (w h)^2/12, so every run that presets the oscillator
# uses the measuring step.
STEP = 1e-12
PRESET_RUNS = 4
# Window for the 7.5 GHz point of the gain runs (3 to 6 ns). By 12 ns the tank runs faster and
# the preset lands about 50 mV lower, so the window is kept off the low end of vctrl, where the
# gm cell's output stage is weakest. It spans more than a band step at ss_hot (0.27 V).
VCTRL_WINDOW = (0.45, 0.75)
# First band tried: the measuring step runs the tank about one band above the loop bench's
# coarse step
FIRST_BAND = {"tt": 7, "ss_hot": 7, "ff_cold": 9}

# Reference cycles, by count
SETTLE_CYCLES = 6
CLEAN_CYCLES = 8
RIPPLE_SETTLE_CYCLES = 1
RIPPLE_CYCLES = 4
RIPPLE_V = 0.01
F_REF = 250e6

# Least differential tank swing, peak
LEAST_SWING = 0.2
# Largest mean frequency error over a window. A loop that holds its phase stays well inside;
# counts alone pass a tank that drifts through several picoseconds a cycle without a slip yet.
LOCK_OFFSET = 2e6


def phase_spur(raw, start, cycles, modulation=F_REF):
    """Sideband of the tank's phase over whole reference cycles from start."""
    crossings = spur.zero_crossings(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"])
    periods = cycles * modulation / F_REF
    return spur.sideband(crossings, F_VCO, modulation, start, periods)


def lock_counts(bench, raw, start, cycles):
    """Oscillator cycles in each reference cycle of the window."""
    edges = bench.reference_edges(raw)
    edges = edges[edges >= start - 1e-12][:cycles + 1]
    if edges.size < cycles + 1:
        raise SystemExit("the run holds %d reference edges after %.3f ns, not %d"
                         % (edges.size, start * 1e9, cycles + 1))
    counted = judge.farther_crossings(bench.crossings(raw), bench.crossings(raw, opposite=True),
                                      edges)
    return edges, measure.cycle_counts(counted, edges)


def worst_sum(first, second):
    """Sideband of two phase modulations added in phase, the worst ripple phase."""
    return spur.Sideband(first.frequency, abs(first.amplitude) + abs(second.amplitude),
                         first.crossings, first.carrier)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD reference spur in lock")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--no-reference", action="store_true",
                        help="development aid: hold ref low to read the method's floor")
    args = parser.parse_args(argv)

    corner = args.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_VDD[corner]))
    folder = Path(args.folder or deck.ROOT / "build" / "spur" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "core.sp"
    deck.partial_core(top, DROPPED, TIES)
    bench = Bench(corner, folder, includes_for(corner, folder), vdd, max_step=args.step)
    bench.deck_options = {"top": top, "saved": SAVED}
    log("spur bench at %s: lepod_core without %s" % (corner, ", ".join(sorted(DROPPED))))

    # Find the band and its gain at the measuring step, no reference
    bench.window = VCTRL_WINDOW
    bench.band = FIRST_BAND.get(corner, bench.band)
    kvco, vctrl = bench.find_band()

    # Preset vctrl by secant steps from the frequency before the first ref edge
    log("preset at a %.2f ps step, first ref edge at %.0f ns" % (args.step * 1e12,
                                                                PREDICT_REF * 1e9))
    slope, previous = kvco, None
    for run in range(PRESET_RUNS):
        predicted, frequency, swing = bench.open_loop("preset%d" % run, vctrl,
                                                      PREDICT_REF + 2e-9, PREDICT_WINDOW,
                                                      PREDICT_REF)
        log("  %.5f GHz at %.4f V, %.3f V peak" % (frequency / 1e9, vctrl, swing))
        if swing < LEAST_SWING:
            raise SystemExit("the tank swings %.3f V, below %.2f V" % (swing, LEAST_SWING))
        if abs(frequency - F_VCO) < PRESET_TOLERANCE:
            break
        if previous:
            slope = (frequency - previous[1]) / (vctrl - previous[0])
        if slope <= 0:
            raise SystemExit("the oscillator's gain near %.3f V is not positive" % vctrl)
        previous = (vctrl, frequency)
        vctrl += (F_VCO - frequency) / slope
    else:
        raise SystemExit("the preset stays %.3f MHz from 7.5 GHz after %d runs"
                         % ((frequency - F_VCO) / 1e6, PRESET_RUNS))
    edge, sample_delay, _, pulse_width = bench.pulse_timing(predicted)

    # Place the first sampling edge on the lock point
    delay = bench.first_edge(predicted, PREDICT_REF, frequency, bench.lock_lag - sample_delay)
    clean_start = delay + SETTLE_CYCLES * T_REF
    ripple_on = clean_start + CLEAN_CYCLES * T_REF
    ripple_start = ripple_on + RIPPLE_SETTLE_CYCLES * T_REF
    stop = ripple_start + (RIPPLE_CYCLES + 0.5) * T_REF
    supply = "sin(%.4g %.4g %.6g %.6g 0 0)" % (vdd, RIPPLE_V, F_REF, ripple_on)
    cycles = SETTLE_CYCLES + CLEAN_CYCLES + RIPPLE_SETTLE_CYCLES + RIPPLE_CYCLES
    log("lock run: %d reference cycles, %.0f mV of ripple on vdd from cycle %d"
        % (cycles, RIPPLE_V * 1e3, SETTLE_CYCLES + CLEAN_CYCLES))
    if args.no_reference:
        delay = 1.0
    raw, cpu = bench.simulate("lock", vctrl, stop, delay, supply=supply)

    # Require a running tank and exact counts in both windows
    swing = measure.amplitude(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"],
                              clean_start, ripple_start + RIPPLE_CYCLES * T_REF)
    if swing < LEAST_SWING:
        raise SystemExit("the tank swings %.3f V, below %.2f V" % (swing, LEAST_SWING))
    counts = []
    if not args.no_reference:
        for start, length in ((clean_start, CLEAN_CYCLES), (ripple_start, RIPPLE_CYCLES)):
            _, window = lock_counts(bench, raw, start, length)
            counts.append(window)
        counts = np.concatenate(counts)
        if not np.all(counts == N):
            raise SystemExit("the loop is not locked: %d to %d oscillator cycles a reference "
                             "cycle" % (counts.min(), counts.max()))

    # Sidebands of the phase, referred to the divided output
    clean = phase_spur(raw, clean_start, CLEAN_CYCLES)
    half = phase_spur(raw, clean_start, CLEAN_CYCLES, F_REF / 2)
    rippled = phase_spur(raw, ripple_start, RIPPLE_CYCLES)
    supply_only = spur.Sideband(F_REF, rippled.amplitude - clean.amplitude, rippled.crossings,
                                rippled.carrier)
    for name, window in (("clean", clean), ("ripple", rippled)):
        if abs(window.carrier - F_VCO) > LOCK_OFFSET and not args.no_reference:
            raise SystemExit("the loop is not holding its phase: the %s window runs %.3f MHz "
                             "from 7.5 GHz" % (name, (window.carrier - F_VCO) / 1e6))
    vctrl_mean = judge.window_mean(raw["time"], raw["v(xcore.vctrl)"], clean_start, ripple_on)
    report([("spur_dbc", clean.dbc(2)),
            ("spur_ripple_dbc", worst_sum(clean, supply_only).dbc(2)),
            ("spur_ripple_run_dbc", rippled.dbc(2)),
            ("ripple_own_dbc", supply_only.dbc(2)),
            ("spur_half_rate_dbc", half.dbc(2)),
            ("spur_vco_dbc", clean.dbc(1)),
            ("phase_peak_fs", clean.peak_rad / (2 * np.pi * F_VCO) * 1e15),
            ("carrier_offset_khz", (clean.carrier - F_VCO) / 1e3),
            ("band", bench.band), ("kvco_mhz_per_v", kvco / 1e6),
            ("preset_error_mhz", (frequency - F_VCO) / 1e6), ("vctrl_v", vctrl),
            ("vctrl_mean_v", vctrl_mean), ("swing_v", swing),
            ("pulse_ns", pulse_width * 1e9), ("sample_delay_ps", sample_delay * 1e12),
            ("step_ps", args.step * 1e12), ("cycles", cycles), ("cpu_s", cpu[-1]), ("cpu_total_s", bench.cpu_total)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
