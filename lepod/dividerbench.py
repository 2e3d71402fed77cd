# Divider chain bench

import argparse
import dataclasses
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lepod import deck, divjudge, divstress
from lepod.measure import MeasureError
from lepod.ports import PORTS
from lepod.rawfile import read_raw
from lepod.trimjudge import kept_code

ROOT = Path(__file__).resolve().parent.parent

F_CENTRE = 7.5e9
F_LOW_REQUIRED = 7.35e9
F_HIGH_REQUIRED = 7.65e9
# Bisection brackets reach this share of twice the tank's resonance beyond it, widen while
# their outer ends divide, and never pass the limits
LOCK_REACH = 0.10
F_LOW_LIMIT = 6.0e9
F_HIGH_LIMIT = 9.6e9
RESOLUTION = 5e6

STEP = 2.6e-12
JUDGE_FROM = 22e-9
# The duty bench reads the centre frequency alone, where the swing settles within 2 ns
DUTY_FROM = 10e-9
LEAST_SWING = 0.4
# Output periods judged from the window start, a few more than the judge's least of 20
WINDOW_PERIODS = 24

# Oscillator run that sets the drive
OSC_BAND = 8
OSC_STOP = 7e-9
OSC_FROM = 4e-9

# Oscillator-driven points: the low and high points are aimed this far beyond the row's
# frequencies, because the trap-corrected reading still runs about 1.6 MHz low, and each is
# accepted within its span beyond them
AIM_BEYOND = 10e6
ACCEPT_SPAN = 30e6
CENTRE_TOLERANCE = 15e6
AIM_TRIES = 3
# The restart bench's settling runs, read over their last 10 ns, aim a point this far inside
# its accepted span
AIM_MARGIN = 4e6
SETTLED_SPAN = 10e-9
SEARCH_STOP = 3.5e-9
SEARCH_WINDOW = 1.5e-9
SEARCH_BANDS = (4, 8, 12)
CONTROL_EDGE = 0.3
LEAST_TANK = 0.3

# Restart of the divider as the logic's trim search does it: vcobuf's enable low for 4 clk125
# cycles with the code changed meanwhile. The count arms on a first cnt edge up to about 160 ns
# after the enable returns, so an output that starts by then is read from 16 ns after its start,
# and never before 64 ns, to the end of its 224 ns run.
RESTART_SETTLE = 100e-9
RESTART_OFF = 32e-9
RESTART_RUN = 224e-9
RESTART_FROM = 64e-9
START_SETTLE = 16e-9
COUNT_WAIT = 160e-9
RESTART_EDGE = 50e-12
# The scan takes a beating output as counted while its cycles swing this much, because outbuf
# and divmux square it up; the points judge division at the full least swing
COUNT_SWING = 0.1
# Codes of each scan deck, run side by side
SCAN_DECKS = ((0, 1, 2, 3), (4, 5, 6, 7))
# Swing of a stopped divider read over this stretch before the enable returns
STOPPED_SPAN = 2e-9
F_OUTPUT = F_CENTRE / 2
BANDS = 16
BAND_SEARCH_TRIM = 4
BAND_TRIES = 3
RESTART_SAVED = ["v(tp)", "v(tn)", "v(dp)", "v(dn)", "v(outp)", "v(outn)"]

# Extra tank loss for the start-up margin, as multiples of the tank's own conductance
MARGIN_FACTORS = (1.5, 2.0, 3.0)

# Input pairs whose threshold offset shows that mismatch is on
PAIRS = ["xdiv.xm1", "xdiv.xm2", "xout.xm1", "xout.xm2"]
PLATES = ["a0", "b0", "a1", "b1", "a2", "b2"]
PLATE_BIT = {"a0": 0, "b0": 0, "a1": 1, "b1": 1, "a2": 2, "b2": 2}
SAVED = (["v(dp)", "v(dn)", "v(ct)", "v(outp)", "v(outn)", "i(vbuf)"]
         + ["v(xdiv.%s)" % plate for plate in PLATES])


def bias_instance(name, connections):
    """Instance of the bias block by its port list; unlisted current outputs get a load."""
    nets, loads = [], []
    for port in PORTS["bias"].split():
        if port in connections:
            nets.append(connections[port])
        elif port.startswith("ib_"):
            nets.append("%s_%s" % (name, port))
            loads.append("r%s_%s %s_%s 0 5k" % (name, port, name, port))
        else:
            nets.append("%s_%s" % (name, port))
    return ["x%s %s bias" % (name, " ".join(nets))] + loads


def spdiv_instance(connections):
    return "xdiv %s spdiv" % " ".join(connections.get(port, port)
                                      for port in PORTS["spdiv"].split())


