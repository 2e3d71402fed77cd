# Divider chain bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lepod import deck, divjudge
from lepod.measure import MeasureError
from lepod.ports import PORTS
from lepod.rawfile import read_raw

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

    def common(self):
        lines = [".include %s" % name for name in self.includes]
        lines += [".include %s" % (ROOT / "spice" / "coils.sp"),
                  ".include %s" % (ROOT / "spice" / "serload.sp"),
                  "vdd vdd 0 %.4g" % self.vdd,
                  "vbuf vddbuf 0 %.4g" % self.vdd]
        lines += bias_instance("bias", {"en": "vdd", "ib_vcobuf": "ib_buf",
                                        "ib_outbuf": "ib_out", "ib_vco": "ib_vco",
                                        "ib_cmldiv": "ib_cml", "vmid": "vmid", "vlo": "vlo",
                                        "vhi": "vhi", "vdd": "vdd", "vss": "0"})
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
        ]

    def run(self, lines, control):
        """Run a deck whose control lines come from control(name); return the log's text."""
        self.count += 1
        name = "run%03d" % self.count
        # Shunt every node with 10 GOhm: without it the operating point fails at slow-cold
        # and the oscillator's start-up kick is lost
        text = ["* LEPOD divider chain"] + lines + [
            ".options method=trap rshunt=1e10",
            ".control", "set num_threads=1"] + control(name) + ["rusage all", ".endc", ".end"]
        path = self.folder / (name + ".sp")
        path.write_text("\n".join(text) + "\n")
        deck.run(path, self.folder, name + ".log")
        return name, (self.folder / (name + ".log")).read_text(errors="replace")

    def transient(self, name, frequency, start):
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
                "write %s.raw %s" % (name, " ".join(SAVED))]

    def record(self, name, log):
        """Saved vectors of a transient, and whether it stopped at its check."""
        return read_raw(self.folder / (name + ".raw")), ("%s stopped early" % name) in log

    # Oscillator
    def oscillator(self):
        """Run the oscillator at its middle band on vmid with the chain as its load."""
        band = deck.bits(OSC_BAND, 4)
        lines = self.common() + [
            "xvco vp vn vmid %s vdd ib_vco vdd 0 vco" % " ".join(
                "vdd" if bit else "0" for bit in band),
            "vsp vp tp 0", "vsn vn tn 0",
            "xosc tp tn otap 0 osc_coil",
            "vlp tp lp 0", "vln tn ln 0",
            "xbuf lp ln ct vdd ib_buf vddbuf 0 vcobuf",
            "xct ct 0 0 ct_coil",
            "xdc dp dn ct 0 div_coil",
            spdiv_instance({"vss": "0", "trim2": "0", "trim1": "vdd", "trim0": "vdd"}),
            "xout dp dn outp outn ib_out vdd 0 outbuf",
            "xload outp outn vdd 0 serload",
            "xsampler tp tn vdd 0 hp hn vdd 0 sampler",
            "xcml tp tn cdp cdn vdd ib_cml vdd 0 cmldiv2",
            "ccp cdp 0 10f", "ccn cdn 0 10f",
            ".ic v(tp)=0.9 v(tn)=0.3 v(dp)=0.05 v(dn)=-0.05",
        ]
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
        if analysis == "op":
            names = ["@n.%s.nsg13_lv_nmos[vth]" % device for device in PAIRS]
            name, text = self.run(lines, lambda name: ["op", "print %s" % " ".join(names)])
            values = {}
            for line in text.splitlines():
                words = line.split("=")
                if len(words) == 2 and words[0].strip() in names:
                    values[words[0].strip()] = float(words[1])
            if len(values) != len(names):
                raise MeasureError("threshold voltages missing in %s" % name)
            return [values[device] for device in names]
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


def divider(chain, forced=None):
    if forced is None:
        code, data, results, plates = choose(chain)
    else:
        # A forced code is run alone at 7.5 GHz, and its start-up margin is not searched
        code = forced
        ok, run = chain.divides(F_CENTRE, code)
        data, results = {code: run}, {code: ok}
        plates = [plate_minimum(run, code)] if ok else []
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
    chosen = data[code]
    window = window_of(chosen)
    ct = chosen["v(ct)"][window]
    figures = {"trim_code": code,
               "ct_peak_v": 0.5 * np.ptp(ct),
               "vcobuf_ma": 1e3 * abs(np.mean(chosen["i(vbuf)"][window]))}
    if plates:
        figures["trim_plate_min_v"] = min(plates)

    # Locking edges by bisection from brackets about twice the tank's resonance
    edges = {}
    for name, sign, limit in (("low", -1, F_LOW_LIMIT), ("high", 1, F_HIGH_LIMIT)):
        span = sign * (2 * resonance * (1 + sign * LOCK_REACH) - inside)
        try:
            edges[name] = divjudge.find_edge(lambda f: chain.divides(f, code)[0], inside,
                                             limit, span, RESOLUTION)
        except MeasureError as error:
            raise MeasureError("code %d: %s" % (code, error))
    figures["lock_low_ghz"] = edges["low"] / 1e9
    figures["lock_high_ghz"] = edges["high"] / 1e9
    figures["range_margin_mhz"] = min(F_LOW_REQUIRED - edges["low"],
                                      edges["high"] - F_HIGH_REQUIRED) / 1e6

    figures["tank_ohm"] = rpeak
    if forced is not None:
        return figures

    # Start-up margin: the largest extra tank loss that still starts
    margin = 1.0
    for factor in MARGIN_FACTORS:
        if not chain.divides(inside, code, rloss=rpeak / (factor - 1))[0]:
            break
        margin = factor
    figures["startup_margin"] = margin
    return figures


def duty(chain, forced=None):
    code, data, results, plates = choose(chain, forced, DUTY_FROM)
    if not results[code]:
        raise MeasureError("code %d does not divide at 7.5 GHz" % code)
    chosen = data[code]
    duty_pct, swing = divjudge.serializer_figures(chosen["time"], chosen["v(outp)"],
                                                  chosen["v(outn)"], DUTY_FROM)
    vth = chain.chain(F_CENTRE, code, analysis="op")
    return {"trim_code": code, "duty_pct": duty_pct, "swing_mvpp": swing,
            "spdiv_offset_mv": 1e3 * (vth[0] - vth[1]),
            "outbuf_offset_mv": 1e3 * (vth[2] - vth[3])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["divider", "duty"])
    parser.add_argument("--trim", type=int, choices=range(8),
                        help="force the trim code instead of choosing it")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    chain = Chain(folder, includes_from_environment(), vdd)
    deck.spiceinit(folder)
    try:
        drive = chain.oscillator()
        print("oscillator %.4f GHz, %.3f V a side about %.3f V, source %.1f Ohm, emf %.3f V"
              % (drive["frequency"] / 1e9, drive["amplitude"], drive["common"],
                 drive["source"], drive["emf"]), flush=True)
        figures = {"drive_v": drive["amplitude"]}
        figures.update(divider(chain, args.trim) if args.bench == "divider"
                       else duty(chain, args.trim))
    except (MeasureError, RuntimeError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
