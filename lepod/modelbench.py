# Model bench

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lepod import blocks, deck, measure, model, statepull
from lepod.divjudge import choose_trim, early_check_time, judge_division, judge_early
from lepod.loopbench import CORNER_VDD, includes_for
from lepod.rawfile import read_plots, read_raw

F_REF = 250e6
N = 30
F_VCO = N * F_REF
F_OUT = F_VCO / 2
TARGET_BANDWIDTH = 4.3e6
BANDS = 16
GM_CODES = 4
TRIM_CODES = 8
SEED = 1

# Sweep: frequency over each control level after the vctrl step has settled
SWEEP_SKIP = 0.5e-9

# Detector: the sampled phase turns by a 21st of a cycle in each reference cycle, a whole turn
# at each gm code after one cycle for the code change, slowly enough that each cycle starts
# close to where the last one left the gm cell
DETECTOR_DETUNE = F_REF / 21
DETECTOR_CYCLES = 22
DETECTOR_SETTLE = 1
# Held voltage read just after the sampling edge, before the gm cell moves the hold nodes
HELD_AFTER_EDGE = 50e-12
HELD_POINTS = 25
LOCK_SIDE = 0.47 * np.pi

# Divider trim. Each code runs on its own from an operating point, with the pair started by the
# small kick as in the loop, and divides when the divider bench's judgement passes from
# TRIM_JUDGE_FROM on. The pair holds division several codes past those from which it starts, so
# a code is never judged under a divider that a code before it started.
TRIM_STOP = 12e-9
TRIM_JUDGE_FROM = 6e-9
TRIM_LEAST_SWING = 0.4
# A code whose divider has not swung TRIM_LEAST_SWING within a few output periods of
# TRIM_JUDGE_FROM cannot pass the judgement, so its run stops there. The check time comes from
# 7.5 GHz in the deck and in the judgement alike, so that the stopped record always reaches it.
TRIM_CHECK = early_check_time(F_VCO, TRIM_JUDGE_FROM)

# Sampled share of the swing, one trim code a reference cycle from 1 ns after an edge. The run
# sits 50 MHz from 7.5 GHz so that the sampled phase turns through the cycle over the dwells;
# the trim steps pull the tank by several MHz, and at 25 MHz the phase turned by only 2.56 rad
# at ss_hot.
TRIM_START = 3e-9
TRIM_DETUNE = 50e6
TRIM_DWELL = 4e-9
TRIM_JUDGED = 2e-9

# Impulse sensitivity: kicks about 12 cycles apart, each 0.382 of a cycle later in its cycle, so
# that the kicks spread over the cycle whatever the oscillator's drift over the run
ISF_POINTS = 24
ISF_START = 6e-9
ISF_SPACING = 12
ISF_STRIDE = 0.382
ISF_CHARGE = 10e-15
NOISE_OFFSETS = (1e4, 1e8)

# Tuning network: AC from well below the loop's bandwidth to far above the reference. A fit is
# poor when its admittance misses the measured one by more than TUNING_ADMITTANCE of the whole
# admittance at vctrl (filter and network), or its vtune transfer misses by more than
# TUNING_TRANSFER, at any point.
TUNING_FREQUENCIES = np.logspace(6, 9, 13)
TUNING_ADMITTANCE = 0.03
TUNING_TRANSFER = 0.03

# Cold start, with the sequence's own parts taken from the plan's budget until the logic runs
HANDOFF_FREQUENCY_ERROR = 0.5e6
HANDOFF_PHASES = 32
LOCK_TOLERANCE = 1e-12
NO_LOCK = "no lock"


def log(message):
    print(message, flush=True)


