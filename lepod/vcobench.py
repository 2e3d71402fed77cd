# Oscillator bench

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lepod import deck, measure
from lepod.ports import PORTS
from lepod.rawfile import read_raw

CORNERS = {
    "tt": (1.2, 27),
    "ss_hot": (1.14, 125),
    "ff_cold": (1.26, -40),
    "slow_cold": (1.14, -40),
    "fast_hot_low": (1.14, 125),
}
# Trim code that the logic holds from reset through its band search
BAND_SEARCH_TRIM = 4

CELLS = ["vco", "vcobuf", "spdiv", "outbuf", "sampler", "gmcell", "cmldiv2", "divmux", "lpf",
         "bias"]
BANDS = 16
EDGE = 0.3
TARGET = 7.5e9
COLD, HOT = -40, 125

# Absolute frequencies come from 2 ps steps with the trap integration's error taken out
# (trap_corrected). Against runs at 1 ps the corrected figure still reads about 1.6 MHz low at
# 7.5 GHz (first-cut oscillator at tt), because the tank's harmonics add to the error that
# the correction models.
SWEEP_STEP = 2e-12
SWEEP_STOP = 3.5e-9
SWEEP_WINDOW = 1.5e-9
# Settling and pull compare frequencies from runs with the same step, so a coarser step serves.
LONG_STEP = 2.5e-12
LONG_STOP = 30e-9
SETTLE_FROM = 10e-9
SETTLE_WINDOW = 2e-9
FINAL_WINDOW = 6e-9
# A state change's pull holds within about 0.02 MHz from 16 ns on, while the tank itself still
# drifts by MHz, so the pull runs stop early and are read against the settling run over the
# same window
PULL_STOP = 18e-9
PUSH_DELTA = 0.03
KVCO_SPAN = 0.1
# Least peak differential amplitudes that count as oscillation and as division
LEAST_SWING = 0.3
LEAST_DIVIDER_SWING = 0.1
# Largest gate voltage of the lv devices, SG13G2 Process Specification, sections 2.1 and 2.2
# (VGS at most 1.65 V at 125 C)
LV_RATING = 1.65
BANK_BITS = 4


class BenchError(RuntimeError):
    """A run or a measure that leaves a figure undecided."""


def log(message):
    print(message, flush=True)


# Figures from the measured frequencies

def band_figures(flow, fmid, fhigh):
    """Least overlap (% of the band step) and least fine range (steps) of adjacent codes.

    flow, fmid and fhigh hold each band's frequency at the low, middle and high control
    voltage, in code order. The step is the distance between adjacent band centres; the
    overlap is the part of the step that the lower code still reaches beyond the upper code's
    lowest frequency. A code that lies below its predecessor gives a negative overlap.
    """
    flow, fmid, fhigh = (np.asarray(values, dtype=float) for values in (flow, fmid, fhigh))
    if not flow.shape == fmid.shape == fhigh.shape or flow.ndim != 1 or flow.size < 2:
        raise BenchError("band tables must be 1-D, of equal length and hold 2 bands or more")
    if not np.all(np.isfinite(np.concatenate([flow, fmid, fhigh]))):
        raise BenchError("a band frequency is missing")
    steps = np.diff(fmid)
    if np.any(steps == 0):
        raise BenchError("two adjacent bands have the same centre")
    reach = fhigh[:-1] - flow[1:]
    overlap = np.where(steps > 0, reach, -np.abs(reach)) / np.abs(steps) * 100
    fine = (fhigh[:-1] - flow[:-1]) / np.abs(steps)
    return float(overlap.min()), float(fine.min()), steps


def window_margin(flow, fhigh, steps, drift):
    """Least fine range left over one band step and twice the drift, in Hz."""
    flow, fhigh, steps = (np.asarray(values, dtype=float) for values in (flow, fhigh, steps))
    if steps.size != flow.size - 1 or flow.size != fhigh.size:
        raise BenchError("a band step for each adjacent pair is needed")
    if not np.isfinite(drift):
        raise BenchError("the drift is not a number")
    fine = fhigh[:-1] - flow[:-1]
    return float(np.min(fine - steps - 2 * abs(drift)))