class Chain:
    """Decks of the divider chain at one corner, all alike but for their parameters."""

    def __init__(self, folder, includes, vdd):
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.count = 0
        self.drive = None
        self.cpu = 0.0
        self.lock = threading.Lock()

    def common(self, oscillator=False):
        lines = [".include %s" % name for name in self.includes]
        lines += [".include %s" % (ROOT / "spice" / "coils.sp"),
                  ".include %s" % (ROOT / "spice" / "serload.sp"),
                  "vdd vdd 0 %.4g" % self.vdd,
                  "vbuf vddbuf 0 %.4g" % self.vdd]
        currents = {"en": "vdd", "ib_vcobuf": "ib_buf", "ib_outbuf": "ib_out", "ib_vco": "ib_vco",
                    "ib_cmldiv": "ib_cml", "ib_divmux": "ib_mux", "vmid": "vmid", "vlo": "vlo",
                    "vhi": "vhi", "vdd": "vdd", "vss": "0"}
        if oscillator:
            currents["ib_gm"] = "ib_gm"
        lines += bias_instance("bias", currents)
        return lines

    def divider_lines(self):
        return [
            "xbuf tp tn ct vdd ib_buf vddbuf 0 vcobuf",
            "xct ct 0 0 ct_coil",
            "xdc dp dn ct 0 div_coil",
            spdiv_instance({"vss": "0"}),
            "vt2 trim2 0 {code2*%.4g}" % self.vdd,
            "vt1 trim1 0 {code1*%.4g}" % self.vdd,
            "vt0 trim0 0 {code0*%.4g}" % self.vdd,
            "rloss dp dn {rloss}",
            "iac dp dn dc 0 ac 1",
            "xout dp dn outp outn ib_out vdd 0 outbuf",
            "xload outp outn vdd 0 serload",
            # Hold the selected input of divmux at CML levels, since no cmldiv2 runs here
            "xmux cdp cdn outp outn 0 div2 ib_mux vdd 0 divmux",
            "cdiv2 div2 0 5f",
            "vcdp cdp 0 %.4g" % (self.vdd - 0.1),
            "vcdn cdn 0 %.4g" % (self.vdd - 0.3),
        ]

    def oscillator_lines(self, setting, code, enable="vdd", waves=None):
        """The oscillator on its coil with its loads, driving vcobuf and the chain.

        enable is the net on vcobuf's enable, and waves maps band and trim sources to the
        waveforms that replace their levels.
        """
        waves = waves or {}
        lines = self.common(oscillator=True) + [
            "xvco vp vn vctrl band3 band2 band1 band0 vdd ib_vco vdd 0 vco",
            "vsp vp tp 0", "vsn vn tn 0",
            "xosc tp tn otap 0 osc_coil",
            "vlp tp lp 0", "vln tn ln 0",
            "xbuf lp ln ct %s ib_buf vddbuf 0 vcobuf" % enable,
            "xct ct 0 0 ct_coil",
            "xdc dp dn ct 0 div_coil",
            spdiv_instance({"vss": "0"}),
            "xout dp dn outp outn ib_out vdd 0 outbuf",
            "xload outp outn vdd 0 serload",
            "xmux cdp cdn outp outn 0 div2 ib_mux vdd 0 divmux",
            "* tspc15 input, an estimate",
            "cdiv2 div2 0 5f",
            "xsampler tp tn vdd 0 hp hn vdd 0 sampler",
            "xgm hp hn 0 vdd 0 0 vctrl ib_gm vdd 0 gmcell",
            "xcml tp tn cdp cdn vdd ib_cml vdd 0 cmldiv2",
            "vctl vctrl 0 %.6g" % setting.vctrl,
        ]
        lines += ["%s %s 0 %s" % (source, net, waves.get(source, "%.4g" % level))
                  for source, net, level in self.levels(setting, code)]
        # Start the tank and the divider with short current pulses, as the vco bench does
        return lines + ["ikick tp tn pulse(0 20m 10p 10p 10p 50p 1)",
                        "ikickdiv dp dn pulse(0 0.2m 10p 10p 10p 50p 1)"]

    def levels(self, setting, code):
        """Band and trim sources of a setting: source, net and level."""
        band = [("vband%d" % k, "band%d" % k, self.vdd * bit)
                for k, bit in zip((3, 2, 1, 0), deck.bits(setting.band, 4))]
        trim = [("vt%d" % k, "trim%d" % k, self.vdd * bit)
                for k, bit in zip((2, 1, 0), deck.bits(code, 3))]
        return band + trim

    def run(self, lines, control):
        """Run a deck whose control lines come from control(name); return the log's text."""
        with self.lock:
            self.count += 1
            name = "run%03d" % self.count
        # Shunt every node with 10 GOhm: without it the operating point fails at slow-cold
        # and the oscillator's start-up kick is lost
        text = ["* LEPOD divider chain"] + lines + [
            ".options method=trap rshunt=1e10",
            ".control", "set num_threads=1"] + control(name) + ["rusage all", ".endc", ".end"]
        path = self.folder / (name + ".sp")
        path.write_text("\n".join(text) + "\n")
        cpu = sum(deck.run(path, self.folder, name + ".log"))
        with self.lock:
            self.cpu += cpu
        print("  %s: %.0f s of CPU" % (name, cpu), flush=True)
        return name, (self.folder / (name + ".log")).read_text(errors="replace")

    def transient(self, name, frequency, start, saved=SAVED):
        """Control lines of a transient into name.raw that ends at its check if it cannot divide."""
        check = divjudge.early_check_time(frequency, start)
        stop = start + WINDOW_PERIODS * 2 / frequency
        return ["stop when time > %.6g" % check,
                "tran %.4g %.6g 0 %.4g" % (STEP, stop, STEP),
                "let difference = v(dp) - v(dn)",
                "meas tran early pp difference from=%.6g to=%.6g" % (start, check),
                "delete all",
                "if early lt %.6g" % LEAST_SWING,
                "echo %s stopped early" % name,
                "else", "resume", "end",
                "write %s.raw %s" % (name, " ".join(saved))]

    def record(self, name, log):
        """Saved vectors of a transient, and whether it stopped at its check."""
        return read_raw(self.folder / (name + ".raw")), ("%s stopped early" % name) in log

    # Oscillator
    def oscillator(self):
        """Run the oscillator at its middle band and vctrl with the chain as its load."""
        setting = divstress.Setting(OSC_BAND, self.vdd / 2, 0.0)
        lines = self.oscillator_lines(setting, 3)
        name, _ = self.run(lines, lambda name: [
            "save v(tp) v(tn) i(vsp) i(vsn) i(vlp) i(vln)",
            "tran %.4g %.4g 0 %.4g" % (STEP, OSC_STOP, STEP), "write %s.raw" % name])
        data = read_raw(self.folder / (name + ".raw"))
        fit = divjudge.oscillator_drive(data["time"], data["v(tp)"], data["v(tn)"],
                                        data["i(vsp)"], data["i(vsn)"], data["i(vlp)"],
                                        OSC_FROM)
        self.drive = dict(amplitude=fit.amplitude, emf=fit.emf, common=fit.common,
                          source=fit.source, frequency=fit.frequency)
        return self.drive

    def search(self, code, targets, centres=None):
        """Band and vctrl for each target from short runs of the oscillator at the corner.

        centres, when given, receives each band's frequency at vmid.
        """
        vlow, vmid, vhigh = CONTROL_EDGE, self.vdd / 2, self.vdd - CONTROL_EDGE
        runs = [(OSC_BAND, level) for level in (vlow, vmid, vhigh)]
        runs += [(band, vmid) for band in SEARCH_BANDS if band != OSC_BAND]
        found = self.tank_runs(code, runs)
        curve = found[:3]
        centres = {} if centres is None else centres
        centres[OSC_BAND] = found[1]
        centres.update((band, frequency) for (band, _), frequency in zip(runs[3:], found[3:]))
        return [divstress.aim([vlow, vmid, vhigh], curve, OSC_BAND, centres, target)
                for target in targets]

    def tank_runs(self, code, runs):
        """Tank frequency of short oscillator runs, one for each band and vctrl in runs."""
        def control(name):
            text = ["save v(tp) v(tn)"]
            for number, (band, level) in enumerate(runs):
                setting = divstress.Setting(band, level, 0.0)
                text += ["alter vctl dc = %.6g" % level]
                text += ["alter %s dc = %.4g" % (source, value)
                         for source, _, value in self.levels(setting, code)]
                text += ["tran %.4g %.4g 0 %.4g" % (STEP, SEARCH_STOP, STEP),
                         "write %s_%d.raw" % (name, number), "destroy all"]
            return text

        first = divstress.Setting(runs[0][0], runs[0][1], 0.0)
        name, _ = self.run(self.oscillator_lines(first, code), control)
        found = []
        for number, (band, level) in enumerate(runs):
            data = read_raw(self.folder / ("%s_%d.raw" % (name, number)))
            frequency, _ = divstress.tank_frequency(data["time"], data["v(tp)"], data["v(tn)"],
                                                    SEARCH_STOP - SEARCH_WINDOW, STEP,
                                                    LEAST_TANK)
            print("  band %d at vctrl %.3f V: %.4f GHz" % (band, level, frequency / 1e9),
                  flush=True)
            found.append(frequency)
        return found

    def driven(self, setting, code, frequency, start, saved, operating=()):
        """A transient of the chain driven by the oscillator at a setting, with an early check.

        operating names quantities that an operating point run before the transient prints.
        """
        lines = self.oscillator_lines(setting, code)
        saved = ["v(tp)", "v(tn)"] + [name for name in saved if name not in ("v(tp)", "v(tn)")]

        def control(name):
            text = ["op", "print %s" % " ".join(operating)] if operating else []
            return text + ["save %s" % " ".join(saved)] + self.transient(name, frequency, start,
                                                                         saved)

        name, log = self.run(lines, control)
        values = printed(log, operating, name)
        data, early = self.record(name, log)
        return data, early, values

    # Divider chain
    def chain_lines(self, frequency, code, rloss):
        # The drive is not the oscillator itself but a source fitted to it at this corner in
        # the same run, so that the input frequency can be swept
        drive = self.drive
        bits = deck.bits(code, 3)
        return self.common() + [
            ".param fin=%.9g emf=%.6g vcm=%.6g rs=%.6g code2=%d code1=%d code0=%d rloss=%.6g"
            % (frequency, drive["emf"], drive["common"], drive["source"], *bits, rloss),
            "vtp tpsrc 0 sin({vcm} {emf} {fin})",
            "vtn tnsrc 0 sin({vcm} {-emf} {fin})",
            "rtp tpsrc tp {rs}",
            "rtn tnsrc tn {rs}",
        ] + self.divider_lines() + [".ic v(dp)=0.05 v(dn)=-0.05"]

    def chain(self, frequency, code, rloss=1e9, analysis="tran", start=JUDGE_FROM):
        lines = self.chain_lines(frequency, code, rloss)
        if analysis == "ac":
            table = self.folder / ("tank%03d.txt" % (self.count + 1))
            self.run(lines, lambda name: ["ac lin 301 2.5e9 5e9", "let z = mag(v(dp) - v(dn))",
                                          "wrdata %s z" % table])
            values = np.loadtxt(table)
            if values.ndim != 2 or values.shape[0] < 100 or not np.all(np.isfinite(values)):
                raise MeasureError("no tank impedance in %s" % table.name)
            peak = int(np.argmax(values[:, 1]))
            if peak in (0, values.shape[0] - 1):
                raise MeasureError("tank resonance lies outside 2.5 to 5 GHz")
            return values[peak, 1], values[peak, 0]
        name, log = self.run(lines, lambda name: ["save %s" % " ".join(SAVED)]
                             + self.transient(name, frequency, start))
        return self.record(name, log)

    def scan(self, frequency, codes, start):
        """Transients of several trim codes in one run, each code set by its trim sources."""
        lines = self.chain_lines(frequency, codes[0], 1e9)

        def control(name):
            text = ["save %s" % " ".join(SAVED)]
            for code in codes:
                for bit, value in zip((2, 1, 0), deck.bits(code, 3)):
                    text.append("alter vt%d = %.4g" % (bit, value * self.vdd))
                text += self.transient("%s_%d" % (name, code), frequency, start)
            return text

        name, log = self.run(lines, control)
        return [self.record("%s_%d" % (name, code), log) for code in codes]

    def judge(self, record, frequency, code, start):
        data, early = record
        arguments = (data["time"], data["v(dp)"], data["v(dn)"], frequency, start, LEAST_SWING)
        result = (divjudge.judge_early if early else divjudge.judge_division)(*arguments)
        print("  %.4f GHz code %d: %s (swing %.3f to %.3f V)" % (
            frequency / 1e9, code, result.reason, result.swing_min, result.swing_max),
            flush=True)
        return result.divides

    def divides(self, frequency, code, rloss=1e9, start=JUDGE_FROM):
        record = self.chain(frequency, code, rloss=rloss, start=start)
        return self.judge(record, frequency, code, start), record[0]