class Bench:
    def __init__(self, corner, folder, includes, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(self.folder)

    def path(self, name):
        return self.folder / name

    def run(self, name):
        """Run a deck of this folder; return its analysis CPU and its echoed results."""
        cpu = deck.run(self.path(name + ".sp"), self.folder, name + ".log")
        text = self.path(name + ".log").read_text(errors="replace")
        results = {}
        for key, value in re.findall(r"^result (\S+) (\S+)\s*$", text, re.M):
            try:
                results[key] = float(value)
            except ValueError:
                raise SystemExit("%s: result %s is %r, not a number" % (name, key, value))
        log("  %s: %.0f s of CPU" % (name, cpu[-1]))
        return results

    def require(self, results, names, deck_name):
        missing = [name for name in names if name not in results
                   or not np.isfinite(results[name])]
        if missing:
            raise SystemExit("%s printed no %s" % (deck_name, ", ".join(missing)))
        return [results[name] for name in names]


def trap_corrected(frequency, step):
    # Trap integration reads an oscillator low by (w h)^2 / 12
    return frequency / (1 - (2 * np.pi * frequency * step) ** 2 / 12)


def window_frequency(time, positive, negative, start, stop):
    rising = measure.differential_crossings(time, positive, negative)
    inside = rising[(rising >= start) & (rising <= stop)]
    return measure.frequency(inside)


@dataclass
class Levels:
    vmid: float
    vlo: float
    vhi: float
    vwlo: float
    vwhi: float
    hold: float
    icp: float


def levels(bench):
    log("bias levels and pump current")
    blocks.levels_deck(bench.path("levels.sp"), bench.includes, bench.vdd)
    results = bench.run("levels")
    vmid, vlo, vhi, vwlo, vwhi, hold, up, down = bench.require(
        results, ["vmid", "vlo", "vhi", "vwlo", "vwhi", "hold", "pump_up", "pump_down"],
        "levels")
    if not 0 < vlo < vmid < vhi < bench.vdd:
        raise SystemExit("bias levels out of order: vlo %.3f, vmid %.3f, vhi %.3f V"
                         % (vlo, vmid, vhi))
    log("  vlo %.3f, vmid %.3f, vhi %.3f V, hold level %.3f V, pump %.1f and %.1f uA"
        % (vlo, vmid, vhi, hold, abs(up) * 1e6, abs(down) * 1e6))
    return Levels(vmid, vlo, vhi, vwlo, vwhi, hold, (abs(up) + abs(down)) / 2)


@dataclass
class Sweep:
    bands: list
    frequency: np.ndarray
    amplitude: np.ndarray


def sweep(bench, level, bands):
    """Every band at vlo, vmid and vhi."""
    log("oscillator: %d bands at vlo, vmid and vhi" % len(bands))
    controls = [level.vlo, level.vmid, level.vhi]
    raw = bench.path("sweep.raw")
    raw.unlink(missing_ok=True)
    start, stop = blocks.sweep_deck(bench.path("sweep.sp"), bench.includes, bench.vdd, bands,
                                    controls, raw.name)
    bench.run("sweep")
    plots = read_plots(raw)
    if len(plots) != len(bands) * len(controls):
        raise SystemExit("the sweep wrote %d runs for %d points"
                         % (len(plots), len(bands) * len(controls)))
    frequency = np.empty((len(bands), len(controls)))
    amplitude = np.empty((len(bands), len(controls)))
    for k, plot in enumerate(plots):
        band, point = divmod(k, len(controls))
        time, tp, tn = plot["time"], plot["v(tp)"], plot["v(tn)"]
        f = window_frequency(time, tp, tn, start + SWEEP_SKIP, stop)
        frequency[band, point] = trap_corrected(f, blocks.OSCILLATOR_STEP)
        amplitude[band, point] = measure.amplitude(time, tp, tn, start + SWEEP_SKIP, stop)
    for k in range(len(bands)):
        log("  band %d: %s GHz" % (bands[k], " ".join("%.4f" % (f / 1e9)
                                                      for f in frequency[k])))
    if np.min(amplitude) < 0.2:
        raise SystemExit("the tank swings only %.3f V in one point of the sweep"
                         % np.min(amplitude))
    return Sweep(list(bands), frequency, amplitude)


def lock_point(sweep_result, level, index, target=F_VCO):
    """vctrl where the band reaches the target, on the parabola through its three points."""
    controls = np.array([level.vlo, level.vmid, level.vhi])
    fit = np.polyfit(controls, sweep_result.frequency[index], 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    inside = [r.real for r in roots
              if abs(r.imag) < 1e-12 and level.vlo <= r.real <= level.vhi]
    if not inside:
        raise SystemExit("band %d does not reach %.4f GHz between vlo and vhi"
                         % (sweep_result.bands[index], target / 1e9))
    vctrl = min(inside, key=lambda v: abs(v - level.vmid))
    return vctrl, float(np.polyval(np.polyder(fit), vctrl))


@dataclass
class Detector:
    held: np.ndarray
    charge: np.ndarray
    pulse: float
    delay: float
    lock_phase: np.ndarray


def detector(bench, vctrl, swing):
    """Charge per cycle against held input at every gm code, on the side of the sampled sine
    where the loop holds, and the pulse's timing.

    The gm cell is driven by the sampler, so it sees the track phase and the hold as in the loop.
    The held input is the sine fitted to the held voltage just after each sampling edge, where the
    sampler's share is taken, and the charge is everything from one sampling edge to the next.
    """
    log("detector: a turn of the sampled phase at each gm code, %.3f V swing, vctrl %.3f V"
        % (swing, vctrl))
    codes = list(range(GM_CODES))
    frequency, _ = blocks.detector_deck(bench.path("detector.sp"), bench.includes, bench.vdd,
                                        vctrl, swing, DETECTOR_DETUNE, codes, DETECTOR_CYCLES,
                                        "detector.raw")
    bench.run("detector")
    raw = read_raw(bench.path("detector.raw"))
    time = raw["time"]
    current = raw["i(vctrl)"]
    difference = raw["v(hp)"] - raw["v(hn)"]
    sampling = measure.crossings(time, raw["v(clks)"], "falling", bench.vdd / 2)
    if sampling.size < GM_CODES * DETECTOR_CYCLES + 2:
        raise SystemExit("the detector run holds %d sampling edges, not %d"
                         % (sampling.size, GM_CODES * DETECTOR_CYCLES + 2))

    # Sampled phase, held input and charge of each cycle; edge j > 0 belongs to code (j - 1) // cycles
    sides = []
    for code in codes:
        edges = np.arange(code * DETECTOR_CYCLES + 1 + DETECTOR_SETTLE,
                          (code + 1) * DETECTOR_CYCLES + 1)
        phases = (2 * np.pi * frequency * sampling[edges]) % (2 * np.pi)
        held = np.interp(sampling[edges] + HELD_AFTER_EDGE, time, difference)
        charge = np.array([np.trapezoid(current[(time >= sampling[j]) & (time <= sampling[j + 1])],
                                        time[(time >= sampling[j]) & (time <= sampling[j + 1])])
                           for j in edges])
        sides.append(lock_side(phases, held, charge))
    reach = min(min(side[0][-1], -side[0][0]) for side in sides)
    grid = np.linspace(-reach, reach, HELD_POINTS)
    charge = np.array([np.interp(grid, held, charge) for held, charge, _ in sides])
    for code in codes:
        log("  code %d: %s fC" % (code, " ".join("%.1f" % (q * 1e15) for q in charge[code][::3])))
    log("  held inputs %s V" % " ".join("%.3f" % value for value in grid[::3]))

    # Time the pulse from the sampling edge, in the last whole cycle
    on = measure.crossings(time, raw["v(pulse)"], "rising", bench.vdd / 2)
    off = measure.crossings(time, raw["v(pulse)"], "falling", bench.vdd / 2)
    edge = sampling[-2]
    start = on[on > edge][0]
    width = off[off > start][0] - start
    if not 0.1e-9 < width < 2e-9:
        raise SystemExit("gate pulse of %.3f ns" % (width * 1e9))
    log("  pulse %.3f ns, starting %.0f ps after the sampling edge"
        % (width * 1e9, (start - edge) * 1e12))
    return Detector(grid, charge, width, start - edge, np.array([side[2] for side in sides]))


def lock_side(phases, held, charge):
    """Charge against held input over the half of the sampled sine where the loop holds, and
    the phase of its charge zero after a rising crossing of the sine.

    That half is centred on the held input's zero where the charge falls as the phase grows,
    which is a lead of the oscillator. The held input is the fitted sine, so that it increases
    along the half; returned in that order.
    """
    gain, zero, _ = measure.sine_fit(phases, held)
    step = 1e-3
    centres = np.array([zero, zero + np.pi])
    slopes = np.diff(measure.periodic_interpolate(
        phases, charge, np.concatenate([centres - step, centres + step]), harmonics=3)
        .reshape(2, 2), axis=0)[0]
    centre = centres[np.argmin(slopes)]
    if slopes.min() >= 0:
        raise SystemExit("the detector's charge does not fall with the sampled phase at a zero "
                         "of the held input")
    offset = (phases - centre + np.pi) % (2 * np.pi) - np.pi
    inside = np.abs(offset) < LOCK_SIDE
    fitted = gain * np.sin(phases[inside] - zero)
    order = np.argsort(fitted)
    if inside.sum() < 5:
        raise SystemExit("only %d sampled phases fall on the lock side" % inside.sum())
    along = np.argsort(offset[inside])
    falling = -charge[inside][along]
    if not falling[0] < 0 < falling[-1]:
        raise SystemExit("the detector's charge does not cross zero on the lock side")
    lock = centre + np.interp(0.0, falling, offset[inside][along])
    log("  sampled share %.3f of the swing with the gm cell, charge zero %.1f deg after a "
        "rising crossing" % (gain, np.degrees(lock % (2 * np.pi))))
    return fitted[order], charge[inside][order], lock % (2 * np.pi)


def start_deck(path, includes, vdd, band, vctrl, stop, raw, check=TRIM_CHECK):
    """Every trim code in its own run from an operating point, the divider kicked at its start.

    A run stops at check when the divider has not swung TRIM_LEAST_SWING since TRIM_JUDGE_FROM,
    and echoes whether it stopped.
    """
    lines = blocks.header("model bench: divider start at each trim code", includes)
    lines += blocks.oscillator(vdd)
    lines += blocks.code_sources("band", 4, [0.0], [band], vdd)
    lines += blocks.code_sources("trim", 3, [0.0], [0], vdd)
    lines.append("vctl vctrl 0 %.6g" % vctrl)
    lines += blocks.start_kicks()
    tran = "tran %.4g %.6g 0 %.4g" % (blocks.OSCILLATOR_STEP, stop, blocks.OSCILLATOR_STEP)
    analysis = ["set appendwrite"]
    for code in range(TRIM_CODES):
        analysis += ["alter vtrim%d dc = %.6g" % (bit, vdd * ((code >> bit) & 1))
                     for bit in range(3)]
        analysis += [
            "stop when time > %.6g" % check,
            tran,
            "let difference = v(dp) - v(dn)",
            "meas tran early pp difference from=%.6g to=%.6g" % (TRIM_JUDGE_FROM, check),
            "delete all",
            "if early lt %.6g" % TRIM_LEAST_SWING,
            "echo result stopped%d 1" % code,
            "else",
            "echo result stopped%d 0" % code,
            "resume",
            "end",
            "write %s v(tp) v(tn) v(dp) v(dn) v(ct) v(outp) v(outn)" % raw]
    blocks.write(path, lines + blocks.control([], analysis))


def trim_codes(bench, band, vctrl):
    """Which trim codes start the divider and divide at vctrl, each code's run and the end of
    its judged window."""
    log("divider: trim codes 0 to 7 each from its own start, band %d, vctrl %.3f V"
        % (band, vctrl))
    raw = bench.path("trim_start.raw")
    raw.unlink(missing_ok=True)
    start_deck(bench.path("trim_start.sp"), bench.includes, bench.vdd, band, vctrl, TRIM_STOP,
               raw.name)
    results = bench.run("trim_start")
    stopped = bench.require(results, ["stopped%d" % code for code in range(TRIM_CODES)],
                            "trim_start")
    runs = read_plots(raw)
    if len(runs) != TRIM_CODES:
        raise SystemExit("the trim start wrote %d runs for %d codes" % (len(runs), TRIM_CODES))
    dividing, windows = [], []
    for code, (run, early) in enumerate(zip(runs, stopped)):
        time, tp, tn = run["time"], run["v(tp)"], run["v(tn)"]
        tank = measure.differential_crossings(time, tp, tn)
        drive = measure.frequency(tank[tank >= TRIM_JUDGE_FROM])

        # Judge a stopped run by its swing up to the check, a whole run by every cycle
        if early:
            result = judge_early(time, run["v(dp)"], run["v(dn)"], F_VCO, TRIM_JUDGE_FROM,
                                 TRIM_LEAST_SWING)
            windows.append(float(time[-1]))
        else:
            result = judge_division(time, run["v(dp)"], run["v(dn)"], drive, TRIM_JUDGE_FROM,
                                    TRIM_LEAST_SWING)
            windows.append(TRIM_STOP)
        dividing.append(result.divides)
        log("  code %d at %.4f GHz: %s (swing %.3f to %.3f V)"
            % (code, drive / 1e9, result.reason, result.swing_min, result.swing_max))
    return dividing, runs, windows


def sampler_share(bench, band, vctrl):
    """The sampler's share of the swing, from one sample of the tank a reference cycle."""
    log("sampler: held input against the tank's phase at band %d, vctrl %.3f V" % (band, vctrl))
    ends = blocks.trim_deck(bench.path("trim.sp"), bench.includes, bench.vdd, band, vctrl,
                            TRIM_START, TRIM_DWELL, "trim.raw")
    bench.run("trim")
    raw = read_raw(bench.path("trim.raw"))
    share = sampled_share(raw, ends, bench.vdd)
    log("  sampled share of the swing %.3f, zero %.1f deg after a rising crossing"
        % (share.gain, np.degrees(share.zero)))
    return share


@dataclass
class Share:
    gain: float
    zero: float
    offset: float
    swing: float


def sampled_share(raw, ends, vdd):
    """Held input over the swing against the tank's phase after a rising crossing, as a sine."""
    time, tp, tn = raw["time"], raw["v(tp)"], raw["v(tn)"]
    tank = measure.differential_crossings(time, tp, tn)

    # Held input against the tank's phase at the sampling edge of each dwell
    sampling = measure.crossings(time, raw["v(clks)"], "falling", vdd / 2)
    pulse_on = measure.crossings(time, raw["v(pulse)"], "rising", vdd / 2)
    pulse_off = measure.crossings(time, raw["v(pulse)"], "falling", vdd / 2)
    phases, held, swings = [], [], []
    for end in ends:
        edges = sampling[(sampling > end - blocks.T_REF + 1.5e-9) & (sampling < end)]
        if edges.size != 1:
            raise SystemExit("a trim dwell holds %d sampling edges" % edges.size)
        edge = edges[0]
        on = pulse_on[pulse_on > edge][0]
        off = pulse_off[pulse_off > on][0]
        before = tank[tank < edge]
        period = np.mean(np.diff(before[-6:]))
        swing = measure.amplitude(time, tp, tn, edge - 1e-9, edge)
        phases.append(2 * np.pi * (edge - before[-1]) / period)
        held.append(np.interp((on + off) / 2, time, raw["v(hp)"] - raw["v(hn)"]) / swing)
        swings.append(swing)
    turned = np.ptp(np.unwrap(phases))
    if turned < np.pi:
        raise SystemExit("the sampled phase turned by only %.2f rad over the trim dwells" % turned)
    return Share(*measure.sine_fit(phases, held), float(np.mean(swings)))


@dataclass
class Crossing:
    ct: float
    divider_level: float
    divider_slew: float
    buffer_slew: float


def output_crossing(raw, window):
    """Levels at the divider's crossing and the slew of the divider and the buffer there."""
    time = raw["time"]
    inside = (time >= window - TRIM_JUDGED) & (time <= window)
    t = time[inside]
    dp, dn, ct = raw["v(dp)"][inside], raw["v(dn)"][inside], raw["v(ct)"][inside]
    out = raw["v(outp)"][inside] - raw["v(outn)"][inside]
    if not all(np.all(np.isfinite(signal)) for signal in (t, dp, dn, ct, out)):
        raise SystemExit("the trim run's record holds non-finite values at the crossing")
    rising = measure.differential_crossings(t, dp, dn)
    slope = np.gradient(dp - dn, t)
    out_rising = measure.crossings(t, out, "rising", 0.0)
    out_slope = np.gradient(out, t)
    return Crossing(ct=float(np.mean(np.interp(rising, t, ct))),
                    divider_level=float(np.mean(np.interp(rising, t, (dp + dn) / 2))),
                    divider_slew=float(np.mean(np.interp(rising, t, slope))),
                    buffer_slew=float(np.mean(np.interp(out_rising, t, out_slope))))


@dataclass
class Sensitivity:
    phases: np.ndarray
    isf: np.ndarray
    tank: list
    period: float


def sensitivity(bench, band, trim, vctrl, frequency):
    """ISF from charge kicks and the tank's levels over one cycle before the first kick."""
    period = 1 / frequency
    spacing = (ISF_SPACING + ISF_STRIDE) * period
    kicks = ISF_START + np.arange(ISF_POINTS) * spacing
    stop = kicks[-1] + (ISF_SPACING - 1) * period
    log("oscillator: %d kicks of %.0f fC at band %d, vctrl %.3f V"
        % (ISF_POINTS, ISF_CHARGE * 1e15, band, vctrl))
    blocks.isf_deck(bench.path("isf.sp"), bench.includes, bench.vdd, band, trim, vctrl, kicks,
                    ISF_CHARGE, stop, "isf.raw")
    bench.run("isf")
    raw = read_raw(bench.path("isf.raw"))
    time, tp, tn = raw["time"], raw["v(tp)"], raw["v(tn)"]
    rising = measure.differential_crossings(time, tp, tn)
    phases, shifts = measure.kick_phase_shifts(rising, kicks)
    isf = shifts / ISF_CHARGE
    rms = np.sqrt(np.mean(isf ** 2))
    log("  ISF rms %.3g rad/pC, phase shifts %.4f to %.4f rad"
        % (rms * 1e-12, shifts.min(), shifts.max()))

    # Tank levels at the bias points, over the last whole cycle before the first kick
    before = rising[rising < kicks[0] - period]
    cycle = np.mean(np.diff(before[-6:]))
    targets = 2 * np.pi * np.arange(ISF_POINTS) / ISF_POINTS
    instants = before[-1] + targets / (2 * np.pi) * cycle
    tank = [(float(np.interp(t, time, tp)), float(np.interp(t, time, tn))) for t in instants]
    at_points = measure.periodic_interpolate(phases, isf, targets)
    return Sensitivity(targets, at_points, tank, cycle)


def spectra(plots, kind):
    """Spectral plots of a noise run, in order, with the sweep kind checked."""
    chosen = [plot for plot in plots if "Spectral" in plot.plotname]
    if not chosen:
        raise SystemExit("the noise run wrote no spectra (%s)" % kind)
    return chosen


def device_noise(plot):
    """Output noise density squared of each device, from its total term alone."""
    names = {name for name in plot.variables
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    out = {}
    for name in names:
        cuts = [k for k, letter in enumerate(name) if letter == "_" and k > len("onoise")]
        if not any(name[:k] in names for k in cuts):
            out[name[len("onoise_"):]] = plot[name] ** 2
    return out


def oscillator_noise(bench, band, trim, vctrl, isf, offsets):
    """Free-running phase spectrum of the oscillator at the offsets."""
    log("oscillator: noise at %d bias points over a cycle" % len(isf.tank))
    raw = bench.path("oscillator_noise.raw")
    raw.unlink(missing_ok=True)
    blocks.oscillator_noise_deck(bench.path("oscillator_noise.sp"), bench.includes, bench.vdd,
                                 band, trim, vctrl, isf.tank, NOISE_OFFSETS, 1 / isf.period,
                                 raw.name)
    bench.run("oscillator_noise")
    plots = spectra(read_plots(raw, repeats=True), "oscillator")
    if len(plots) != 2 + 2 * len(isf.tank):
        raise SystemExit("oscillator noise run wrote %d spectra, not %d"
                         % (len(plots), 2 + 2 * len(isf.tank)))

    # Differential share of each noise current: (i_p - i_n) / 2
    coil = plots[1]["onoise_spectrum"][0] ** 2 / 4
    frequency = plots[2]["frequency"]
    white = np.empty(len(isf.tank))
    flicker = []
    for j in range(len(isf.tank)):
        low, high = plots[2 + 2 * j], plots[3 + 2 * j]
        white[j] = high["onoise_spectrum"][0] ** 2 / 4 + coil
        low_devices, high_devices = device_noise(low), device_noise(high)
        flicker.append({name: np.clip(low_devices[name] - high_devices[name][0], 0, None) / 4
                        for name in low_devices})
    names = sorted(flicker[0])
    excess = np.array([[flicker[j][name] for j in range(len(isf.tank))] for name in names])
    s_phase_at = model.oscillator_phase_noise(frequency, isf.isf, white, excess)
    s_white = model.oscillator_phase_noise(frequency, isf.isf, white)
    log("  white current %.3g to %.3g A^2/Hz (coil %.3g); at 1 MHz L = %.1f dBc/Hz, "
        "white part alone %.1f dBc/Hz"
        % (white.min(), white.max(), coil,
           model.phase_to_ssb(np.interp(1e6, frequency, s_phase_at)),
           model.phase_to_ssb(np.interp(1e6, frequency, s_white))))
    free = {"vco_l1mhz_dbc": float(model.phase_to_ssb(np.interp(1e6, frequency, s_phase_at))),
            "vco_white_l1mhz_dbc": float(model.phase_to_ssb(np.interp(1e6, frequency, s_white)))}
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(s_phase_at))), free


@dataclass
class LoopNoise:
    r: float
    c1: float
    c2: float
    frequency: np.ndarray
    filter_v2: np.ndarray
    pump_a2: np.ndarray
    gm_a2: np.ndarray
    gm_white_a2: float
    sampler_v2: float


def loop_noise(bench, level, vctrl, gm):
    """Filter values and noise, pump leakage noise, gm cell noise and the sampler's kT/C."""
    log("filter, pump, gm cell and sampler noise at vctrl %.3f V, gm code %d" % (vctrl, gm))
    raw = bench.path("loop_noise.raw")
    raw.unlink(missing_ok=True)
    ac_points = (1e3, 1e9)
    high = 1e9
    blocks.loop_noise_deck(bench.path("loop_noise.sp"), bench.includes, bench.vdd, vctrl,
                           level.hold, gm, NOISE_OFFSETS, high, ac_points, raw.name)
    results = bench.run("loop_noise")
    sampler, low_real, low_imag, high_real, high_imag = bench.require(
        results, ["sampler_noise", "z_low_real", "z_low_imag", "z_high_real", "z_high_imag"],
        "loop_noise")
    noise = spectra(read_plots(raw, repeats=True), "loop")
    if len(noise) != 4:
        raise SystemExit("loop noise run wrote %d noise spectra, not 4" % len(noise))
    r, c1, c2 = filter_values(ac_points, [complex(low_real, low_imag),
                                          complex(high_real, high_imag)])
    frequency = noise[0]["frequency"]
    gm_a2 = noise[2]["onoise_spectrum"] ** 2
    log("  R %.0f Ohm, C1 %.2f pF, C2 %.3f pF; sampler kT/C %.3g mV rms; gm cell %.3g A/rtHz "
        "at 1 GHz" % (r, c1 * 1e12, c2 * 1e12, sampler * 1e3, np.sqrt(gm_a2[-1])))
    return LoopNoise(r, c1, c2, frequency, noise[0]["onoise_spectrum"] ** 2,
                     noise[1]["onoise_spectrum"] ** 2, gm_a2, float(gm_a2[-1]), sampler ** 2)


def filter_values(frequency, impedance):
    """R, C1 and C2 of R + 1/sC1 in parallel with 1/sC2, from Z at two frequencies.

    At the low point the filter is its total capacitance; at the high point C1 is a short,
    so the admittance is 1/R + sC2.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    if frequency.size < 2 or not np.all(np.isfinite(impedance)):
        raise SystemExit("filter impedance is missing or not finite")
    low, high = np.argmin(frequency), np.argmax(frequency)
    total = -1 / (2 * np.pi * frequency[low] * np.imag(impedance[low]))
    admittance = 1 / impedance[high]
    c2 = np.imag(admittance) / (2 * np.pi * frequency[high])
    r = 1 / np.real(admittance)
    c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise SystemExit("filter values R %.3g, C1 %.3g, C2 %.3g do not describe the filter"
                         % (r, c1, c2))
    return float(r), float(c1), float(c2)


@dataclass
class Tuning:
    r: float
    c: float
    admittance_error: float
    transfer_error: float

    @property
    def pole(self):
        return 1 / (2 * np.pi * self.r * self.c)


def tuning_fit(frequency, admittance, transfer, filter_set):
    """Series R into shunt C from the admittance into vctrl and the transfer to vtune.

    Each point is weighted by how much the network's admittance there counts beside the
    filter's, so that the fit is tightest where the network moves the loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 3 or not (np.all(np.isfinite(admittance))
                                  and np.all(np.isfinite(transfer))):
        raise SystemExit("the tuning network's AC run is missing or not finite")
    r_filter, c1, c2 = filter_set
    s = 2j * np.pi * frequency
    filter_admittance = s * c2 + 1 / (r_filter + 1 / (s * c1))
    total = np.abs(admittance + filter_admittance)

    # Weighted least squares on Z = R + 1 / (s C), linear in R and 1 / C
    impedance = 1 / admittance
    weight = (np.abs(admittance) ** 2 / total) ** 2
    omega = 2 * np.pi * frequency
    r = float(np.sum(weight * impedance.real) / np.sum(weight))
    inverse_c = float(-np.sum(weight * impedance.imag / omega) / np.sum(weight / omega ** 2))
    if not (r > 0 and inverse_c > 0):
        raise SystemExit("the tuning network reads R %.3g Ohm, 1/C %.3g per F, not a series RC"
                         % (r, inverse_c))
    c = 1 / inverse_c

    # Judge the fit where the loop sees it
    fitted = 1 / (r + 1 / (s * c))
    admittance_error = float(np.max(np.abs(fitted - admittance) / total))
    transfer_error = float(np.max(np.abs(1 / (1 + s * r * c) - transfer)))
    result = Tuning(r, c, admittance_error, transfer_error)
    if admittance_error > TUNING_ADMITTANCE or transfer_error > TUNING_TRANSFER:
        raise SystemExit("series %.0f Ohm into %.3f pF fits the tuning network poorly: "
                         "admittance off by %.1f %% of vctrl's, vtune transfer off by %.3f"
                         % (r, c * 1e12, 100 * admittance_error, transfer_error))
    return result