def band_holding(flow, fmid, fhigh, target=TARGET):
    """The band whose middle lies nearest the target among those that reach it."""
    flow, fmid, fhigh = (np.asarray(values, dtype=float) for values in (flow, fmid, fhigh))
    reaching = np.flatnonzero((flow <= target) & (fhigh >= target))
    if reaching.size == 0:
        raise BenchError("no band reaches %.4g GHz" % (target / 1e9))
    return int(reaching[np.argmin(np.abs(fmid[reaching] - target))])


def control_for(voltages, frequencies, target=TARGET):
    """Control voltage at the target frequency, interpolated on a rising curve."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
        raise BenchError("control voltages must rise")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError("%.4g GHz lies outside the band" % (target / 1e9))
    return float(np.interp(target, frequencies, voltages))


def settle_error(centres, frequencies, start, final):
    """Largest distance from the final frequency of windows centred at or after start."""
    centres = np.asarray(centres, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if centres.shape != frequencies.shape or centres.ndim != 1:
        raise BenchError("window times and frequencies must match")
    late = centres >= start
    if not np.any(late):
        raise BenchError("no window lies after %.3g s" % start)
    if not np.all(np.isfinite(frequencies[late])) or not np.isfinite(final):
        raise BenchError("a window frequency is missing")
    return float(np.max(np.abs(frequencies[late] - final)))


def worst_pull(pulls):
    """Largest pull of any state change, by magnitude, and the change that made it."""
    if not pulls:
        raise BenchError("no pull was measured")
    values = np.array(list(pulls.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a pull is missing")
    name = list(pulls)[int(np.argmax(np.abs(values)))]
    return float(abs(pulls[name])), name


def largest_difference(pairs):
    """Largest magnitude of a - b over every pair of waveforms (a, b)."""
    if not pairs:
        raise BenchError("no waveforms to compare")
    largest = 0.0
    for first, second in pairs:
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape or first.size == 0:
            raise BenchError("waveforms of a pair must have the same, non-zero length")
        difference = np.abs(first - second)
        if not np.all(np.isfinite(difference)):
            raise BenchError("a waveform holds a non-finite sample")
        largest = max(largest, float(difference.max()))
    return largest


def bank_pairs(raw, last):
    """Plate and gate waveforms of every bank switch over the samples in last."""
    pairs = []
    for bit in range(BANK_BITS):
        gate = raw["v(xvco.on%d)" % bit][last]
        pairs += [(raw["v(xvco.plate%d%s)" % (bit, side)][last], gate) for side in "pn"]
    return pairs


def pair_pairs(raw, last, vdd):
    """Gate-drain and gate-source waveforms of the oscillator's NMOS and PMOS pairs."""
    tp, tn, tail = raw["v(tp)"][last], raw["v(tn)"][last], raw["v(xvco.tail)"][last]
    supply = np.full(tp.shape, vdd)
    return [(tp, tn), (supply, tp), (supply, tn), (tp, tail), (tn, tail)]


def trap_corrected(frequency, step):
    """Frequency of a tank that trap integration with a fixed step showed at frequency.

    Trap integration maps a resonance w onto (2/h) atan(w h / 2), so the inverse is applied.
    """
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


def frequency_between(crossing_times, begin, end):
    """Frequency over the crossings from begin to end."""
    times = np.asarray(crossing_times, dtype=float)
    inside = times[(times >= begin) & (times <= end)]
    if inside.size < 3:
        raise BenchError("fewer than 3 crossings from %.3g to %.3g s" % (begin, end))
    return measure.frequency(inside)


def windowed_frequency(crossing_times, start, stop, width):
    """Frequency over consecutive windows of the given width; centres and values."""
    times = np.asarray(crossing_times, dtype=float)
    centres, values = [], []
    begin = start
    while begin + width <= stop + 1e-15:
        inside = times[(times >= begin) & (times < begin + width)]
        if inside.size < 3:
            raise BenchError("fewer than 3 crossings from %.3g s" % begin)
        centres.append(begin + width / 2)
        values.append(measure.frequency(inside))
        begin += width
    return np.array(centres), np.array(values)


