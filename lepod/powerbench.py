# Supply power bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lepod import deck, judge, measure
from lepod.loopbench import (CORNER_VDD, N, PREDICT_REF, T_REF, Bench, includes_for, log,
                             report)

# Every block on: the helper's detector and pump run beside the sampling loop, as in the
# frequency-lock step of start-up, so that the figure holds each block's own current.
EVERY_BLOCK_ON = {"en_cp": 1, "en_pfd": 1}

# Reference cycles, by count
SETTLE_CYCLES = 2
AVERAGE_CYCLES = 8

LEAST_SWING = 0.2
# Divided cycles in each reference cycle, with the loop preset but not locked
DIVIDED = (N // 2 - 1, N // 2 + 1)


def sense_lines(supplies):
    """A zero-volt source from vdd into each block's supply pin."""
    return ["vsense_%s vdd %s 0" % (net[4:], net) for net in supplies]


def block_currents(raw, supplies, start, stop):
    """Mean current into each block's supply pin over [start, stop], in amperes."""
    return {net[4:]: judge.window_mean(raw["time"], raw["i(vsense_%s)" % net[4:]], start, stop)
            for net in supplies}


def divided_counts(raw, edges, positive, negative):
    crossings = measure.differential_crossings(raw["time"], raw[positive], raw[negative])
    return measure.cycle_counts(crossings, edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD supply power, every block on")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    corner = args.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_VDD[corner]))
    folder = Path(args.folder or deck.ROOT / "build" / "power" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "split.sp"
    supplies = deck.split_core(top)
    bench = Bench(corner, folder, includes_for(corner, folder), vdd)
    saved = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.dp)", "v(xcore.dn)",
             "v(xcore.cdp)", "v(xcore.cdn)", "v(xcore.fb)", "v(cnt)", "v(xcore.vctrl)",
             "v(xcore.clks)", "v(xcore.pulse)"]
    saved += ["i(vsense_%s)" % net[4:] for net in supplies]
    bench.deck_options = {"top": top, "core": "lepod_core_split", "core_nets": supplies,
                          "extra": sense_lines(supplies), "saved": saved}
    log("power bench at %s: %d block supplies, every block on (cp and pfd as in start-up)"
        % (corner, len(supplies)))

    # Preset vctrl near 7.5 GHz from two runs before the reference
    kvco, vctrl = bench.find_band()

    # Run the reference and average over whole reference cycles
    stop = PREDICT_REF + (SETTLE_CYCLES + AVERAGE_CYCLES + 0.5) * T_REF
    log("power run: reference from %.0f ns, %d cycles settling, %d averaged"
        % (PREDICT_REF * 1e9, SETTLE_CYCLES, AVERAGE_CYCLES))
    raw, cpu = bench.simulate("power", vctrl, stop, PREDICT_REF, overrides=EVERY_BLOCK_ON)
    edges = bench.reference_edges(raw)[SETTLE_CYCLES:SETTLE_CYCLES + AVERAGE_CYCLES + 1]
    if edges.size < AVERAGE_CYCLES + 1:
        raise SystemExit("the run holds %d reference edges to average over, not %d"
                         % (edges.size, AVERAGE_CYCLES + 1))
    start, stop = edges[0], edges[-1]

    # Require a running tank and working dividers
    swing = measure.amplitude(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"], start, stop)
    if swing < LEAST_SWING:
        raise SystemExit("the tank swings %.3f V, below %.2f V" % (swing, LEAST_SWING))
    tank = measure.frequency(measure.differential_crossings(
        raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"]))
    divided = {}
    for name, positive, negative in (("spdiv", "v(xcore.dp)", "v(xcore.dn)"),
                                     ("cmldiv2", "v(xcore.cdp)", "v(xcore.cdn)")):
        counts = divided_counts(raw, edges, positive, negative)
        divided[name] = counts
        if counts.min() < DIVIDED[0] or counts.max() > DIVIDED[1]:
            raise SystemExit("%s gives %d to %d cycles a reference cycle, not about %d"
                             % (name, counts.min(), counts.max(), N // 2))
    # Count the tank over every fb period, and fb over every cnt period, after the reference
    # starts; the helper may still pull the tank, so fb edges a reference cycle are not judged
    feedback, counter = bench.divided(raw)
    after_start = bench.reference_edges(raw)
    dividers = judge.judge_dividers(bench.crossings(raw), feedback, counter, after_start)
    if (dividers.fb_periods.size == 0 or np.any(dividers.fb_periods != N)
            or dividers.cnt_edges == 0 or np.any(dividers.cnt_spacing != 8)):
        raise SystemExit("the feedback dividers count %s oscillator cycles a fb period and %s fb "
                         "edges a cnt period" % (sorted(set(dividers.fb_periods)),
                                                 sorted(set(dividers.cnt_spacing))))
    feedback = feedback[(feedback >= start) & (feedback < stop)]

    # Average each block's supply current. power_mw is the transistor deck alone until the
    # logic's power from OpenSTA on its synthesised netlist is added.
    currents = block_currents(raw, supplies, start, stop)
    analog = vdd * sum(currents.values()) * 1e3
    figures = [("power_mw", analog), ("analog_mw", analog)]
    figures += [("power_%s_mw" % name, vdd * current * 1e3) for name, current in currents.items()]
    figures += [("tank_ghz", tank / 1e9), ("swing_v", swing),
                ("spdiv_count_min", int(divided["spdiv"].min())),
                ("feedback_edges", int(feedback.size)), ("band", bench.band),
                ("vctrl_v", vctrl), ("averaged_ns", (stop - start) * 1e9), ("cpu_s", cpu[-1]), ("cpu_total_s", bench.cpu_total)]
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