def tuning_network(bench, band, trim, vctrl, filter_set):
    """The oscillator's load at vctrl and its transfer to vtune, at the lock vctrl."""
    log("oscillator: tuning network by AC at vctrl %.3f V, band %d, trim %d"
        % (vctrl, band, trim))
    frequencies = TUNING_FREQUENCIES
    blocks.tuning_deck(bench.path("tuning.sp"), bench.includes, bench.vdd, band, trim, vctrl,
                       frequencies)
    results = bench.run("tuning")
    names = ["%s%d" % (name, k) for k in range(frequencies.size)
             for name in ("current_real", "current_imag", "vtune_real", "vtune_imag")]
    values = np.array(bench.require(results, names, "tuning")).reshape(-1, 4)
    admittance = values[:, 0] + 1j * values[:, 1]
    transfer = values[:, 2] + 1j * values[:, 3]
    fit = tuning_fit(frequencies, admittance, transfer, filter_set)
    for frequency, y, h in zip(frequencies[::3], admittance[::3], transfer[::3]):
        z = 1 / y
        log("  %.4g MHz: %.0f Ohm, %.3f pF; vtune %.3f at %.1f deg"
            % (frequency / 1e6, z.real, -1e12 / (2 * np.pi * frequency * z.imag), abs(h),
               np.degrees(np.angle(h))))
    log("  series %.0f Ohm into %.3f pF, pole %.1f MHz; fit within %.2f %% of vctrl's "
        "admittance and %.4f of the transfer"
        % (fit.r, fit.c * 1e12, fit.pole / 1e6, 100 * fit.admittance_error, fit.transfer_error))
    return fit