# Runs

@dataclass
class Run:
    """One transient of the testbench with its control levels."""

    name: str
    vctrl: float | None
    band: int
    stop: float = SWEEP_STOP
    step: float = SWEEP_STEP
    window: float = SWEEP_WINDOW
    vdd: float | None = None
    en_gm: int = 1
    sel: int = 0


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def testbench(includes, vdd, temp=None, trim=BAND_SEARCH_TRIM, divider_kick=True, held=False):
    """The oscillator with its coil and real loads, currents from the bias block.

    vctrl comes from a source, or with held set from the loop filter held at vmid.
    """
    bias_nodes = {"en": "vdd", "vss": "0", "ib_pulser": "0", "ib_cp": "0"}
    bias = " ".join(bias_nodes.get(port, port) for port in PORTS["bias"].split())
    lines = ["* LEPOD oscillator"]
    lines += [".include %s" % name for name in includes]
    if temp is not None:
        lines.append(".temp %g" % temp)
    lines += [
        ".include %s" % (deck.ROOT / "spice" / "coils.sp"),
        ".include %s" % (deck.ROOT / "spice" / "serload.sp"),
        "vdd vdd 0 %.4g" % vdd,
        "vbuf vddbuf 0 %.4g" % vdd,
        "xbias %s bias" % bias,
        "xvco tp tn vctrl band3 band2 band1 band0 vdd ib_vco vdd 0 vco",
        "xlosc tp tn osc_tap 0 osc_coil",
        "xvcobuf tp tn ct vdd ib_vcobuf vddbuf 0 vcobuf",
        "xlct ct 0 0 ct_coil",
        "xldiv dp dn ct 0 div_coil",
        "xspdiv dp dn trim2 trim1 trim0 vlo vhi 0 spdiv",
        "xoutbuf dp dn outp outn ib_outbuf vdd 0 outbuf",
        "xload outp outn vdd 0 serload",
        "xsampler tp tn vdd 0 hp hn vdd 0 sampler",
        "xgmcell hp hn 0 en_gm 0 0 vctrl ib_gm vdd 0 gmcell",
        "xcmldiv2 tp tn cdp cdn vdd ib_cmldiv vdd 0 cmldiv2",
        "xdivmux cdp cdn outp outn sel div2 ib_divmux vdd 0 divmux",
        "* tspc15 input, an estimate",
        "cdiv2 div2 0 5f",
        "xlpf vctrl vmid vlo vhi vdd 0 0 vdd 0 lpf" if held else "vctl vctrl 0 0.6",
        "ven_gm en_gm 0 %.4g" % vdd,
        "vsel sel 0 0",
    ]
    lines += ["vband%d band%d 0 0" % (k, k) for k in range(4)]
    lines += ["vtrim%d trim%d 0 %.4g" % (k, k, vdd * bit)
              for k, bit in zip((2, 1, 0), bits(trim, 3))]
    # Start the tank and the divider with short current pulses. A kick set by .ic would leave
    # its offset on every coupling MIM at the tank (varactor gates, vcobuf, sampler), which
    # then decays for tens of ns, and it is lost when the operating point falls back to a
    # transient one.
    lines.append("ikick tp tn pulse(0 20m 10p 10p 10p 50p 1)")
    if divider_kick:
        lines.append("ikickdiv dp dn pulse(0 0.2m 10p 10p 10p 50p 1)")

    # Shunt every node with 10 GOhm, which helps the operating point at the slow corners and
    # leaks far less than any current in the circuit
    lines.append(".options method=trap rshunt=1e10")
    return lines