def printed(log, names, run):
    """Values that a run's print lines gave for names, all or none."""
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            values[words[0].strip()] = float(words[1])
    if len(values) != len(names):
        raise MeasureError("%d of %d operating quantities missing in %s"
                           % (len(names) - len(values), len(names), run))
    return values


def vector(data, quantity):
    """A saved device quantity, which ngspice writes as a current."""
    name = "i(%s)" % quantity
    return data[name] if name in data else data[quantity]


class Devices:
    """The MOS of vcobuf and spdiv as placed in the oscillator deck, read from the netlists."""

    def __init__(self, includes):
        vcobuf = dict(zip(PORTS["vcobuf"].split(), "lp ln ct vdd ib_buf vddbuf 0".split()))
        spdiv = {port: port for port in PORTS["spdiv"].split()}
        spdiv["vss"] = "0"
        self.buffer = divstress.subcircuit_devices(includes, "vcobuf", "xbuf", vcobuf)
        divider = divstress.subcircuit_devices(includes, "spdiv", "xdiv", spdiv)
        # Trim switches are found by their plates, because their gates may be fed through
        # resistors rather than tied to the trim pins
        plates = {"xdiv.%s" % plate for plate in PLATES}
        self.trim = [device for device in divider
                     if device.drain in plates and device.source in plates]
        self.pair = [device for device in divider if device.drain in ("dp", "dn")]
        # PMOS junctions face vhi and are left out, because PSP gives their currents the
        # opposite sign
        self.junctions = [device for device in divider if "nmos" in device.model]
        if not self.trim or not self.pair:
            raise MeasureError("spdiv has no trim switch or no pair device on dp and dn")

    def operating(self):
        return [device.quantity(name) for device in self.buffer for name in ("ids", "vds", "vdss")]

    def saved(self):
        nets = {net for device in self.trim + self.pair
                for net in (device.gate, device.drain, device.source) if net != "0"}
        return (SAVED + ["v(%s)" % net for net in sorted(nets) if "v(%s)" % net not in SAVED]
                + [device.quantity(name) for device in self.junctions for name in ("ijd", "ijs")])

    def headroom(self, values, supply_current):
        quantity = {name: {device.name: values[device.quantity(name)] for device in self.buffer}
                    for name in ("ids", "vds", "vdss")}
        return divstress.stack_headroom(quantity["ids"], quantity["vds"], quantity["vdss"],
                                        supply_current)

    def stress(self, data, start):
        """Largest terminal voltages of the trim bank and the pair, and the junction peak."""
        window = data["time"] >= start

        def wave(net):
            return np.zeros(np.count_nonzero(window)) if net == "0" else data["v(%s)" % net][window]

        def largest(devices):
            return max(divstress.terminal_stress(wave(device.gate), wave(device.drain),
                                                 wave(device.source)) for device in devices)

        junction = max(divstress.junction_peak(vector(data, device.quantity("ijd"))[window],
                                               vector(data, device.quantity("ijs"))[window])
                       for device in self.junctions)
        return largest(self.trim), largest(self.pair), junction