def output_noise(bench, trim, crossing):
    """Timing error of each divider and buffer edge from noise at the crossing over slew."""
    log("divider and buffer noise at the crossing (ct %.3f V, dp = dn = %.3f V)"
        % (crossing.ct, crossing.divider_level))
    blocks.output_noise_deck(bench.path("output_noise.sp"), bench.includes, bench.vdd, trim,
                             crossing.ct, crossing.divider_level, F_OUT)
    results = bench.run("output_noise")
    divider, buffer = bench.require(results, ["divider_noise", "buffer_noise"], "output_noise")
    sigma_divider = divider / abs(crossing.divider_slew)
    sigma_buffer = buffer / abs(crossing.buffer_slew)
    log("  divider %.3g mV over %.3g V/ns, buffer %.3g mV over %.3g V/ns: %.1f and %.1f fs an edge"
        % (divider * 1e3, crossing.divider_slew * 1e-9, buffer * 1e3,
           crossing.buffer_slew * 1e-9, sigma_divider * 1e15, sigma_buffer * 1e15))
    return sigma_divider, sigma_buffer


# Pulser clock path. Noise above the floor at 100 MHz is taken as a slow delay drift, the rest
# of each stage's noise from 10 kHz as independent errors of each sampling edge.
PULSER_FLOOR_AT = 100e6


