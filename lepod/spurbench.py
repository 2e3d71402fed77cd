# Reference spur bench

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lepod import deck, judge, measure, spur
from lepod.loopmodel import bandwidth_and_margin
from lepod.loopbench import (CORNER_VDD, F_VCO, N, T_REF, Bench, choose_gm, corner_blocks,
                             includes_for, log, report)

F_REF = 1 / T_REF
# The pulser's half-rate divider repeats its pattern every two reference cycles
PATTERN = 2 * T_REF

# Kick part: the blocks that load the tank, on transistors, with the gm cell off. The pump
# only loads vctrl, and its off-state leak would move the fixed vctrl.
KICK_DROPPED = {"xdivmux", "xtspc15", "xtspc8", "xpfd", "xcp"}
KICK_SAVED = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.vctrl)", "v(xcore.clks)",
              "v(xcore.pulse)"]

# Loop part: the oscillator and its dividers as fitted stand-ins, the sampling loop on
# transistors. The detector is dropped and holds the pump's inputs low, as when off.
LOOP_TRANSISTORS = ["pulser", "sampler", "gmcell", "cp", "lpf", "vwin", "bias", "pfd"]
LOOP_DROPPED = {"xdivmux", "xtspc15", "xtspc8", "xpfd"}
LOOP_TIES = {"pump_up": "vss", "pump_dn": "vss"}
LOOP_SAVED = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.vctrl)", "v(xcore.clks)"]

# Trap integration slows the tank by (w h)^2/12, so the aim and kick runs share one step
KICK_STEP = 2e-12
BAND_STEP = 2.6e-12
LOOP_STEP = 5e-12

# Reference from the first nanosecond, so the pulser and sampler load the tank throughout
REF_START = 1e-9

# The aim run reads the tank over the kick window's first two reference cycles. When the aim
# moves vctrl by at least GAIN_SPREAD, the two windows also give the local gain.
WINDOW_READ = 8e-9
GAIN_SPREAD = 0.008

# Kick run, in reference cycles from REF_START. The varactor gate bias vgate settles with
# about 40 ns and moves the tank by several MHz at a fixed vctrl, so the window starts late.
KICK_SETTLE = 24
KICK_CYCLES = 6
RIPPLE_SETTLE = 1
RIPPLE_CYCLES = 4
RIPPLE_V = 0.01

# Drift of the tank over the window's first 10 ns, read from means over two reference cycles
DRIFT_GAP = 10e-9
DRIFT_LENGTH = 2 * T_REF
DRIFT_LIMIT = 0.5e6
# Largest mean offset of the kick window from 7.5 GHz
KICK_OFFSET_LIMIT = 3e6

# Loop run: the first sampling edge on the detector's lock point, then cycles to settle,
# LOCK_CYCLES judged and read, and the ripple window
LOOP_FIRST_EDGE = 4e-9
LOOP_SETTLE = 20
LOCK_CYCLES = 10

LEAST_SWING = 0.2
DIVISION = 2


def ripple(vdd, start):
    """Supply with the ripple from start, on both vdd sources."""
    return "sin(%.4g %.4g %.6g %.6g 0 0)" % (vdd, RIPPLE_V, F_REF, start)


def tank_crossings(raw):
    return spur.zero_crossings(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"])


def phase_spur(raw, start, cycles, modulation=F_REF):
    """Sideband of the tank's phase over whole reference cycles from start."""
    return spur.sideband(tank_crossings(raw), F_VCO, modulation, start,
                         cycles * modulation / F_REF, PATTERN)


def control_spur(raw, kvco, start, cycles, modulation=F_REF):
    """Sideband that vctrl's ripple gives the oscillator over whole reference cycles."""
    return spur.control_sideband(raw["time"], raw["v(xcore.vctrl)"], kvco, modulation, start,
                                 cycles * modulation / F_REF, PATTERN)


def block_cpu(folder):
    """CPU of the block decks that the corner's measurements ran in folder."""
    total = 0.0
    for path in sorted(Path(folder).glob("*.log")):
        times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                           path.read_text(errors="replace"))
        if not times:
            raise SystemExit("block run %s reported no CPU time" % path.name)
        total += float(times[-1])
    return total