def oscillator_point(chain, code, setting, target, accepted, start, saved, operating=()):
    """Run the oscillator-driven chain at target, moving vctrl until accepted(frequency) holds.

    Returns the record, the oscillator's frequency and amplitude over the judged window,
    whether the chain divides, the setting used and the operating point's values.
    """
    for _ in range(AIM_TRIES):
        data, early, values = chain.driven(setting, code, target, start, saved, operating)
        frequency, amplitude = divstress.tank_frequency(data["time"], data["v(tp)"],
                                                        data["v(tn)"], start, STEP, LEAST_TANK)
        print("  oscillator in band %d at vctrl %.4f V: %.4f GHz, %.3f V peak"
              % (setting.band, setting.vctrl, frequency / 1e9, amplitude), flush=True)
        if accepted(frequency):
            divides = chain.judge((data, early), frequency, code, start)
            return dict(data=data, frequency=frequency, amplitude=amplitude, divides=divides,
                        setting=setting, values=values)
        setting = divstress.corrected(setting, frequency, target, CONTROL_EDGE,
                                      chain.vdd - CONTROL_EDGE)
    raise MeasureError("the oscillator missed %.4f GHz in %d runs" % (target / 1e9, AIM_TRIES))


def window_of(data, start=JUDGE_FROM):
    time = data["time"]
    return time >= start


def plate_minimum(data, code, start=JUDGE_FROM):
    """Lowest voltage on the plates of the switches that are off at this code."""
    bits = deck.bits(code, 3)[::-1]
    window = window_of(data, start)
    values = [data["v(xdiv.%s)" % plate][window].min() for plate in PLATES
              if not bits[PLATE_BIT[plate]]]
    return min(values) if values else None


def pwl(points):
    return "pwl(" + " ".join("%.9g %.4g" % point for point in points) + ")"