@dataclass
class PulserNoise:
    sigma: float
    stage_sigma: np.ndarray
    slow_delay: np.ndarray


def edge_slews(record, nets, vdd, after):
    """Slew of each net at vdd/2 on the way from the first rising crossing of the first net
    after a time, stage by stage with alternating edges; and the last crossing."""
    time = record["time"]
    direction, at, slews = "rising", after, []
    for net in nets:
        try:
            crossings = measure.crossings(time, record[net], direction, vdd / 2)
        except measure.MeasureError:
            crossings = np.array([])
        later = crossings[crossings > at]
        if later.size == 0:
            raise SystemExit("no %s crossing of %s after %.3g s" % (direction, net, at))
        at = float(later[0])
        slews.append(abs(float(np.interp(at, time, np.gradient(record[net], time)))))
        direction = "falling" if direction == "rising" else "rising"
    return np.array(slews), at


def band_power(frequency, density, low, high):
    """Integral of a noise density squared over low to high, on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise SystemExit("noise spectrum holds fewer than 2 points from %.3g to %.3g Hz"
                         % (low, high))
    return float(np.trapezoid(power[inside], frequency[inside]))


def split_stage_noise(frequency, output, referred, offsets, floor_at=PULSER_FLOOR_AT):
    """A stage's input-referred excess over its floor at the offsets (V^2/Hz), and the rest of
    its output noise power from the spectrum's first point (V^2)."""
    frequency = np.asarray(frequency, dtype=float)
    out_power = np.asarray(output, dtype=float) ** 2
    in_power = np.asarray(referred, dtype=float) ** 2
    slow = []
    for power in (out_power, in_power):
        excess = np.clip(power - float(np.interp(floor_at, frequency, power)), 0, None)
        excess[frequency > floor_at] = 0.0
        slow.append(excess)
    total = band_power(frequency, output, frequency[0], frequency[-1])
    rest = total - float(np.trapezoid(slow[0], frequency))
    at_offsets = np.interp(np.log(offsets), np.log(frequency), slow[1], left=slow[1][0],
                           right=0.0)
    return at_offsets, rest