def following(events, times, name):
    """The first event after each of times."""
    index = np.searchsorted(events, times, side="right")
    if index.size == 0 or index[-1] >= events.size:
        raise SystemExit("no %s edge follows the edge at %.3f ns"
                         % (name, times[np.argmax(index >= events.size)] * 1e9))
    return events[index]


def sampling_timing(raw, vdd, start, stop):
    """Sampling edge after each ref edge, gate pulse's delay and width, ref edges, in a window.

    The pulser's half-rate divider moves alternate edges, so each figure is the mean over an
    even count of reference cycles.
    """
    time = raw["time"]
    ref = measure.crossings(time, raw["v(ref)"], "rising", vdd / 2)
    ref = ref[(ref >= start) & (ref < stop)]
    ref = ref[:ref.size // 2 * 2]
    if ref.size < 2:
        raise SystemExit("the window %.1f to %.1f ns holds %d reference edges"
                         % (start * 1e9, stop * 1e9, ref.size))
    clks = measure.crossings(time, raw["v(xcore.clks)"], "falling", vdd / 2)
    samples = following(clks, ref, "sampling")
    timing = [samples - ref]
    if "v(xcore.pulse)" in raw:
        on = measure.crossings(time, raw["v(xcore.pulse)"], "rising", vdd / 2)
        off = measure.crossings(time, raw["v(xcore.pulse)"], "falling", vdd / 2)
        starts = following(on, samples, "gate pulse")
        timing += [starts - samples, following(off, starts, "gate pulse end") - starts]
    return [float(np.mean(values)) for values in timing], ref, samples


def sample_lag(bench, raw, samples):
    """Mean time from the lock crossing before each sampling edge to the edge."""
    lock = bench.crossings(raw)
    index = np.searchsorted(lock, samples) - 1
    if index.size == 0 or index.min() < 0:
        raise SystemExit("a sampling edge comes before the tank's first lock crossing")
    return float(judge.unwrap(samples - lock[index], 1 / F_VCO, 0.0).mean())


def window_frequency(raw, start, name):
    """Mean tank frequency and swing over the read from start, the tank required to swing."""
    swing = measure.amplitude(raw["time"], raw["v(xcore.tp)"], raw["v(xcore.tn)"], start,
                              start + WINDOW_READ)
    if swing < LEAST_SWING:
        raise SystemExit("the tank swings %.3f V in %s, below %.2f V" % (swing, name, LEAST_SWING))
    return spur.mean_frequency(tank_crossings(raw), F_VCO, start, WINDOW_READ), swing


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD reference spur in lock")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step", type=float, default=KICK_STEP,
                        help="largest time step of the aim and kick runs, s")
    args = parser.parse_args(argv)

    corner = args.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_VDD[corner]))
    folder = Path(args.folder or deck.ROOT / "build" / "spur" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    kick_top = folder / "kick_core.sp"
    deck.partial_core(kick_top, KICK_DROPPED, {})
    kick = Bench(corner, folder, includes_for(corner, folder), vdd, max_step=BAND_STEP)
    kick.deck_options = {"top": kick_top, "saved": KICK_SAVED, "overrides": {"en_gm": 0}}
    cpu = {}
    log("spur bench at %s: kick deck without %s, gm cell off"
        % (corner, ", ".join(sorted(KICK_DROPPED))))

    # Find the band, then the detector, sampler share, trim and filter at the corner
    band_gain, vctrl = kick.find_band()
    cpu["bands"] = kick.cpu_total
    corner_blocks(kick, band_gain, vctrl)
    cpu["blocks"] = block_cpu(kick.folder / "blocks")

    # Aim the fixed vctrl from a run that reaches the kick window, reference running
    kick.max_step = args.step
    clean_start = REF_START + KICK_SETTLE * T_REF
    log("aim run at a %.2f ps step, reference from %.0f ns, read over %.0f ns from %.0f ns"
        % (args.step * 1e12, REF_START * 1e9, WINDOW_READ * 1e9, clean_start * 1e9))
    raw, run_cpu = kick.simulate("aim", vctrl, clean_start + WINDOW_READ + 0.5e-9, REF_START)
    cpu["aim"] = run_cpu[-1]
    aimed, swing = window_frequency(raw, clean_start, "the aim run")
    kick_vctrl = vctrl + (F_VCO - aimed) / band_gain
    log("  %.5f GHz at %.4f V, %.3f V peak, %.0f s; fixed vctrl %.4f V"
        % (aimed / 1e9, vctrl, swing, cpu["aim"], kick_vctrl))

    # Run the kick deck until the tank settles, then a clean window and a ripple window
    ripple_on = clean_start + KICK_CYCLES * T_REF
    ripple_start = ripple_on + RIPPLE_SETTLE * T_REF
    stop = ripple_start + (RIPPLE_CYCLES + 0.5) * T_REF
    log("kick run: %.0f ns, clean window from %.0f ns, %.0f mV of ripple from %.0f ns"
        % (stop * 1e9, clean_start * 1e9, RIPPLE_V * 1e3, ripple_on * 1e9))
    raw, run_cpu = kick.simulate("kick", kick_vctrl, stop, REF_START,
                                 supply=ripple(vdd, ripple_on))
    cpu["kick"] = run_cpu[-1]
    log("  %.0f s of CPU" % cpu["kick"])
    time = raw["time"]
    clean_stop = clean_start + KICK_CYCLES * T_REF
    swing = measure.amplitude(time, raw["v(xcore.tp)"], raw["v(xcore.tn)"], clean_start,
                              clean_stop)
    if swing < LEAST_SWING:
        raise SystemExit("the tank swings %.3f V, below %.2f V" % (swing, LEAST_SWING))
    common = judge.window_mean(time, (raw["v(xcore.tp)"] + raw["v(xcore.tn)"]) / 2,
                               clean_start, clean_stop)
    crossings = tank_crossings(raw)
    drift = spur.frequency_drift(crossings, F_VCO, clean_start, DRIFT_GAP, DRIFT_LENGTH)
    kick_clean = phase_spur(raw, clean_start, KICK_CYCLES)
    kick_half = phase_spur(raw, clean_start, KICK_CYCLES, F_REF / 2)
    kick_rippled = phase_spur(raw, ripple_start, RIPPLE_CYCLES)
    kick_ripple = kick_rippled - kick_clean
    vctrl_levels = [judge.window_mean(time, raw["v(xcore.vctrl)"], start, start + T_REF)
                    for start in (clean_start, clean_stop - T_REF)]
    (sample_delay, pulse_delay, pulse_width), ref_edges, samples = sampling_timing(
        raw, vdd, clean_start, clean_stop)
    edge_offset = float(np.mean((ref_edges - REF_START) % T_REF))
    kick_lag = sample_lag(kick, raw, samples)
    offset = kick_clean.carrier - F_VCO

    # Take the local gain from the two settled windows, unless they lie too close
    read, _ = window_frequency(raw, clean_start, "the kick run")
    if abs(kick_vctrl - vctrl) >= GAIN_SPREAD:
        kvco = (read - aimed) / (kick_vctrl - vctrl)
        gain_source = "the aim and kick windows"
    else:
        kvco = band_gain
        gain_source = "the band runs, the aim lying within %.0f mV" % (GAIN_SPREAD * 1e3)
    if kvco <= 0:
        raise SystemExit("the oscillator's gain near %.3f V is not positive" % kick_vctrl)
    log("  Kvco %.1f MHz/V from %s" % (kvco / 1e6, gain_source))
    log("  %.3f V peak about %.3f V, %+.3f MHz from 7.5 GHz, drift %+.3f MHz over %.0f ns"
        % (swing, common, offset / 1e6, drift / 1e6, DRIFT_GAP * 1e9))
    log("  sampling edge %.1f ps after ref, %.1f ps after the lock crossing; pulse %.3f ns"
        % (sample_delay * 1e12, kick_lag * 1e12, pulse_width * 1e9))
    if abs(drift) > DRIFT_LIMIT:
        raise SystemExit("the tank drifts %.3f MHz over %.0f ns at the fixed vctrl, over %.1f MHz"
                         % (drift / 1e6, DRIFT_GAP * 1e9, DRIFT_LIMIT / 1e6))
    if abs(offset) > KICK_OFFSET_LIMIT:
        raise SystemExit("the kick window runs %.3f MHz from 7.5 GHz, over %.1f MHz"
                         % (offset / 1e6, KICK_OFFSET_LIMIT / 1e6))

    # Fit the stand-in to the settled tank: gain, swing, common level and its 7.5 GHz point
    lock_vctrl = kick_vctrl - offset / kvco
    parameters = {"vco": {"fbottom": F_VCO + kvco * (0.6 - lock_vctrl), "fstep": 0,
                          "kvco": kvco, "amplitude": swing, "common": common,
                          "tuning_r": kick.tuning.r, "tuning_c": kick.tuning.c}}
    values = choose_gm(kick, kvco, swing, pulse_width, pulse_delay)
    lock_phase = kick.detector.lock_phase[kick.gm_code]
    bandwidth, _ = bandwidth_and_margin(values)
    log("  gm code %d for %.2f MHz, detector's lock point %.1f deg after a rising crossing"
        % (kick.gm_code, bandwidth / 1e6, np.degrees(lock_phase)))

    # Place the loop run's first sampling edge on the lock point; the stand-in rises through
    # zero at whole periods
    period = 1 / F_VCO
    sample_time = (math.ceil(LOOP_FIRST_EDGE / period) + lock_phase / (2 * np.pi)) * period
    delay = sample_time - sample_delay - edge_offset
    loop_folder = folder / "loop"
    loop_top = loop_folder / "loop_core.sp"
    loop_folder.mkdir(parents=True, exist_ok=True)
    deck.partial_core(loop_top, LOOP_DROPPED, LOOP_TIES)
    loop = Bench(corner, loop_folder,
                 includes_for(corner, loop_folder, LOOP_TRANSISTORS, parameters), vdd,
                 max_step=LOOP_STEP)
    loop.band, loop.trim, loop.gm_code, loop.filter = kick.band, kick.trim, kick.gm_code, \
        kick.filter
    loop.tuning = kick.tuning
    loop.deck_options = {"top": loop_top, "saved": LOOP_SAVED}
    cycles = LOOP_SETTLE + LOCK_CYCLES
    lock_start = delay + LOOP_SETTLE * T_REF
    loop_ripple_on = delay + cycles * T_REF
    loop_ripple_start = loop_ripple_on + RIPPLE_SETTLE * T_REF
    stop = loop_ripple_start + (RIPPLE_CYCLES + 0.5) * T_REF
    log("loop run: stand-in at %.1f MHz/V, 7.5 GHz at %.4f V, %d cycles to lock, %d judged, "
        "ripple from %.0f ns" % (kvco / 1e6, lock_vctrl, LOOP_SETTLE, LOCK_CYCLES,
                                 loop_ripple_on * 1e9))
    raw, run_cpu = loop.simulate("lock", lock_vctrl, stop, delay,
                                 supply=ripple(vdd, loop_ripple_on))
    cpu["loop"] = run_cpu[-1]
    log("  %.0f s of CPU" % cpu["loop"])

    # Judge lock over the last clean cycles
    edges = loop.reference_edges(raw)
    edges = edges[edges < loop_ripple_on + T_REF / 2][:cycles + 1]
    if edges.size < cycles + 1:
        raise SystemExit("the loop run holds %d reference edges before the ripple, not %d"
                         % (edges.size, cycles + 1))
    judgement = judge.judge_settling(loop.crossings(raw), loop.crossings(raw, opposite=True),
                                    edges, period, N, LOCK_CYCLES, 1e-12, 0.0)
    log("  counts %d to %d, last %d cycles within %.3f ps, start %.1f ps from lock"
        % (judgement.lock.count_min, judgement.lock.count_max, LOCK_CYCLES,
           judgement.lock.phase_span * 1e12, judgement.start_distance * 1e12))
    if not judgement.lock.locked:
        raise SystemExit("the loop is not locked over its last %d clean cycles" % LOCK_CYCLES)
    loop_clean = control_spur(raw, kvco, lock_start, LOCK_CYCLES)
    loop_half = control_spur(raw, kvco, lock_start, LOCK_CYCLES, F_REF / 2)
    loop_rippled = control_spur(raw, kvco, loop_ripple_start, RIPPLE_CYCLES)
    loop_ripple = loop_rippled - control_spur(raw, kvco, loop_ripple_on - RIPPLE_CYCLES * T_REF,
                                              RIPPLE_CYCLES)
    (loop_sample_delay,), _, loop_samples = sampling_timing(raw, vdd, edges[-LOCK_CYCLES - 1],
                                                            edges[-1])
    loop_lag = sample_lag(loop, raw, loop_samples)
    vctrl_mean = judge.window_mean(raw["time"], raw["v(xcore.vctrl)"], lock_start,
                                   lock_start + LOCK_CYCLES * T_REF)

    # Add the parts in their worst phase, referred to the divided output
    total = spur.worst_sum(loop_clean, kick_clean)
    half = spur.worst_sum(loop_half, kick_half)
    ripple_own = spur.worst_sum(kick_ripple, loop_ripple)
    rippled = spur.worst_sum(loop_clean, kick_clean, kick_ripple, loop_ripple)
    cpu_total = sum(cpu.values())
    report([("spur_dbc", total.dbc(DIVISION)),
            ("spur_loop_dbc", loop_clean.dbc(DIVISION)),
            ("spur_kick_dbc", kick_clean.dbc(DIVISION)),
            ("spur_half_rate_dbc", half.dbc(DIVISION)),
            ("spur_half_rate_loop_dbc", loop_half.dbc(DIVISION)),
            ("spur_half_rate_kick_dbc", kick_half.dbc(DIVISION)),
            ("spur_ripple_dbc", rippled.dbc(DIVISION)),
            ("ripple_own_dbc", ripple_own.dbc(DIVISION)),
            ("ripple_kick_dbc", kick_ripple.dbc(DIVISION)),
            ("ripple_loop_dbc", loop_ripple.dbc(DIVISION)),
            ("spur_vco_dbc", total.dbc(1)),
            ("kick_drift_mhz", drift / 1e6),
            ("kick_offset_mhz", offset / 1e6),
            ("kick_vctrl_v", kick_vctrl),
            ("aim_offset_mhz", (aimed - F_VCO) / 1e6),
            ("kick_vctrl_move_mv", (vctrl_levels[1] - vctrl_levels[0]) * 1e3),
            ("kick_sample_lag_ps", kick_lag * 1e12),
            ("band", kick.band), ("trim", kick.trim), ("gm_code", kick.gm_code),
            ("band_kvco_mhz_per_v", band_gain / 1e6),
            ("standin_kvco_mhz_per_v", kvco / 1e6),
            ("standin_vctrl_v", lock_vctrl),
            ("standin_amplitude_v", swing),
            ("standin_common_v", common),
            ("estimate_bandwidth_mhz", bandwidth / 1e6),
            ("locked", int(judgement.lock.locked)),
            ("lock_count_min", judgement.lock.count_min),
            ("lock_count_max", judgement.lock.count_max),
            ("lock_span_ps", judgement.lock.phase_span * 1e12),
            ("lock_start_distance_ps", judgement.start_distance * 1e12),
            ("lock_sample_lag_ps", loop_lag * 1e12),
            ("lock_vctrl_mean_v", vctrl_mean),
            ("sample_delay_ps", sample_delay * 1e12),
            ("lock_sample_delay_ps", loop_sample_delay * 1e12),
            ("pulse_ns", pulse_width * 1e9),
            ("step_ps", args.step * 1e12),
            ("cpu_bands_s", cpu["bands"]), ("cpu_blocks_s", cpu["blocks"]),
            ("cpu_aim_s", cpu["aim"]),
            ("cpu_kick_s", cpu["kick"]),
            ("cpu_loop_s", cpu["loop"]), ("cpu_total_s", cpu_total)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