def restart_waves(vdd, codes, held, settle=RESTART_SETTLE, off=RESTART_OFF, run=RESTART_RUN,
                  edge=RESTART_EDGE):
    """Points of vcobuf's enable and of each trim source that restart the divider at each code.

    held is the code through the settling, and each code is set halfway through the enable's
    low stretch before it. Returns the enable's points, the trim sources' points and the times
    at which the enable starts to return.
    """
    enable = [(0.0, vdd)]
    trims = {"vt%d" % bit: [(0.0, vdd * level)]
             for bit, level in zip((2, 1, 0), deck.bits(held, 3))}
    returns = []
    for index, code in enumerate(codes):
        fall = settle + index * (off + run)
        enable += [(fall, vdd), (fall + edge, 0.0), (fall + off, 0.0), (fall + off + edge, vdd)]
        middle = fall + off / 2
        for bit, level in zip((2, 1, 0), deck.bits(code, 3)):
            points = trims["vt%d" % bit]
            points += [(middle, points[-1][1]), (middle + edge, vdd * level)]
        returns.append(fall + off)
    return enable, trims, returns


def restart_run(chain, setting, held, codes):
    """One transient that restarts the divider at each code in turn; the record and return times."""
    enable, trims, returns = restart_waves(chain.vdd, codes, held)
    waves = {source: pwl(points) for source, points in trims.items()}
    lines = chain.oscillator_lines(setting, held, enable="enbuf", waves=waves)
    lines.append("ven enbuf 0 %s" % pwl(enable))
    stop = returns[-1] + RESTART_RUN
    saved = " ".join(RESTART_SAVED)
    name, _ = chain.run(lines, lambda name: [
        "save %s" % saved, "tran %.4g %.9g 0 %.4g" % (STEP, stop, STEP),
        "write %s.raw %s" % (name, saved)])
    return read_raw(chain.folder / (name + ".raw")), returns


def stretch(data, begin, end):
    inside = (data["time"] >= begin) & (data["time"] <= end)
    return {name: data[name][inside] for name in ["time"] + RESTART_SAVED}


def restart_judgement(data, back, least_swing=LEAST_SWING):
    """Restart reading and division judgement of the output after the enable returns at back.

    The output is read from 16 ns after its start, and an output that starts after the
    count's first-edge wait reads as silent.
    """
    signals = (data["time"], data["v(tp)"], data["v(tn)"], data["v(dp)"], data["v(dn)"], back)
    reading = divjudge.restart_reading(*signals, (RESTART_FROM, RESTART_RUN), least_swing)
    begin = RESTART_FROM
    if reading.start is not None and reading.start <= COUNT_WAIT:
        begin = max(RESTART_FROM, reading.start + START_SETTLE)
        reading = divjudge.restart_reading(*signals, (begin, RESTART_RUN), least_swing)
    elif not reading.silent or reading.start is not None:
        reading = dataclasses.replace(reading, output=0.0, silent=True,
                                      reason="starts after the count's first-edge wait")
    part = stretch(data, back, back + RESTART_RUN)
    division = divjudge.judge_division(part["time"], part["v(dp)"], part["v(dn)"],
                                       reading.oscillator, back + begin, LEAST_SWING)
    before = stretch(data, back - STOPPED_SPAN, back)
    stopped = float(np.ptp(before["v(dp)"] - before["v(dn)"]))
    return reading, division, stopped


def choose_band(chain, targets):
    """Band that the logic's search ends on at vmid, and the search's settings for targets.

    Bands are predicted from the search's runs at vmid, and the chosen band and the one above
    it are run until both are measured.
    """
    vmid = chain.vdd / 2
    centres = {}
    settings = chain.search(BAND_SEARCH_TRIM, targets, centres)
    for _ in range(BAND_TRIES):
        band = divstress.chosen_band(divstress.band_frequencies(centres, BANDS), F_CENTRE)
        missing = [code for code in (band, band + 1) if code < BANDS and code not in centres]
        if not missing:
            return band, centres, settings
        print("  bands %s at vmid" % " and ".join(map(str, missing)), flush=True)
        found = chain.tank_runs(BAND_SEARCH_TRIM, [(code, vmid) for code in missing])
        centres.update(zip(missing, found))
    raise MeasureError("the band choice still lacks a measured neighbour after %d runs"
                       % BAND_TRIES)


def settled_frequency(chain, setting, code):
    """Oscillator frequency over the last 10 ns of a settling run at a setting."""
    name, _ = chain.run(chain.oscillator_lines(setting, code), lambda name: [
        "save v(tp) v(tn)", "tran %.4g %.9g 0 %.4g" % (STEP, RESTART_SETTLE, STEP),
        "write %s.raw v(tp) v(tn)" % name])
    data = read_raw(chain.folder / (name + ".raw"))
    frequency, _ = divstress.tank_frequency(data["time"], data["v(tp)"], data["v(tn)"],
                                            RESTART_SETTLE - SETTLED_SPAN, STEP, LEAST_TANK)
    return frequency


def secant(setting, tried):
    """The setting with its Kvco from the last two tries once they differ in vctrl."""
    if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
        slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if slope > 0:
            return divstress.Setting(setting.band, setting.vctrl, slope)
    return setting