def control(runs, vdd):
    """Control lines that run each transient and write its raw file."""
    lines = [".control", "set num_threads=1", "set norefvalue",
             "save v(tp) v(tn) v(dp) v(dn) v(vctrl) v(xvco.vtune) v(xvco.tail) i(vdd) i(vbuf) "
             + " ".join("v(xvco.plate%d%s)" % (bit, side) for bit in range(BANK_BITS)
                        for side in "pn")
             + " " + " ".join("v(xvco.on%d)" % bit for bit in range(BANK_BITS))]
    for run in runs:
        supply = run.vdd if run.vdd is not None else vdd
        levels = {"vdd": supply, "vbuf": supply, "ven_gm": supply * run.en_gm,
                  "vsel": supply * run.sel}
        if run.vctrl is not None:
            levels["vctl"] = run.vctrl
        levels.update(("vband%d" % k, supply * bit)
                      for k, bit in zip((3, 2, 1, 0), bits(run.band, 4)))
        lines += ["alter %s dc = %.6g" % item for item in levels.items()]
        lines += ["echo running %s" % run.name,
                  "tran %.4g %.6g 0 %.4g" % (run.step, run.stop, run.step),
                  "write %s.raw" % run.name, "destroy all"]
    return lines + ["rusage all", ".endc", ".end"]


@dataclass
class Result:
    frequency: float
    swing: float
    supply_ma: float
    bank_stress: float
    pair_stress: float
    raw: object = None


class Bench:
    def __init__(self, corner, folder, includes, vdd, temp):
        self.corner = corner
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.temp = temp
        self.trim = BAND_SEARCH_TRIM
        self.cpu = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        deck.spiceinit(self.folder)

    def simulate(self, name, runs, temp=None, divider_kick=True, keep=False, held=False,
                 trim=None):
        """Run the transients in one ngspice process and measure each."""
        trim = self.trim if trim is None else trim
        lines = testbench(self.includes, self.vdd, temp, trim, divider_kick, held)
        lines += control(runs, self.vdd)
        path = self.folder / (name + ".sp")
        path.write_text("\n".join(lines) + "\n")
        self.cpu += deck.run(path, self.folder, name + ".log")[-1]
        text = (self.folder / (name + ".log")).read_text(errors="replace")
        wanted = self.temp if temp is None else temp
        used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if used != {float(wanted)}:
            raise BenchError("%s ran at %s C, not %g C" % (name, sorted(used), wanted))
        results = {}
        for run in runs:
            raw = read_raw(self.folder / (run.name + ".raw"))
            results[run.name] = self.judge(run, raw, keep)
        return results

    def judge(self, run, raw, keep):
        """Frequency and swing over the window that ends the run; fail on a still tank."""
        time = raw["time"]
        stop = time[-1]
        begin = stop - run.window
        swing = measure.amplitude(time, raw["v(tp)"], raw["v(tn)"], begin, stop)
        if swing < LEAST_SWING:
            raise BenchError("%s: the tank swings %.3g V peak, below %.2g V, so it does not "
                             "oscillate" % (run.name, swing, LEAST_SWING))
        rising = measure.differential_crossings(time, raw["v(tp)"], raw["v(tn)"])
        frequency = frequency_between(rising, begin, stop)
        last = time >= begin
        supply = -float(np.mean(raw["i(vdd)"][last])) * 1e3
        vdd = run.vdd if run.vdd is not None else self.vdd
        bank = largest_difference(bank_pairs(raw, last))
        pair = largest_difference(pair_pairs(raw, last, vdd))
        return Result(frequency, swing, supply, bank, pair, raw if keep else None)