def pulser_noise(bench, offsets):
    """Timing error of the sampling edge from the clock path's stages.

    Each stage's input is held at the level that puts its output at vdd/2, and its output
    noise there, over its slew at vdd/2 in a transient of two reference edges, is its timing
    error; the stages add as powers. This is the small-signal estimate. It treats each stage
    as sitting at its trip point long enough for its noise to settle at the high gain there,
    while the edge passes through in a few tens of ps, so it overstates the white part,
    likely by a small factor. The slow part (flicker above the floor at 100 MHz) holds still
    while an edge passes, so it is taken referred to the stage's input over the input's slew,
    as a delay drift that the detector passes as phase. The weak cross-coupling of the two
    clock paths holds c2 away from its trip point while c1 is held, so that stage is taken at
    the held point. The reference's own edge is the 100 ps edge of the loop bench's source.
    """
    log("pulser: clock path noise at each stage's trip point and two sampling edges")
    nets = ["ref"] + [out for _, out in blocks.PULSER_STAGES]
    raw = bench.path("pulser_edges.raw")
    raw.unlink(missing_ok=True)
    blocks.pulser_edge_deck(bench.path("pulser_edges.sp"), bench.includes, bench.vdd, raw.name)
    bench.run("pulser_edges")
    record = read_raw(raw)
    record = {net: record["v(%s)" % blocks.pulser_node(net)] for net in nets} | {
        "time": record["time"]}
    slews = np.array([edge_slews(record, nets, bench.vdd, edge)[0]
                      for edge in blocks.PULSER_EDGES])

    white, slow = [], []
    for stage in range(len(blocks.PULSER_STAGES)):
        name = "pulser_stage%d" % stage
        raw = bench.path(name + ".raw")
        raw.unlink(missing_ok=True)
        blocks.pulser_noise_deck(bench.path(name + ".sp"), bench.includes, bench.vdd, stage,
                                 raw.name)
        trip, level = bench.require(bench.run(name), ["trip", "level"], name)
        if abs(level - bench.vdd / 2) > 0.02:
            raise SystemExit("%s: output at %.3f V at the trip point, not vdd/2" % (name, level))
        plot = spectra(read_plots(raw), name)[0]
        at_offsets, rest = split_stage_noise(plot["frequency"], plot["onoise_spectrum"],
                                             plot["inoise_spectrum"], offsets)
        slow.append(at_offsets)
        white.append(rest)
        log("  stage %d: trip %.3f V, %.3g mV rms, slew %s V/ns"
            % (stage, trip, np.sqrt(rest) * 1e3,
               " and ".join("%.1f" % (value * 1e-9) for value in slews[:, stage + 1])))

    # Mean square over the two edges, which load r2 differently
    outputs, inputs = slews[:, 1:], slews[:, :-1]
    stage_sigma = np.sqrt(np.mean(np.array(white)[None, :] / outputs ** 2, axis=0))
    sigma = float(np.sqrt(np.mean([model.clock_path_jitter(white, edge) ** 2
                                   for edge in outputs])))
    slow_delay = np.sum(np.array(slow) * np.mean(1 / inputs ** 2, axis=0)[:, None], axis=0)
    log("  %.1f fs a sampling edge (stages %s fs)"
        % (sigma * 1e15, " ".join("%.1f" % (value * 1e15) for value in stage_sigma)))
    return PulserNoise(sigma, stage_sigma, slow_delay)


# spdiv's own tank: points over its cycle at the kept code
DIVIDER_POINTS = 12


@dataclass
class DividerTank:
    phases: np.ndarray
    points: list
    amplitude: float


def divider_cycle(raw, window, count=DIVIDER_POINTS):
    """dp and dn at points over the last whole cycle of the judged window, from a rising
    crossing of dp - dn, and the peak of dp - dn over the window."""
    time, dp, dn = raw["time"], raw["v(dp)"], raw["v(dn)"]
    start = window - TRIM_JUDGED
    rising = measure.differential_crossings(time, dp, dn)
    rising = rising[(rising >= start) & (rising <= window)]
    if rising.size < 4:
        raise SystemExit("the divider crosses %d times in its judged window" % rising.size)
    period = float(np.mean(np.diff(rising)))
    phases = 2 * np.pi * np.arange(count) / count
    instants = rising[-2] + phases / (2 * np.pi) * period
    points = [(float(np.interp(t, time, dp)), float(np.interp(t, time, dn))) for t in instants]
    return DividerTank(phases, points, measure.amplitude(time, dp, dn, start, window))


@dataclass
class DividerNoise:
    spectrum: np.ndarray
    capacitance: float
    amplitude: float
    current_a2: float
    coil_a2: float
    low_edge: float
    high_edge: float
    corner: float


def divider_noise(bench, trim, dividing, run, window, crossing, offsets):
    """spdiv's own phase noise at 3.75 GHz, passed above its injection-lock corner.

    The tank's capacitance and each code's free frequency come from the AC resonance at the
    crossing's bias, which stands in for the free-running frequency; the lock edges lie
    between the codes that divide at 7.5 GHz in the trim runs and those that do not. Where
    every code on one side divides, the edge is half a step past the bank end, which can only
    put it nearer than it is, so the corner is then low and the noise passed high.
    """
    tank = divider_cycle(run, window)
    log("divider: tank at every trim code and pair noise at %d points over a cycle, code %d"
        % (len(tank.points), trim))
    raw = bench.path("divider_tank.raw")
    raw.unlink(missing_ok=True)
    blocks.divider_tank_deck(bench.path("divider_tank.sp"), bench.includes, bench.vdd,
                             crossing.ct, trim, tank.points, F_OUT, raw.name)
    results = bench.run("divider_tank")
    free = bench.require(results, ["resonance%d" % code for code in range(TRIM_CODES)],
                         "divider_tank")
    slope = bench.require(results, ["slope%d" % trim], "divider_tank")[0]
    capacitance = slope / (4 * np.pi)
    low, high, corner = model.lock_corner(free, dividing, trim)

    plots = spectra(read_plots(raw, repeats=True), "divider")
    if len(plots) != 1 + len(tank.points):
        raise SystemExit("divider noise run wrote %d spectra, not %d"
                         % (len(plots), 1 + len(tank.points)))
    # Differential share of each noise current: (i_p - i_n) / 2
    coil = float(plots[0]["onoise_spectrum"][0] ** 2 / 4)
    pair = np.array([plot["onoise_spectrum"][0] ** 2 / 4 for plot in plots[1:]])
    current = model.cycle_current_noise(tank.phases, pair) + coil
    free_running = model.tank_phase_noise(offsets, current, capacitance, tank.amplitude)
    spectrum = model.injection_locked_noise(offsets, free_running, corner)
    log("  free at codes 0 to 7: %s GHz; lock edges %.3f and %.3f GHz, corner %.0f MHz"
        % (" ".join("%.3f" % (f / 1e9) for f in free), low / 1e9, high / 1e9, corner / 1e6))
    log("  C %.0f fF, amplitude %.3f V, noise %.3g A^2/Hz (coil %.3g); free-running L(1 MHz) "
        "%.1f dBc/Hz" % (capacitance * 1e15, tank.amplitude, current, coil,
                          model.phase_to_ssb(model.tank_phase_noise(1e6, current, capacitance,
                                                                    tank.amplitude))))
    return DividerNoise(spectrum, capacitance, tank.amplitude, current, coil, low, high, corner)