def restart_point(chain, code, setting, target, accepted, residual):
    """The kept code restarted on the settled oscillator, aimed at target until accepted.

    Settling runs alone aim the point first, each read with residual, the drift from the end
    of the settling to the judged window, added.
    """
    tried = []
    lowest, highest = CONTROL_EDGE, chain.vdd - CONTROL_EDGE
    for _ in range(AIM_TRIES):
        frequency = settled_frequency(chain, setting, code) + residual
        print("  settling in band %d at vctrl %.4f V: %.4f GHz expected"
              % (setting.band, setting.vctrl, frequency / 1e9), flush=True)
        tried.append((setting.vctrl, frequency))
        setting = secant(setting, tried)
        if accepted(frequency - AIM_MARGIN) and accepted(frequency + AIM_MARGIN):
            break
        setting = divstress.corrected(setting, frequency, target, lowest, highest)

    for _ in range(AIM_TRIES):
        data, returns = restart_run(chain, setting, code, [code])
        back = returns[0]
        begin = back + RESTART_FROM
        frequency, amplitude = divstress.tank_frequency(data["time"], data["v(tp)"],
                                                        data["v(tn)"], begin, STEP, LEAST_TANK)
        print("  oscillator in band %d at vctrl %.4f V: %.4f GHz, %.3f V peak"
              % (setting.band, setting.vctrl, frequency / 1e9, amplitude), flush=True)
        if accepted(frequency):
            reading, division, stopped = restart_judgement(data, back)
            output = (reading.reason if reading.silent
                      else "ratio %.5f" % (2 * reading.output / reading.oscillator))
            print("  code %d at %.4f GHz: %s, %s, start %s, %.3f V before the restart"
                  % (code, frequency / 1e9, division.reason, output, start_text(reading),
                     stopped), flush=True)
            return dict(frequency=frequency, divides=division.divides, setting=setting)

        # Take Kvco from the last two tries, since the search's slope comes from short runs in
        # band 8 and misses by up to a factor of 2 in the outer bands at slow-cold
        tried.append((setting.vctrl, frequency))
        setting = divstress.corrected(secant(setting, tried), frequency, target, lowest, highest)
    raise MeasureError("the oscillator missed %.4f GHz in %d runs" % (target / 1e9, AIM_TRIES))


def start_text(reading):
    return "none" if reading.start is None else "%.1f ns" % (reading.start * 1e9)


def restart(chain, figures, forced=None):
    """Restart every trim code at the logic's band, then the kept code beyond both rows."""
    low_aim, high_aim = F_LOW_REQUIRED - AIM_BEYOND, F_HIGH_REQUIRED + AIM_BEYOND
    print("band search at trim %d" % BAND_SEARCH_TRIM, flush=True)
    band, centres, settings = choose_band(chain, [low_aim, high_aim])
    figures["band"] = band
    print("band %d at vmid: %.4f GHz in the search" % (band, centres[band] / 1e9), flush=True)

    # Restart every code in turn at vmid, each deck settling at the code before its first
    codes = [code for group in SCAN_DECKS for code in group]
    if codes != list(range(divjudge.TRIM_CODES)):
        raise MeasureError("the scan decks do not hold every trim code once in order")
    print("codes %s restarted at band %d, vmid" % (" ".join(map(str, codes)), band), flush=True)
    setting = divstress.Setting(band, chain.vdd / 2, 0.0)
    with ThreadPoolExecutor(max_workers=len(SCAN_DECKS)) as pool:
        runs = [pool.submit(restart_run, chain, setting,
                            group[0] - 1 if group[0] else BAND_SEARCH_TRIM, list(group))
                for group in SCAN_DECKS]
        scans = [(data, back) for run in runs
                 for data, returns in [run.result()] for back in returns]
    # Drift from the end of the settling to the first code's judged window, for the aiming
    first, back = scans[0]
    settled = [first["time"] <= RESTART_SETTLE, first["time"] <= back + RESTART_RUN]
    ends = [divstress.tank_frequency(first["time"][inside], first["v(tp)"][inside],
                                     first["v(tn)"][inside], begin, STEP, LEAST_TANK)[0]
            for inside, begin in zip(settled, (RESTART_SETTLE - SETTLED_SPAN,
                                               back + RESTART_FROM))]
    residual = ends[1] - ends[0]
    figures["residual_drift_mhz"] = residual / 1e6
    print("drift from the settling's end to the judged window %+.1f MHz" % (residual / 1e6),
          flush=True)

    errors, centre = [], {}
    for code, (data, back) in zip(codes, scans):
        reading, division, stopped = restart_judgement(data, back, COUNT_SWING)
        oscillator = divstress.trap_corrected(reading.oscillator, STEP)
        centre[code] = (oscillator, division.divides)
        figures["code_%d_osc_ghz" % code] = oscillator / 1e9
        if reading.start is not None:
            figures["code_%d_start_ns" % code] = reading.start * 1e9
        figures["code_%d_swing_v" % code] = reading.swing
        if reading.silent:
            errors.append(None)
            print("code %d: silent (%s), oscillator %.4f GHz, start %s, %.3f V before the "
                  "restart" % (code, reading.reason, oscillator / 1e9, start_text(reading),
                               stopped), flush=True)
            continue

        # The output is scaled with the oscillator's trap correction, which holds for an
        # output locked to it and moves an unlocked one by 0.1 %, far below the count's step
        ratio = 2 * reading.output / reading.oscillator
        error = ratio * oscillator / 2 / F_OUTPUT - 1
        errors.append(error)
        figures["code_%d_ratio" % code] = ratio
        figures["code_%d_error" % code] = error
        print("code %d: %.4f GHz out, ratio %.5f, error %+.4f, oscillator %.4f GHz, %s, "
              "start %s, %.3f V before the restart"
              % (code, reading.output / 1e9, ratio, error, oscillator / 1e9, division.reason,
                 start_text(reading), stopped), flush=True)

    # Keep a code as the logic's count does
    logic_code, dividing = kept_code(errors)
    print("codes passing the count: %s; the logic keeps code %d"
          % (" ".join(str(code) for code, ok in enumerate(dividing) if ok) or "none",
             logic_code), flush=True)
    code = logic_code if forced is None else forced
    figures["logic_trim_code"] = logic_code
    figures["trim_code"] = code
    osc_centre, centre_divides = centre[code]
    figures["osc_centre_ghz"] = osc_centre / 1e9
    figures["centre_divides"] = int(centre_divides)

    # Restart the kept code just beyond both row frequencies, the search's drift taken out
    drift = osc_centre - centres[band]
    print("code %d restarted beyond both row frequencies, drift since the search %+.1f MHz"
          % (code, drift / 1e6), flush=True)
    settings = [divstress.corrected(setting, aim + drift, aim, CONTROL_EDGE,
                                    chain.vdd - CONTROL_EDGE)
                for setting, aim in zip(settings, (low_aim, high_aim))]
    aims = [(settings[0], low_aim,
             lambda f: F_LOW_REQUIRED - ACCEPT_SPAN <= f <= F_LOW_REQUIRED),
            (settings[1], high_aim,
             lambda f: F_HIGH_REQUIRED <= f <= F_HIGH_REQUIRED + ACCEPT_SPAN)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(restart_point, chain, code, *aim, residual) for aim in aims]
        points = dict(zip(("low", "high"), [run.result() for run in runs]))

    # A point that does not divide prints the centre's frequency in its place, so that its
    # row fails on a number rather than on a missing figure
    for name, point in points.items():
        figures["osc_%s_ghz" % name] = point["frequency"] / 1e9
        figures["osc_band_%s" % name] = point["setting"].band
        figures["osc_vctrl_%s_v" % name] = point["setting"].vctrl
        figures["%s_divides" % name] = int(point["divides"])
        figures["lock_%s_ghz" % name] = (point["frequency"] if point["divides"]
                                         else osc_centre) / 1e9
    return figures