def sweep(bench, vlow, vmid, vhigh):
    """Every band at the three control voltages."""
    levels = {"low": vlow, "mid": vmid, "high": vhigh}
    runs = [Run("b%02d_%s" % (band, name), level, band)
            for band in range(BANDS) for name, level in levels.items()]
    log("band sweep: %d bands at vctrl %.3f, %.3f and %.3f V" % (BANDS, vlow, vmid, vhigh))
    results = bench.simulate("sweep", runs)
    table = {name: np.array([results["b%02d_%s" % (band, name)].frequency
                             for band in range(BANDS)]) for name in levels}
    swings = np.array([results[run.name].swing for run in runs])
    for band in range(BANDS):
        log("  band %2d: %.4f %.4f %.4f GHz, %.3f V peak" % (
            band, table["low"][band] / 1e9, table["mid"][band] / 1e9,
            table["high"][band] / 1e9, results["b%02d_mid" % band].swing))
    return table, swings, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEPOD oscillator bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--extra", action="store_true",
                        help="also the trim search, settling, pull, held-filter and drift runs, "
                             "which judge no row")
    args = parser.parse_args(argv)

    corner = args.corner
    if corner not in CORNERS and "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("unknown corner %s" % corner)
    default_vdd, default_temp = CORNERS.get(corner, (None, None))
    vdd = float(os.environ.get("SIGNOFF_VDD", default_vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", default_temp))
    folder = args.folder or str(deck.ROOT / "build" / ("vco_extra" if args.extra else "vco")
                                / corner)
    bench = Bench(corner, folder, includes_for(corner), vdd, temp)
    figures = {}
    try:
        measure_all(bench, figures, args.extra)
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        figures["cpu_s"] = bench.cpu
        for name, value in figures.items():
            print("%s = %.6g" % (name, value))
        raise SystemExit("vco bench failed: %s" % error)
    figures["cpu_s"] = bench.cpu
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


def includes_for(corner):
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    cells = [str(deck.ROOT / "build" / (cell + ".spice")) for cell in CELLS]
    missing = [name for name in cells if not Path(name).exists()]
    if missing:
        raise SystemExit("missing netlists (run make): " + " ".join(missing))
    return [str(deck.ROOT / "benches" / "corners" / (corner + ".spice"))] + cells


def simulated(volts, curve):
    """The control voltages and frequencies of a curve's simulated points (not NaN)."""
    volts, curve = np.asarray(volts, dtype=float), np.asarray(curve, dtype=float)
    if volts.shape != curve.shape or volts.ndim != 1:
        raise BenchError("each temperature needs a frequency slot at every control voltage")
    known = ~np.isnan(curve)
    if np.count_nonzero(known) < 2 or not (known[0] and known[-1]):
        raise BenchError("a curve needs both ends and 2 points or more")
    if np.any(np.diff(curve[known]) <= 0):
        raise BenchError("the frequency does not rise with vctrl at every temperature")
    return volts[known], curve[known]


def thresholds(volts, cold, hot, vlow, vhigh):
    """vwin thresholds that keep a band accepted at one end of the temperature range inside
    vlow to vhigh at the other; each curve holds a band's frequencies at volts, NaN where not
    simulated."""
    cold, hot = simulated(volts, cold), simulated(volts, hot)
    lowest, highest = [], []
    for (accepted_volts, accepted), (other_volts, other) in ((cold, hot), (hot, cold)):
        # Find the control voltage at which the accepting temperature gives the other's end
        # frequency; one beyond the curve closes the window at that end
        lowest.append(np.interp(np.interp(vlow, other_volts, other), accepted, accepted_volts))
        highest.append(np.interp(np.interp(vhigh, other_volts, other), accepted,
                                 accepted_volts))
    return float(max(lowest)), float(min(highest))


def drift_at(volts, cold, hot, vctrl):
    """Hot minus cold frequency at vctrl, each curve interpolated over its simulated points."""
    cold, hot = simulated(volts, cold), simulated(volts, hot)
    return float(np.interp(vctrl, *hot) - np.interp(vctrl, *cold))


def points_needed(volts, cold, hot, vctrl, vlow, vhigh):
    """Indices of the points of each curve, cold then hot, that the drift at vctrl and the
    thresholds read but that are not simulated yet (NaN).

    Interpolation reads only the two points about a value, so a point outside every such pair
    leaves the figures as they are with the whole curve. The ends and the pair about vctrl come
    first; the pairs about the other curve's end frequencies follow once those are known.
    """
    volts = np.asarray(volts, dtype=float)
    curves = [np.asarray(curve, dtype=float) for curve in (cold, hot)]
    if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise BenchError("control voltages must rise")
    if any(curve.shape != volts.shape for curve in curves):
        raise BenchError("each temperature needs a frequency slot at every control voltage")
    first = {0, volts.size - 1}
    for value in (vlow, vctrl, vhigh):
        above = int(np.searchsorted(volts, value, side="left"))
        if above < volts.size and volts[above] == value:
            first.add(above)
        else:
            first.update(index for index in (above - 1, above) if 0 <= index < volts.size)
    missing = [sorted(index for index in first if np.isnan(curve[index])) for curve in curves]
    if any(missing):
        return missing
    ends = [[np.interp(value, *simulated(volts, curve)) for value in (vlow, vhigh)]
            for curve in curves]
    for accepted, other in ((0, 1), (1, 0)):
        curve = curves[accepted]
        known = np.flatnonzero(~np.isnan(curve))
        for value in ends[other]:
            below = known[curve[known] <= value]
            above = known[curve[known] > value]
            if below.size and above.size:
                missing[accepted] += [index for index in range(below[-1] + 1, above[0])
                                      if index not in missing[accepted]]
    return [sorted(indices) for indices in missing]


def divides(raw, begin, least=LEAST_DIVIDER_SWING):
    """Divider cycles per oscillator cycle from begin; 0 while the divider swings below least."""
    time = raw["time"]
    if measure.amplitude(time, raw["v(dp)"], raw["v(dn)"], begin, time[-1]) < least:
        return 0.0
    tank = measure.differential_crossings(time, raw["v(tp)"], raw["v(tn)"])
    divided = measure.differential_crossings(time, raw["v(dp)"], raw["v(dn)"])
    return np.count_nonzero(divided >= begin) / np.count_nonzero(tank >= begin)


def measure_all(bench, figures, extra=False):
    """Fill figures as each is measured, so a failure still leaves the earlier ones."""
    vdd = bench.vdd
    vlow, vmid, vhigh = EDGE, vdd / 2, vdd - EDGE

    # Sweep every band at the three control voltages
    table, swings, sweep_results = sweep(bench, vlow, vmid, vhigh)
    flow = np.array([trap_corrected(f, SWEEP_STEP) for f in table["low"]])
    fmid = np.array([trap_corrected(f, SWEEP_STEP) for f in table["mid"]])
    fhigh = np.array([trap_corrected(f, SWEEP_STEP) for f in table["high"]])
    overlap, fine, steps = band_figures(flow, fmid, fhigh)
    figures["f_low_ghz"] = flow[0] / 1e9
    figures["f_high_ghz"] = fhigh[-1] / 1e9
    figures["overlap_pct"] = overlap
    figures["fine_range_steps_min"] = fine
    figures["step_mhz_max"] = float(np.abs(steps).max()) / 1e6
    figures["amplitude_min_v"] = float(swings.min())

    # Measure Kvco about 7.5 GHz in the band that holds it, and the supply pushing there
    band = band_holding(flow, fmid, fhigh)
    v75 = control_for([vlow, vmid, vhigh], [flow[band], fmid[band], fhigh[band]])
    below, above = max(vlow, v75 - KVCO_SPAN / 2), min(vhigh, v75 + KVCO_SPAN / 2)
    figures["band_7g5"] = band
    figures["vctrl_7g5_v"] = v75
    figures["kvco_mean_mhz_per_v"] = (fhigh[band] - flow[band]) / (vhigh - vlow) / 1e6
    runs = [Run("kvco_below", below, band), Run("kvco_above", above, band),
            Run("push_low", v75, band, vdd=vdd - PUSH_DELTA),
            Run("push_high", v75, band, vdd=vdd + PUSH_DELTA)]
    log("band %d holds 7.5 GHz at %.3f V; Kvco and pushing runs" % (band, v75))
    results = bench.simulate("states", runs)

    # Compare the largest voltages across the bank switches and the pair with the kit's rating
    everything = list(sweep_results.values()) + list(results.values())
    figures["bank_stress_v"] = max(result.bank_stress for result in everything)
    figures["pair_stress_v"] = max(result.pair_stress for result in everything)
    for name in ("bank", "pair"):
        value = figures["%s_stress_v" % name]
        log("%s stress %.3f V, %s the %.2f V rating of the lv devices" % (
            name, value, "within" if value <= LV_RATING else "over", LV_RATING))
    kvco = (results["kvco_above"].frequency - results["kvco_below"].frequency) / (above - below)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["pushing_mhz_per_v"] = (results["push_high"].frequency
                                    - results["push_low"].frequency) / (2 * PUSH_DELTA) / 1e6
    if extra:
        after_handoff(bench, figures, band, v75, flow, fhigh, steps)
    return figures


def chosen_trim(bench, band, vctrl):
    """Trim code that the logic keeps at this corner, and whether each code starts the divider."""
    # Imported here because the model bench pulls in the loop bench, which the band rows
    # do not need
    from lepod import modelbench
    from lepod.divjudge import choose_trim

    blocks = modelbench.Bench(bench.corner, bench.folder / "blocks", bench.includes, bench.vdd)
    dividing, _, _ = modelbench.trim_codes(blocks, band, vctrl)
    bench.cpu += log_cpu(blocks.path("trim_start.log"))
    trim = choose_trim(dividing)
    log("trim code %d from dividing codes %s"
        % (trim, [code for code, ok in enumerate(dividing) if ok]))
    return trim, dividing


def stopping_code(dividing, trim):
    """Code farthest from trim among those that do not start the divider, the higher of two
    equally far; None when every code starts it."""
    dividing = [bool(value) for value in dividing]
    if len(dividing) != 8:
        raise BenchError("need 8 trim results, got %d" % len(dividing))
    if not 0 <= trim < 8 or not dividing[trim]:
        raise BenchError("trim code %d does not divide" % trim)
    idle = [code for code, ok in enumerate(dividing) if not ok]
    if not idle:
        return None
    return max(idle, key=lambda code: (abs(code - trim), code))


def log_cpu(path):
    """Analysis CPU that an ngspice log reports last."""
    values = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                        Path(path).read_text(errors="replace"))
    if not values:
        raise BenchError("%s reports no analysis time" % Path(path).name)
    return float(values[-1])


def after_handoff(bench, figures, band, v75, flow, fhigh, steps):
    """Settling, pulls, held-filter ripple and drift at the trim code chosen at the corner."""
    vdd = bench.vdd
    vlow, vhigh = EDGE, vdd - EDGE

    # Choose the trim code as the logic does after the band search
    bench.trim, dividing = chosen_trim(bench, band, v75)
    figures["trim_code"] = bench.trim

    # Run settling and the gm cell and sel changes at a fixed vctrl
    runs = [Run("settle", v75, band, LONG_STOP, LONG_STEP, FINAL_WINDOW),
            Run("gm_off", v75, band, PULL_STOP, LONG_STEP, FINAL_WINDOW, en_gm=0),
            Run("sel_on", v75, band, PULL_STOP, LONG_STEP, FINAL_WINDOW, sel=1)]
    log("settling and pull runs at trim %d" % bench.trim)
    results = bench.simulate("handoff", runs, keep=True)

    # Judge settling
    settle = results["settle"].raw
    crossings = measure.differential_crossings(settle["time"], settle["v(tp)"], settle["v(tn)"])
    centres, values = windowed_frequency(crossings, SETTLE_WINDOW, LONG_STOP, SETTLE_WINDOW)
    final = results["settle"].frequency
    for centre, value in zip(centres, values):
        log("  %5.1f ns: %+.3f MHz" % (centre * 1e9, (value - final) / 1e6))
    figures["settle_mhz"] = settle_error(centres, values, SETTLE_FROM + SETTLE_WINDOW / 2,
                                         final) / 1e6
    # Judge the divider at the end, so that the oscillator's own figures are printed first
    ratio = divides(settle, LONG_STOP - FINAL_WINDOW)
    figures["divider_ratio"] = ratio

    # Measure the pull of each state change after hand-off
    reference = frequency_between(crossings, PULL_STOP - FINAL_WINDOW, PULL_STOP)
    log("pulls read from %g to %g ns" % ((PULL_STOP - FINAL_WINDOW) * 1e9, PULL_STOP * 1e9))
    pulls = {"gm_cell_enable": reference - results["gm_off"].frequency,
             "sel": results["sel_on"].frequency - reference}

    # Stop the divider at the code farthest from the chosen one among those that did not start
    # it, started without its kick. Where every code starts it, or that code divides unkicked,
    # the trim search has no stopped state to reach, so that pull is reported as absent.
    far = stopping_code(dividing, bench.trim)
    if far is None:
        log("note: every trim code starts the divider, so none stops it and the pull of a "
            "stopped divider is not measured")
    else:
        log("divider stopped at trim %d" % far)
        stopped = bench.simulate("stopped", [Run("stopped", v75, band, PULL_STOP, LONG_STEP,
                                                 FINAL_WINDOW)],
                                 divider_kick=False, keep=True, trim=far)["stopped"]
        if divides(stopped.raw, PULL_STOP - FINAL_WINDOW) > 0.02:
            log("note: the divider divides at trim %d without its kick, so no trim code stops "
                "it and the pull of a stopped divider is not measured" % far)
        else:
            pulls["divider_stops"] = stopped.frequency - reference
    for name, value in pulls.items():
        log("  pull of %s: %+.3f MHz" % (name, value / 1e6))
        figures["pull_%s_mhz" % name] = value / 1e6
    figures["pull_mhz"] = worst_pull(pulls)[0] / 1e6

    # Measure the ripple on vctrl with the loop filter held at vmid
    log("loop filter held at vmid")
    held = bench.simulate("held", [Run("held", None, band)], held=True, keep=True)["held"].raw
    last = held["time"] >= held["time"][-1] - SWEEP_WINDOW
    figures["vctrl_ripple_mv"] = float(np.ptp(held["v(vctrl)"][last])) * 1e3
    figures["vtune_ripple_mv"] = float(np.ptp(held["v(xvco.vtune)"][last])) * 1e3

    # Measure the band's drift over temperature and the vwin thresholds that it leaves, on the
    # points of the grid that the interpolation reads
    volts = np.linspace(vlow, vhigh, 5)
    curves = {COLD: np.full(volts.size, np.nan), HOT: np.full(volts.size, np.nan)}
    wanted = points_needed(volts, curves[COLD], curves[HOT], v75, vlow, vhigh)
    round_number = 1
    while any(wanted):
        for temp, indices in zip((COLD, HOT), wanted):
            if not indices:
                continue
            log("band %d at %g C, vctrl %s V" % (
                band, temp, " ".join("%.3f" % volts[index] for index in indices)))
            runs = [Run("t%d_%d" % (index, temp + 100), volts[index], band)
                    for index in indices]
            name = "temp%d" % (temp + 100) + ("" if round_number == 1 else "_%d" % round_number)
            results = bench.simulate(name, runs, temp=temp)
            for index, run in zip(indices, runs):
                curves[temp][index] = trap_corrected(results[run.name].frequency, SWEEP_STEP)
        wanted = points_needed(volts, curves[COLD], curves[HOT], v75, vlow, vhigh)
        round_number += 1
    for temp in (COLD, HOT):
        log("  %g C: " % temp + " ".join("-" if np.isnan(f) else "%.4f" % (f / 1e9)
                                        for f in curves[temp]) + " GHz")
    drift = drift_at(volts, curves[COLD], curves[HOT], v75)
    vwlo, vwhi = thresholds(volts, curves[COLD], curves[HOT], vlow, vhigh)
    figures["drift_mhz"] = drift / 1e6
    figures["vwlo_v"] = vwlo
    figures["vwhi_v"] = vwhi
    figures["window_margin_mhz"] = window_margin(flow, fhigh, steps, drift) / 1e6
    if abs(ratio - 0.5) > 0.05:
        raise BenchError("the divider gives %.3f cycles per oscillator cycle, not 0.5, so the "
                         "pull of its stopping was not measured" % ratio)


if __name__ == "__main__":
    sys.exit(main())
