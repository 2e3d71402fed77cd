# Feedback chain in the whole transistor deck

import argparse
import sys
from pathlib import Path

import numpy as np

from lepod import deck, measure
from lepod.loopbench import CORNER_VDD, DIVIDER_KICK, TANK_KICK, includes_for
from lepod.rawfile import read_raw

TRIM = {"tt": 3, "ss_hot": 2, "ff_cold": 7}
BAND = 8
GM_CODE = 0
VCTRL = 0.5
REF_DELAY = 2e-9
STOP = 60e-9
TIMED = (10e-9, 30e-9)
REFERENCE_CYCLES = (TIMED[1] - TIMED[0]) / 4e-9
SKIPPED_PERIODS = 2
SAVED = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.cdp)", "v(xcore.cdn)",
         "v(xcore.div2)", "v(xcore.fb)", "v(cnt)", "v(xcore.vctrl)"]


def log(message):
    print(message, flush=True)


def counts_between(time, fast, edges):
    """Rising crossings of fast in each interval between successive edges."""
    return measure.cycle_counts(measure.crossings(time, fast, "rising", 0.0), edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot", choices=sorted(TRIM))
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    vdd = CORNER_VDD[corner]
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)

    # Write the deck: gm cell on, reference running, band 8
    includes = includes_for(corner, folder)
    counts = deck.device_counts(includes[1:] + [str(deck.TOP)])
    log("fbdeck: %s, MOS devices cmldiv2 %d, divmux %d, tspc15 %d, tspc8 %d, core %d"
        % (corner, counts["cmldiv2"], counts["divmux"], counts["tspc15"], counts["tspc8"],
           counts["lepod_core"]))
    path = folder / "deck.sp"
    deck.write_deck(path, includes, vdd, BAND, TRIM[corner], GM_CODE, REF_DELAY, STOP,
                    "deck.raw", {"xcore.vctrl": VCTRL, "xcore.xlpf.zero": VCTRL},
                    pauses=TIMED, saved=SAVED, extra=[TANK_KICK, DIVIDER_KICK])

    log("fbdeck: running %.0f ns of the whole deck" % (STOP * 1e9))
    cpu = deck.run(path, folder, "deck.log")
    if len(cpu) != 3:
        raise SystemExit("the run reported %d CPU times, not 3" % len(cpu))
    raw = read_raw(folder / "deck.raw")
    time = raw["time"]

    # Count oscillator and div2 cycles in every fb and cnt period
    tank = raw["v(xcore.tp)"] - raw["v(xcore.tn)"]
    fb = measure.crossings(time, raw["v(xcore.fb)"], "rising", vdd / 2)
    cnt = measure.crossings(time, raw["v(cnt)"], "rising", vdd / 2)
    judged = fb[SKIPPED_PERIODS:]
    if judged.size < 3:
        raise SystemExit("fb gave %d rising edges, too few to judge" % fb.size)
    per_fb = counts_between(time, tank, judged)
    per_fb_div2 = counts_between(time, raw["v(xcore.div2)"] - vdd / 2, judged)
    log("fbdeck: fb edges at " + " ".join("%.2f" % (edge * 1e9) for edge in fb) + " ns")
    log("fbdeck: oscillator cycles per fb period " + " ".join(str(c) for c in per_fb))
    log("fbdeck: div2 cycles per fb period " + " ".join(str(c) for c in per_fb_div2))
    per_cnt = counts_between(time, tank, cnt) if cnt.size >= 2 else np.array([], dtype=int)

    # Read the div2 and tank swings over the last 20 ns
    late = time > STOP - 20e-9
    div2 = raw["v(xcore.div2)"][late]
    tank_swing = measure.amplitude(time, raw["v(xcore.tp)"], raw["v(xcore.tn)"], STOP - 20e-9)
    cpu_per_cycle = (cpu[1] - cpu[0]) / REFERENCE_CYCLES

    figures = [("fb_periods", per_fb.size), ("fb_count_min", int(per_fb.min())),
               ("fb_count_max", int(per_fb.max())),
               ("fb_exact", int(np.all(per_fb == 30))),
               ("cnt_periods", per_cnt.size),
               ("div2_low_v", float(div2.min())), ("div2_high_v", float(div2.max())),
               ("tank_peak_v", tank_swing),
               ("cpu_s_per_cycle", cpu_per_cycle), ("cpu_s", cpu[-1])]
    if per_cnt.size:
        figures[5:5] = [("cnt_count_min", int(per_cnt.min())),
                        ("cnt_count_max", int(per_cnt.max()))]
    for name, value in figures:
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    return 0 if np.all(per_fb == 30) else 1


if __name__ == "__main__":
    sys.exit(main())