def includes_from_environment():
    try:
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise SystemExit("missing environment variable %s" % missing)


def choose(chain, forced=None, start=JUDGE_FROM):
    """Try every code at the centre frequency and keep one as the logic does."""
    codes = list(range(divjudge.TRIM_CODES))
    records = chain.scan(F_CENTRE, codes, start)
    results = [chain.judge(record, F_CENTRE, code, start) for code, record in zip(codes, records)]
    data = {code: record[0] for code, record in zip(codes, records)}
    code = divjudge.choose_trim(results) if forced is None else forced
    print("dividing codes at 7.5 GHz: %s" % " ".join(str(c) for c, ok in enumerate(results)
                                                    if ok), flush=True)
    plates = [plate_minimum(data[c], c, start) for c, ok in enumerate(results) if ok]
    plates = [value for value in plates if value is not None]
    return code, data, results, plates


def driven_points(chain, code, figures, start=JUDGE_FROM):
    """The chain driven by the oscillator at 7.5 GHz and just beyond both row frequencies."""
    devices = Devices(chain.includes)
    low_aim, high_aim = F_LOW_REQUIRED - AIM_BEYOND, F_HIGH_REQUIRED + AIM_BEYOND
    print("band and vctrl search at trim %d" % code, flush=True)
    settings = chain.search(code, [F_CENTRE, low_aim, high_aim])
    saved = devices.saved()
    operating = devices.operating() + ["i(vbuf)"]

    # Centre point with the buffer's operating point
    print("oscillator at %.4f GHz" % (F_CENTRE / 1e9), flush=True)
    centre = oscillator_point(chain, code, settings[0], F_CENTRE,
                              lambda f: abs(f - F_CENTRE) <= CENTRE_TOLERANCE, start, saved,
                              operating)
    if not centre["divides"]:
        raise MeasureError("code %d does not divide with the oscillator at %.4f GHz"
                           % (code, centre["frequency"] / 1e9))
    window = window_of(centre["data"], start)
    figures["osc_centre_ghz"] = centre["frequency"] / 1e9
    figures["ct_peak_v"] = 0.5 * np.ptp(centre["data"]["v(ct)"][window])
    figures["vcobuf_ma"] = 1e3 * abs(np.mean(centre["data"]["i(vbuf)"][window]))
    headroom = devices.headroom(centre["values"], centre["values"]["i(vbuf)"])
    for name, value in sorted(headroom.items()):
        print("  %s: Vds - Vdsat %.3f V" % (name, value), flush=True)
    figures["vcobuf_headroom_v"] = min(headroom.values())

    # Both row frequencies, each just beyond, aimed with the centre's drift since the search
    # taken out, because the tank still moves by about 10 MHz from the search's window to the
    # judged one
    drift = centre["frequency"] - divstress.predicted(settings[0], centre["setting"], F_CENTRE)
    print("  drift since the search %+.1f MHz" % (drift / 1e6), flush=True)
    settings = [divstress.corrected(setting, aim + drift, aim, CONTROL_EDGE,
                                    chain.vdd - CONTROL_EDGE)
                for setting, aim in zip(settings[1:], (low_aim, high_aim))]
    points = {"low": oscillator_point(chain, code, settings[0], low_aim,
                                      lambda f: F_LOW_REQUIRED - ACCEPT_SPAN <= f
                                      <= F_LOW_REQUIRED, start, saved),
              "high": oscillator_point(chain, code, settings[1], high_aim,
                                       lambda f: F_HIGH_REQUIRED <= f
                                       <= F_HIGH_REQUIRED + ACCEPT_SPAN, start, saved)}
    stress = [devices.stress(point["data"], start)
              for point in [centre] + list(points.values())]
    figures["trim_stress_v"] = max(values[0] for values in stress)
    figures["pair_stress_v"] = max(values[1] for values in stress)
    figures["junction_peak_ua"] = 1e6 * max(values[2] for values in stress)
    for name, point in points.items():
        figures["osc_band_%s" % name] = point["setting"].band
        figures["osc_vctrl_%s_v" % name] = point["setting"].vctrl
    failed = [name for name, point in points.items() if not point["divides"]]
    if failed:
        raise MeasureError("code %d does not divide with the oscillator at its %s point"
                           % (code, " and ".join(failed)))
    figures["lock_low_ghz"] = points["low"]["frequency"] / 1e9
    figures["lock_high_ghz"] = points["high"]["frequency"] / 1e9
    figures["range_margin_mhz"] = min(F_LOW_REQUIRED - points["low"]["frequency"],
                                      points["high"]["frequency"] - F_HIGH_REQUIRED) / 1e6