def detector_values(table, code, sampled, pulse, delay, kvco, filter_values_, tuning=None):
    r, c1, c2 = filter_values_
    charge = table.charge[code]
    gm_s, current_limit = model.detector_gain(table.held, charge, pulse)
    return model.LoopValues(kvco_hz_per_v=kvco, amplitude_v=sampled, gm_s=gm_s, pulse_s=pulse,
                            pulse_delay_s=delay, r_ohm=r, c1_f=c1, c2_f=c2, f_ref_hz=F_REF, n=N,
                            current_limit_a=current_limit,
                            held_v=table.held, charge_c=charge,
                            tuning_r_ohm=tuning.r if tuning else 0.0,
                            tuning_c_f=tuning.c if tuning else 0.0)


def choose_gm(table, sampled, pulse, delay, kvco, filter_values_, tuning=None):
    """gm code whose bandwidth, with Kvco as the logic measures it, lies nearest 4.3 MHz."""
    distances = {}
    for code in range(GM_CODES):
        values = detector_values(table, code, sampled, pulse, delay, kvco, filter_values_,
                                 tuning)
        bandwidth, _ = model.bandwidth_and_margin(values)
        distances[code] = abs(np.log(bandwidth / TARGET_BANDWIDTH))
        log("  gm code %d: Kpd %.2f uA/rad, %.2f MHz" % (code, values.kpd_a_per_rad * 1e6,
                                                         bandwidth / 1e6))
    return min(distances, key=distances.get)


def settle_from_handoff(values):
    """Longest time from hand-off to a phase error that stays within 1 ps of lock."""
    worst = 0
    w_vco = 2 * np.pi * values.f_vco_hz
    limit = 5000
    for error in (-HANDOFF_FREQUENCY_ERROR, HANDOFF_FREQUENCY_ERROR):
        for m in range(HANDOFF_PHASES):
            phase = -np.pi + (m + 0.5) * 2 * np.pi / HANDOFF_PHASES
            errors = model.step_response(values, limit, model.LoopState(phase_s=phase / w_vco),
                                         frequency_step_hz=error)
            if abs(errors[-1] - errors[-11]) > LOCK_TOLERANCE / 10:
                return None
            outside = np.nonzero(np.abs(errors - errors[-1]) > LOCK_TOLERANCE)[0]
            worst = max(worst, int(outside[-1] + 1) if outside.size else 0)
    return worst * values.t_ref_s


def coldstart(parameters_path):
    """Lock time from the logic's RTL closed around the plant."""
    result = subprocess.run([sys.executable, "-m", "lepod.coldstart", "--parameters",
                             str(parameters_path)], cwd=deck.ROOT, capture_output=True,
                            text=True)
    # Keep the logic's own lines apart from the bench's figures
    sys.stdout.write("".join("  coldstart: " + line + "\n" for line in result.stdout.splitlines()))
    # A cold start that ends without lock is a result of the loop, not a failed run
    if result.returncode != 0 and re.search(r"^cold start: no lock within", result.stdout, re.M):
        return NO_LOCK
    if result.returncode != 0:
        sys.stdout.write(result.stderr)
        raise SystemExit("lepod.coldstart failed (exit %d)" % result.returncode)
    found = dict(re.findall(r"^(lock_time_us|handoff_us) = (\S+)\s*$", result.stdout, re.M))
    if set(found) != {"lock_time_us", "handoff_us"}:
        raise SystemExit("lepod.coldstart printed no lock_time_us or handoff_us")
    return float(found["lock_time_us"]), float(found["handoff_us"])


def offsets_grid():
    return np.logspace(np.log10(model.JITTER_BAND_HZ[0]), np.log10(model.JITTER_BAND_HZ[1]), 241)


def interpolate(frequency, spectrum, offsets):
    return np.exp(np.interp(np.log(offsets), np.log(frequency),
                            np.log(np.maximum(spectrum, 1e-300))))


def report(figures):
    for name, value in figures:
        if isinstance(value, (bool, int, np.integer)):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.4g" % (name, value))