def divider(chain, figures, forced=None):
    if forced is None:
        code, data, results, plates = choose(chain)
    else:
        # A forced code is run alone at 7.5 GHz, and its start-up margin is not searched
        code = forced
        ok, run = chain.divides(F_CENTRE, code)
        data, results = {code: run}, {code: ok}
        plates = [plate_minimum(run, code)] if ok else []
    figures["trim_code"] = code
    rpeak, resonance = chain.chain(F_CENTRE / 2, code, analysis="ac")
    inside = F_CENTRE
    if not results[code]:
        # A forced code may miss 7.5 GHz; start its bisection at twice its tank resonance
        inside = 2 * resonance
        ok, data[code] = chain.divides(inside, code)
        if not ok:
            raise MeasureError("code %d divides neither at 7.5 GHz nor at %.4f GHz"
                               % (code, inside / 1e9))
        plates.append(plate_minimum(data[code], code))
    plates = [value for value in plates if value is not None]
    if not plates and forced is None:
        raise MeasureError("no dividing code has a switch off, so no plate is judged")
    if plates:
        figures["trim_plate_min_v"] = min(plates)

    # Row figures from the oscillator itself
    driven_points(chain, code, figures)

    # Locking edges of the fitted source by bisection from brackets about twice the tank's
    # resonance; they reach beyond the oscillator's range and judge no row
    edges = {}
    for name, sign, limit in (("low", -1, F_LOW_LIMIT), ("high", 1, F_HIGH_LIMIT)):
        span = sign * (2 * resonance * (1 + sign * LOCK_REACH) - inside)
        try:
            edges[name] = divjudge.find_edge(lambda f: chain.divides(f, code)[0], inside,
                                             limit, span, RESOLUTION)
        except MeasureError as error:
            raise MeasureError("code %d: %s" % (code, error))
    figures["fitted_low_ghz"] = edges["low"] / 1e9
    figures["fitted_high_ghz"] = edges["high"] / 1e9
    figures["fitted_margin_mhz"] = min(F_LOW_REQUIRED - edges["low"],
                                       edges["high"] - F_HIGH_REQUIRED) / 1e6

    figures["tank_ohm"] = rpeak
    if forced is not None:
        return figures

    # Start-up margin with the fitted source: the largest extra tank loss that still starts
    margin = 1.0
    for factor in MARGIN_FACTORS:
        if not chain.divides(inside, code, rloss=rpeak / (factor - 1))[0]:
            break
        margin = factor
    figures["startup_margin"] = margin
    return figures


def duty(chain, figures, forced=None):
    code, _, results, _ = choose(chain, forced, DUTY_FROM)
    if not results[code]:
        raise MeasureError("code %d does not divide at 7.5 GHz" % code)
    figures["trim_code"] = code
    print("band and vctrl search at trim %d" % code, flush=True)
    setting = chain.search(code, [F_CENTRE])[0]
    names = ["@n.%s.nsg13_lv_nmos[vth]" % device for device in PAIRS]
    point = oscillator_point(chain, code, setting, F_CENTRE,
                             lambda f: abs(f - F_CENTRE) <= CENTRE_TOLERANCE, DUTY_FROM, SAVED,
                             names)
    if not point["divides"]:
        raise MeasureError("code %d does not divide with the oscillator at %.4f GHz"
                           % (code, point["frequency"] / 1e9))
    data = point["data"]
    figures["osc_centre_ghz"] = point["frequency"] / 1e9
    figures["duty_pct"], figures["swing_mvpp"] = divjudge.serializer_figures(
        data["time"], data["v(outp)"], data["v(outn)"], DUTY_FROM)
    vth = [point["values"][name] for name in names]
    figures["spdiv_offset_mv"] = 1e3 * (vth[0] - vth[1])
    figures["outbuf_offset_mv"] = 1e3 * (vth[2] - vth[3])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["divider", "duty", "restart"])
    parser.add_argument("--trim", type=int, choices=range(8),
                        help="force the trim code instead of choosing it")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    chain = Chain(folder, includes_from_environment(), vdd)
    deck.spiceinit(folder)
    figures = {}
    failure = None
    try:
        if args.bench == "restart":
            restart(chain, figures, args.trim)
        else:
            drive = chain.oscillator()
            print("fitted source: oscillator %.4f GHz, %.3f V a side about %.3f V, source "
                  "%.1f Ohm, emf %.3f V" % (drive["frequency"] / 1e9, drive["amplitude"],
                                            drive["common"], drive["source"], drive["emf"]),
                  flush=True)
            figures["drive_v"] = drive["amplitude"]
            (divider if args.bench == "divider" else duty)(chain, figures, args.trim)
    except (MeasureError, RuntimeError) as error:
        failure = error
    if args.bench == "restart":
        figures["cpu_s"] = chain.cpu

    # Print what was measured, before a failure too
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if failure is not None:
        print("error: %s" % failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