def plot_noise(path, offsets, spectra_at_output, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    total = sum(spectra_at_output.values())
    for name, spectrum in spectra_at_output.items():
        axes.semilogx(offsets, model.phase_to_ssb(spectrum), label=name, linewidth=1)
    axes.semilogx(offsets, model.phase_to_ssb(total), "k", label="total", linewidth=2)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 3.75 GHz (dBc/Hz)")
    axes.set_ylim(-190, -90)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("LEPOD phase noise by source, %s (model, an estimate)" % corner, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD block benches and phase-domain model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of phase noise by source")
    parser.add_argument("--bands", default=",".join(str(b) for b in range(BANDS)),
                        help="development aid: bands to sweep (comma list); the parameters "
                             "file then lacks the others and the cold start is not run")
    args = parser.parse_args(argv)

    corner = args.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_VDD[corner]))
    folder = args.folder or str(deck.ROOT / "build" / "model" / corner)
    bands = [int(b) for b in args.bands.split(",")]
    bench = Bench(corner, folder, includes_for(corner, folder), vdd)
    log("model bench at %s, vdd %.3f V, in %s" % (corner, vdd, folder))

    # Blocks at the corner
    level = levels(bench)
    swept = sweep(bench, level, bands)
    index = int(np.argmin(np.abs(swept.frequency[:, 1] - F_VCO)))
    band = swept.bands[index]
    vctrl, kvco_lock = lock_point(swept, level, index)
    kvco_bands = (swept.frequency[:, 2] - swept.frequency[:, 0]) / (level.vhi - level.vlo)
    kvco = kvco_bands[index]
    log("band %d: %.4f GHz at vmid, Kvco %.1f MHz/V from vlo to vhi, %.1f MHz/V at %.3f V"
        % (band, swept.frequency[index, 1] / 1e9, kvco / 1e6, kvco_lock / 1e6, vctrl))
    try:
        detuned, _ = lock_point(swept, level, index, F_VCO + TRIM_DETUNE)
    except SystemExit:
        detuned, _ = lock_point(swept, level, index, F_VCO - TRIM_DETUNE)
    sampler_gain = sampler_share(bench, band, detuned).gain
    dividing, trim_runs, trim_windows = trim_codes(bench, band, vctrl)
    trim = choose_trim(dividing)
    swing = np.interp(vctrl, [level.vlo, level.vmid, level.vhi], swept.amplitude[index])
    table = detector(bench, vctrl, swing)
    sampled = sampler_gain * swing
    log("sampled slope %.3f V/rad" % sampled)
    crossing = output_crossing(trim_runs[trim], trim_windows[trim])
    kicked = sensitivity(bench, band, trim, vctrl, swept.frequency[index, 1])

    # Loop values, gm code as the logic chooses it
    first = loop_noise(bench, level, vctrl, 1)
    filter_set = (first.r, first.c1, first.c2)
    tuning = tuning_network(bench, band, trim, vctrl, filter_set)
    log("gm code from Kvco %.1f MHz/V" % (kvco / 1e6))
    gm = choose_gm(table, sampled, table.pulse, table.delay, kvco, filter_set, tuning)
    noise = first if gm == 1 else loop_noise(bench, level, vctrl, gm)
    values = detector_values(table, gm, sampled, table.pulse, table.delay, kvco_lock, filter_set,
                             tuning)
    bandwidth, margin = model.sampled_bandwidth_and_margin(values)
    bandwidth_ct, margin_ct = model.bandwidth_and_margin(values)

    # The filter alone, for comparison
    alone = detector_values(table, gm, sampled, table.pulse, table.delay, kvco_lock, filter_set)
    bandwidth_filter, margin_filter = model.sampled_bandwidth_and_margin(alone)
    log("filter alone: %.3f MHz, %.2f deg; with the tuning network: %.3f MHz, %.2f deg"
        % (bandwidth_filter / 1e6, margin_filter, bandwidth / 1e6, margin))

    # Noise by source at the oscillator, then at 3.75 GHz
    offsets = offsets_grid()
    oscillator, free_running = oscillator_noise(bench, band, trim, vctrl, kicked, offsets)
    sigma_divider, sigma_buffer = output_noise(bench, trim, crossing)
    pulser = pulser_noise(bench, offsets)
    spdiv = divider_noise(bench, trim, dividing, trim_runs[trim], trim_windows[trim], crossing,
                          offsets)
    duty = values.pulse_s / values.t_ref_s
    gm_flicker = np.clip(noise.gm_a2 - noise.gm_white_a2, 0, None)
    sources = {
        "vco": ("oscillator", oscillator),
        "ref": ("detector", N ** 2 * model.ssb_to_phase(model.reference_phase_noise(offsets))),
        "sampler": ("detector", model.sampled_noise(noise.sampler_v2, sampled, F_REF)),
        "gmcell": ("current", interpolate(noise.frequency, model.gated_current_noise(
            noise.gm_white_a2, gm_flicker, duty), offsets)),
        "pump": ("current", interpolate(noise.frequency, noise.pump_a2, offsets)),
        "filter": ("vctrl", interpolate(noise.frequency, noise.filter_v2, offsets)),
        "pulser": ("detector", model.sampling_jitter_noise(pulser.sigma, F_VCO, F_REF)
                   + model.slow_delay_noise(pulser.slow_delay, F_VCO)),
    }
    at_output = {name: spectrum / 4
                 for name, spectrum in model.loop_noise(values, offsets, sources).items()}
    at_output["divider"] = np.full_like(offsets, model.edge_jitter_spectrum(sigma_divider, F_OUT))
    at_output["buffer"] = np.full_like(offsets, model.edge_jitter_spectrum(sigma_buffer, F_OUT))
    at_output["spdiv"] = spdiv.spectrum
    jitter, total, without_reference = model.jitter_by_source(offsets, at_output, F_OUT)
    if args.plot:
        plot_noise(args.plot, offsets, at_output, corner)

    # Cold start
    parameters = {
        "f_vmid_hz": [float(f) for f in swept.frequency[:, 1]],
        "kvco_hz_per_v": [float(k) for k in kvco_bands],
        "vdd": vdd, "vmid": level.vmid, "vlo": level.vlo, "vhi": level.vhi,
        "vwlo": level.vwlo, "vwhi": level.vwhi,
        "icp_a": level.icp, "r_ohm": noise.r, "c1_f": noise.c1, "c2_f": noise.c2,
        "amplitude_v": sampled, "pulse_s": table.pulse, "pulse_delay_s": table.delay,
        "f_ref_hz": F_REF, "n": N, "dividing_trim_codes": dividing, "seed": SEED,
        "tuning_r_ohm": tuning.r, "tuning_c_f": tuning.c,
    }
    pulls = statepull.measure_pulls(bench, band, vctrl, trim, swing, table.lock_phase, log)
    parameters.update({
        "detector_held_v": [float(v) for v in table.held],
        "detector_charge_c": [[float(q) for q in row] for row in table.charge],
        "buffer_off_pull_hz": pulls.buffer_off_hz, "trim_pull_hz": pulls.trim_hz,
        "sel_pull_hz": pulls.sel_hz, "gm_start_charge_c": pulls.gm_start_charge_c})
    parameters_path = Path(folder) / "coldstart.json"
    parameters_path.write_text(json.dumps(parameters, indent=1) + "\n")
    settle = settle_from_handoff(values)
    complete = len(bands) == BANDS
    logic = coldstart(parameters_path) if complete else None

    figures = [
        ("jitter_ps", total * 1e12), ("jitter_noref_ps", without_reference * 1e12)]
    figures += [("jitter_%s_ps" % name, value * 1e12) for name, value in jitter.items()]
    figures += [
        ("bandwidth_mhz", bandwidth / 1e6), ("phase_margin_deg", margin),
        ("bandwidth_ct_mhz", bandwidth_ct / 1e6), ("phase_margin_ct_deg", margin_ct),
        ("kvco_mhz_per_v", kvco / 1e6), ("kvco_lock_mhz_per_v", kvco_lock / 1e6),
        ("kpd_ua_per_rad", values.kpd_a_per_rad * 1e6), ("gm_code", gm), ("band", band),
        ("trim_code", trim), ("vctrl_lock_v", vctrl), ("sampled_slope_v_per_rad", sampled),
        ("kpd_r_kvco_mhz", values.kpd_a_per_rad * values.r_ohm * kvco_lock / 1e6),
        ("pulse_ns", values.pulse_s * 1e9), ("delay_ns", values.delay_s * 1e9),
        ("lpf_r_ohm", noise.r), ("lpf_c1_pf", noise.c1 * 1e12), ("lpf_c2_pf", noise.c2 * 1e12),
        ("tuning_r_ohm", tuning.r), ("tuning_c_pf", tuning.c * 1e12),
        ("tuning_pole_mhz", tuning.pole / 1e6), ("phase_margin_filter_deg", margin_filter),
        ("isf_rms_rad_per_pc", float(np.sqrt(np.mean(kicked.isf ** 2))) * 1e-12),
        ("pulser_sigma_fs", pulser.sigma * 1e15), ("spdiv_corner_mhz", spdiv.corner / 1e6),
        ("pull_buffer_off_mhz", pulls.buffer_off_hz / 1e6), ("pull_sel_mhz", pulls.sel_hz / 1e6),
        ("pull_trim_worst_mhz", max(pulls.trim_hz, key=abs) / 1e6),
        ("gm_start_charge_fc", pulls.gm_start_charge_c[gm] * 1e15),
    ] + list(free_running.items())
    log("note: jitter is an estimate from simulated sensitivities and device noise; ngspice has "
        "no periodic noise analysis and its devices are silent in transient")
    if settle is None:
        log("note: the model does not settle from the hand-off state, so no lock_time_us is "
            "printed and the lock time row has no value")
    elif logic == NO_LOCK:
        log("note: the logic did not lock around the model within its limit, so no lock_time_us "
            "is printed and the lock time row has no value")
    elif logic:
        figures += [("lock_time_us", logic[0]), ("handoff_us", logic[1]),
                    ("settle_us", settle * 1e6)]
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
