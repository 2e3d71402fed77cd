# Block decks of the model bench

import math
from pathlib import Path

from lepod.deck import ROOT
from lepod.ports import PORTS

T_REF = 4e-9
F_VCO = 7.5e9
OSCILLATOR_STEP = 2.6e-12
# The ISF at its 24 bias points moved by 0.6 % from a 1 ps step to 2 ps (tt), at 60 % of the CPU
ISF_STEP = 2e-12
DETECTOR_STEP = 5e-12
SWEEP_FIRST = 2.5e-9
SWEEP_DWELL = 1.5e-9

# Every net that the bias block gives, named as the top level names it
BIAS_NETS = {"en": "vdd", "ib_vco": "ib_vco", "ib_vcobuf": "ib_vcobuf",
             "ib_outbuf": "ib_outbuf", "ib_gm": "ib_gm", "ib_pulser": "ib_pulser",
             "ib_cp": "ib_cp", "ib_cmldiv": "ib_cmldiv", "ib_divmux": "ib_divmux",
             "vmid": "vmid", "vlo": "vlo", "vhi": "vhi", "vwlo": "vwlo", "vwhi": "vwhi",
             "vdd": "vdd", "vss": "0"}


def instance(name, leaf, **nets):
    """Instance line of a leaf, with its nets given by port name."""
    ports = PORTS[leaf].split()
    missing = [port for port in ports if port not in nets]
    unknown = [port for port in nets if port not in ports]
    if missing or unknown:
        raise ValueError("%s: ports %s not connected, %s not ports of the leaf"
                         % (leaf, missing, unknown))
    return "x%s %s %s" % (name, " ".join(str(nets[port]) for port in ports), leaf)


def header(title, includes):
    lines = ["* " + title]
    lines += [".include %s" % name for name in includes]
    lines += [".include %s" % (ROOT / "spice" / "coils.sp"),
              ".include %s" % (ROOT / "spice" / "serload.sp")]
    return lines


def supplies(vdd):
    return ["vdd vdd 0 %.6g" % vdd, "vbuf vddbuf 0 %.6g" % vdd,
            instance("bias", "bias", **BIAS_NETS)]


def level_source(name, node, times, levels, edge=10e-12):
    """PWL source that steps to levels[k] at times[k]; the first level holds from 0."""
    if len(levels) == 1:
        return "%s %s 0 dc %.6g" % (name, node, levels[0])
    points = ["0 %.6g" % levels[0]]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        points.append("%.6g %.6g %.6g %.6g" % (time, before, time + edge, after))
    return "%s %s 0 pwl(%s)" % (name, node, " ".join(points))


def code_sources(prefix, width, times, codes, vdd):
    """One PWL source for each bit of a code that steps at the given times."""
    lines = []
    for bit in range(width):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(level_source("v%s%d" % (prefix, bit), "%s%d" % (prefix, bit), times, levels))
    return lines


def oscillator(vdd, tank=("tp", "tn"), coil=True, ref=None, buffer_enable="vdd", sel="0"):
    """The oscillator with its coil and every load that the loop gives it.

    vcobuf drives the ct coil and the divider, which drives outbuf into the serializer load;
    the sampler and its dummy hang on the tank with clocks from the pulser, and cmldiv2 is on,
    loaded by divmux. ref is a source line, or None for a reference held low (main tracking).
    buffer_enable and sel name the nets of vcobuf's enable and divmux's select.
    """
    tp, tn = tank
    lines = supplies(vdd)

    # With the reference held low the pulser only holds the sampler's clocks at vdd and 0,
    # so ties stand in for its 64 MOS and a resistor loads its bias output
    if ref is None:
        clocks = {"clks": "vdd", "clksb": "0"}
        pulser = ["ribpulser ib_pulser 0 5k"]
    else:
        clocks = {"clks": "clks", "clksb": "clksb"}
        pulser = [instance("pulser", "pulser", ref="ref", clks="clks", clksb="clksb",
                           pulse="pulse", clk125="clk125", ib="ib_pulser", vdd="vdd", vss="0"),
                  ref]
    lines += [
        instance("vco", "vco", tp=tp, tn=tn, vctrl="vctrl", band3="band3", band2="band2",
                 band1="band1", band0="band0", en="vdd", ib="ib_vco", vdd="vdd", vss="0"),
        instance("vcobuf", "vcobuf", inp=tp, inn=tn, ct="ct", en=buffer_enable, ib="ib_vcobuf",
                 vdd="vddbuf", vss="0"),
        "xlct ct 0 0 ct_coil",
        "xldiv dp dn ct 0 div_coil",
        instance("spdiv", "spdiv", dp="dp", dn="dn", trim2="trim2", trim1="trim1",
                 trim0="trim0", vlo="vlo", vhi="vhi", vss="0"),
        instance("outbuf", "outbuf", inp="dp", inn="dn", outp="outp", outn="outn",
                 ib="ib_outbuf", vdd="vdd", vss="0"),
        "xload outp outn vdd 0 serload",
        instance("sampler", "sampler", vp=tp, vn=tn, clks=clocks["clks"],
                 clksb=clocks["clksb"], hp="hp", hn="hn", vdd="vdd", vss="0"),
        instance("cmldiv2", "cmldiv2", inp=tp, inn=tn, outp="cdp", outn="cdn", en="vdd",
                 ib="ib_cmldiv", vdd="vdd", vss="0"),
        instance("divmux", "divmux", ap="cdp", an="cdn", bp="outp", bn="outn", sel=sel,
                 out="div2", ib="ib_divmux", vdd="vdd", vss="0"),
        # tspc15 input estimate
        "cdiv2 div2 0 5f",
    ] + pulser
    if coil:
        lines.append("xlosc %s %s osc_tap 0 osc_coil" % (tp, tn))
    return lines


def start_kicks():
    # Start the tank and the divider with short current pulses. An offset .ic on the tank stops
    # the first time step at ff_cold since the varactors were coupled through MIMs.
    return ["istart tp tn pulse(0 20m 10p 10p 10p 50p 1)",
            "istartdiv dp dn pulse(0 0.2m 10p 10p 10p 50p 1)"]


def reference(delay, vdd):
    """250 MHz reference with 100 ps edges through 100 Ohm."""
    return ("vrefsrc refsrc 0 pulse(0 %.6g %.6g 100p 100p 1.9n 4n)\nrref refsrc ref 100"
            % (vdd, delay))


def control(saves, analysis, raw=None):
    lines = [".options method=trap", ".control", "set num_threads=1"]
    if saves:
        lines.append("save " + " ".join(saves))
    lines += analysis
    lines.append("rusage all")
    if raw:
        lines.append("write %s" % raw)
    lines += [".endc", ".end"]
    return lines


def write(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")


def levels_deck(path, includes, vdd):
    """Operating point: the bias levels, the sampler's hold level and the pump's currents."""
    lines = header("model bench: bias levels and pump current", includes)
    lines += supplies(vdd)
    lines += [
        instance("pulser", "pulser", ref="0", clks="clks", clksb="clksb", pulse="pulse",
                 clk125="clk125", ib="ib_pulser", vdd="vdd", vss="0"),
        "vtp tp 0 %.6g" % (vdd / 2), "vtn tn 0 %.6g" % (vdd / 2),
        instance("sampler", "sampler", vp="tp", vn="tn", clks="clks", clksb="clksb", hp="hp",
                 hn="hn", vdd="vdd", vss="0"),
        "vup up 0 %.6g" % vdd, "vdn dn 0 0",
        "vpump pump 0 %.6g" % (vdd / 2),
        instance("cp", "cp", up="up", dn="dn", en="vdd", vctrl="pump", ib="ib_cp", vdd="vdd",
                 vss="0"),
    ]
    analysis = [
        "op",
        "echo result vmid $&v(vmid)", "echo result vlo $&v(vlo)", "echo result vhi $&v(vhi)",
        "echo result vwlo $&v(vwlo)", "echo result vwhi $&v(vwhi)",
        "echo result hold $&v(hp)",
        "echo result pump_up $&i(vpump)",
        "alter vup dc = 0", "alter vdn dc = %.6g" % vdd, "op",
        "echo result pump_down $&i(vpump)",
    ]
    write(path, lines + control([], analysis))


def sweep_deck(path, includes, vdd, bands, controls, raw):
    """Every band at every control level, each in its own run from an operating point.

    The bank's plates and the varactors' bias settle over nanoseconds to tens of ns after a
    step, so each point starts from its own operating point instead of stepping vctrl.
    """
    lines = header("model bench: oscillator bands and gain", includes)
    lines += oscillator(vdd)
    lines += code_sources("band", 4, [0.0], [bands[0]], vdd)
    lines += ["vtrim2 trim2 0 0", "vtrim1 trim1 0 %.6g" % vdd, "vtrim0 trim0 0 %.6g" % vdd]
    lines.append("vctl vctrl 0 %.6g" % controls[0])
    lines += start_kicks()
    stop = SWEEP_FIRST + SWEEP_DWELL
    analysis = ["set appendwrite"]
    for band in bands:
        analysis += ["alter vband%d dc = %.6g" % (bit, vdd * ((band >> bit) & 1))
                     for bit in range(4)]
        for level in controls:
            analysis += ["alter vctl dc = %.6g" % level,
                         "tran %.4g %.6g 0 %.4g" % (OSCILLATOR_STEP, stop, OSCILLATOR_STEP),
                         "write %s v(tp) v(tn)" % raw]
    write(path, lines + control([], analysis))
    return SWEEP_FIRST, stop


def detector_deck(path, includes, vdd, vctrl, swing, detune, codes, cycles, raw):
    """gm cell behind the sampler, which samples a sine of the tank's swing, a code at a time.

    The sine runs detune above 7.5 GHz, so the sampled phase turns by detune * T_REF in each
    reference cycle, and the gm cell sees the held input and the track phase as in the loop.
    Each code holds for cycles reference cycles from 2 ns after a reference edge; the first
    reference edge comes at 2 ns.
    """
    times = [0.0] + [2e-9 + 2e-9 + k * cycles * T_REF for k in range(1, len(codes))]
    frequency = F_VCO + detune
    lines = header("model bench: detector charge against sampled phase", includes)
    lines += supplies(vdd)
    lines += [
        reference(2e-9, vdd),
        instance("pulser", "pulser", ref="ref", clks="clks", clksb="clksb", pulse="pulse",
                 clk125="clk125", ib="ib_pulser", vdd="vdd", vss="0"),
        # The sine starts at its mean, so the sampler's coupling capacitors start settled
        "btp tp 0 v = %.6g + %.6g * sin(%.10g * time)" % (vdd / 2, swing / 2,
                                                           2 * math.pi * frequency),
        "btn tn 0 v = %.6g - %.6g * sin(%.10g * time)" % (vdd / 2, swing / 2,
                                                           2 * math.pi * frequency),
        instance("sampler", "sampler", vp="tp", vn="tn", clks="clks", clksb="clksb", hp="hp",
                 hn="hn", vdd="vdd", vss="0"),
        instance("gmcell", "gmcell", hp="hp", hn="hn", pulse="pulse", en="vdd", gm1="gm1",
                 gm0="gm0", vctrl="vctrl", ib="ib_gm", vdd="vdd", vss="0"),
        "vctrl vctrl 0 %.6g" % vctrl,
    ]
    lines += code_sources("gm", 2, times, codes, vdd)
    stop = 2e-9 + (len(codes) * cycles + 1) * T_REF + 0.5e-9
    tran = "tran %.4g %.6g 0 %.4g" % (DETECTOR_STEP, stop, DETECTOR_STEP)
    write(path, lines + control(["v(ref)", "v(clks)", "v(pulse)", "i(vctrl)", "v(hp)", "v(hn)"],
                                [tran], raw))
    return frequency, stop


def trim_deck(path, includes, vdd, band, vctrl, start, dwell, raw):
    """Each trim code in turn at a fixed band and vctrl, with a kick on the divider at each.

    The reference runs, so the sampler holds one sample of the tank in each dwell.
    """
    times = [0.0] + [start + k * dwell for k in range(1, 8)]
    lines = header("model bench: divider trim codes and sampled tank", includes)
    lines += oscillator(vdd, ref=reference(2e-9, vdd))
    lines += code_sources("band", 4, [0.0], [band], vdd)
    lines += code_sources("trim", 3, times, list(range(8)), vdd)
    lines.append("vctl vctrl 0 %.6g" % vctrl)

    # The symmetric pair never leaves its balance unkicked
    kicks = " ".join("%.6g 0 %.6g 2m %.6g 2m %.6g 0" % (t + 0.1e-9, t + 0.11e-9, t + 0.12e-9,
                                                        t + 0.13e-9) for t in times[1:])
    lines.append("ikick dn dp pwl(0 0 %s)" % kicks)
    lines += start_kicks()
    stop = start + 8 * dwell + 1e-9
    tran = "tran %.4g %.6g 0 %.4g" % (OSCILLATOR_STEP, stop, OSCILLATOR_STEP)
    write(path, lines + control(["v(tp)", "v(tn)", "v(dp)", "v(dn)", "v(ct)", "v(outp)",
                                 "v(outn)", "v(hp)", "v(hn)", "v(clks)", "v(pulse)"], [tran],
                                raw))
    return times[1:] + [start + 8 * dwell]


def isf_deck(path, includes, vdd, band, trim, vctrl, kick_times, charge, stop, raw,
             width=2e-12):
    """Small differential charge kicks on the tank, from tn into tp, in one run."""
    lines = header("model bench: impulse sensitivity of the oscillator", includes)
    lines += oscillator(vdd)
    lines += code_sources("band", 4, [0.0], [band], vdd)
    lines += code_sources("trim", 3, [0.0], [trim], vdd)
    lines.append("vctl vctrl 0 %.6g" % vctrl)
    current = charge / width
    points = " ".join("%.6g 0 %.6g %.6g %.6g %.6g %.6g 0"
                      % (t - width / 2 - 0.5e-12, t - width / 2 + 0.5e-12, current,
                         t + width / 2 - 0.5e-12, current, t + width / 2 + 0.5e-12)
                      for t in kick_times)
    lines.append("ikick tn tp pwl(0 0 %s)" % points)
    lines += start_kicks()
    tran = "tran %.4g %.6g 0 %.4g" % (ISF_STEP, stop, ISF_STEP)
    write(path, lines + control(["v(tp)", "v(tn)"], [tran], raw))


def noise_analysis(output, source, sweep, raw):
    """Lines for one .noise with per-device spectra, its spectra appended to raw.

    The integrated plot is left current, for onoise_total.
    """
    return ["noise %s %s %s 1" % (output, source, sweep), "setplot previous", "write %s" % raw,
            "setplot next"]


def oscillator_noise_deck(path, includes, vdd, band, trim, vctrl, points, offsets, f0, raw):
    """Tank current noise at bias points over a cycle, the tank held by sources.

    The coil is left out, because its DC path would short the held tank; its own noise is
    taken on a separate copy between two held nodes at the same level.
    """
    lines = header("model bench: oscillator noise at bias points over a cycle", includes)
    lines += oscillator(vdd, tank=("fp", "fn"), coil=False)
    lines += code_sources("band", 4, [0.0], [band], vdd)
    lines += code_sources("trim", 3, [0.0], [trim], vdd)
    lines += ["vctl vctrl 0 %.6g" % vctrl,
              "vfp fp 0 dc %.6g ac 1" % points[0][0], "vfn fn 0 dc %.6g" % points[0][1],
              "hsp sp 0 vfp 1", "hsn sn 0 vfn 1",
              "xlcoil cp cn coil_tap 0 osc_coil",
              "vcp cp 0 dc 0 ac 1", "vcn cn 0 dc 0", "hcp scp 0 vcp 1", "hcn scn 0 vcn 1"]
    analysis = ["set appendwrite"]
    # A single-point sweep writes no integrated plot, so each sweep has two points
    sweeps = ["dec 5 %.6g %.6g" % (offsets[0], offsets[1]), "lin 2 %.6g %.6g" % (f0, f0 * 1.001)]
    for sweep in sweeps:
        analysis += noise_analysis("v(scp,scn)", "vcp", sweep, raw)
    for positive, negative in points:
        analysis += ["alter vfp dc = %.6g" % positive, "alter vfn dc = %.6g" % negative]
        for sweep in sweeps:
            analysis += noise_analysis("v(sp,sn)", "vfp", sweep, raw)
    write(path, lines + control([], analysis))


def loop_noise_deck(path, includes, vdd, vctrl, hold, gm, offsets, high, ac_points, raw):
    """Filter, pump, gm cell and sampler noise at lock, and the filter's impedance.

    The filter's vctrl is tied to vmid by a controlled source, which is noiseless, so the
    open-circuit noise is the filter's own. The pump is off, as in lock. The gm cell's pulse
    is held high and its input balanced; its output and the pump's are held at the lock vctrl
    and read as currents.
    """
    lines = header("model bench: loop noise at lock", includes)
    lines += supplies(vdd)
    lines += [
        instance("lpf", "lpf", vctrl="fctrl", vmid="vmid", vlo="vlo", vhi="vhi", hold2="0",
                 hold1="0", hold0="0", vdd="vdd", vss="0"),
        "vfsrc fsrc 0 dc 0 ac 1",
        "gtie fctrl vmid fctrl vmid 1e-9",
        "gdrive 0 fctrl fsrc 0 1",
        instance("cp", "cp", up="0", dn="0", en="0", vctrl="pctrl", ib="ib_cp", vdd="vdd",
                 vss="0"),
        "vpctrl pctrl 0 dc %.6g ac 1" % vctrl, "hpump spump 0 vpctrl 1",
        "vhp hp 0 %.6g" % hold, "vhn hn 0 %.6g" % hold,
        instance("gmcell", "gmcell", hp="hp", hn="hn", pulse="vdd", en="vdd",
                 gm1="vdd" if gm & 2 else "0", gm0="vdd" if gm & 1 else "0", vctrl="gctrl",
                 ib="ib_gm", vdd="vdd", vss="0"),
        "vgctrl gctrl 0 dc %.6g ac 1" % vctrl, "hgm sgm 0 vgctrl 1",
        "vtp tp 0 %.6g ac 1" % (vdd / 2), "vtn tn 0 %.6g" % (vdd / 2),
        instance("sampler", "sampler", vp="tp", vn="tn", clks="vdd", clksb="0", hp="shp",
                 hn="shn", vdd="vdd", vss="0"),
    ]
    analysis = ["set appendwrite"]
    for name, frequency in zip(["low", "high"], ac_points):
        analysis += ["ac lin 1 %.6g %.6g" % (frequency, frequency),
                     "let zreal = real(v(fctrl))", "let zimag = imag(v(fctrl))",
                     "echo result z_%s_real $&zreal" % name,
                     "echo result z_%s_imag $&zimag" % name, "setplot const"]
    for output, source in [("v(fctrl)", "vfsrc"), ("v(spump)", "vpctrl"),
                           ("v(sgm)", "vgctrl")]:
        analysis += noise_analysis(output, source, "dec 5 %.6g %.6g" % (offsets[0], high), raw)

    # kT/C of the hold caps, integrated far past the track bandwidth
    analysis += noise_analysis("v(shp,shn)", "vtp", "dec 10 1e3 1e12", raw)
    analysis += ["echo result sampler_noise $&onoise_total"]
    write(path, lines + control([], analysis))


def output_noise_deck(path, includes, vdd, trim, ct, divider_level, f_out):
    """Divider and output buffer noise at their output crossing.

    The divider's ct is held at its level at the crossing and the coil sets dp = dn; the
    buffer's inputs are held together at the divider's level at the crossing.
    """
    lines = header("model bench: divider and buffer noise at the crossing", includes)
    lines += supplies(vdd)
    lines += [
        "vct ct 0 dc %.6g ac 1" % ct,
        "xldiv dp dn ct 0 div_coil",
        instance("spdiv", "spdiv", dp="dp", dn="dn", trim2="trim2", trim1="trim1",
                 trim0="trim0", vlo="vlo", vhi="vhi", vss="0"),
        "vin bin 0 dc %.6g ac 1" % divider_level,
        instance("outbuf", "outbuf", inp="bin", inn="bin", outp="outp", outn="outn",
                 ib="ib_outbuf", vdd="vdd", vss="0"),
        "xload outp outn vdd 0 serload",
    ]
    lines += code_sources("trim", 3, [0.0], [trim], vdd)
    analysis = []
    for name, output, source in [("divider", "v(dp,dn)", "vct"),
                                 ("buffer", "v(outp,outn)", "vin")]:
        analysis += ["noise %s %s dec 10 1e6 %.6g" % (output, source, 4 * f_out),
                     "echo result %s_noise $&onoise_total" % name]
    write(path, lines + control([], analysis))


# Pulser clock path from ref to the sampling edge, each stage as (input, output)
PULSER_STAGES = [("ref", "r1"), ("r1", "r2"), ("r2", "c1"), ("c1", "c2"), ("c2", "clks")]
PULSER_STEP = 0.5e-12
PULSER_EDGES = (1e-9, 5e-9)
PULSER_TRIP_STEP = 20e-3


def pulser_node(net):
    # Port nets keep their names, the pulser's own nets take the instance's
    return net if net in ("ref", "clks") else "xpulser." + net


def pulser_loads(ref):
    """The pulser with the sampler and gm cell that it drives in the loop."""
    return [
        "vtp tp 0 0.6", "vtn tn 0 0.6", "vgctrl gctrl 0 0.6",
        instance("pulser", "pulser", ref=ref, clks="clks", clksb="clksb", pulse="pulse",
                 clk125="clk125", ib="ib_pulser", vdd="vdd", vss="0"),
        instance("sampler", "sampler", vp="tp", vn="tn", clks="clks", clksb="clksb", hp="hp",
                 hn="hn", vdd="vdd", vss="0"),
        instance("gmcell", "gmcell", hp="hp", hn="hn", pulse="pulse", en="vdd", gm1="0",
                 gm0="vdd", vctrl="gctrl", ib="ib_gm", vdd="vdd", vss="0"),
    ]


def pulser_edge_deck(path, includes, vdd, raw):
    """Two rising reference edges through the clock path, every stage's output saved."""
    lines = header("model bench: pulser clock path edges", includes)
    lines += supplies(vdd)
    lines += pulser_loads("ref")
    lines.append(reference(PULSER_EDGES[0], vdd))
    saves = ["v(%s)" % pulser_node(net) for net in ["ref"] + [out for _, out in PULSER_STAGES]]
    stop = PULSER_EDGES[1] + 1e-9
    tran = "tran %.4g %.6g 0 %.4g" % (PULSER_STEP, stop, PULSER_STEP)
    write(path, lines + control(saves, [tran], raw))


def pulser_noise_deck(path, includes, vdd, stage, raw):
    """One stage of the clock path at its trip point: the input level and the output noise.

    A source on the stage's input node overrides the stage before it. A DC sweep from 0 V finds
    the input level that puts the output at vdd/2, the stage's trip point, and the noise run
    there writes the output noise from 10 kHz.
    """
    net_in, net_out = PULSER_STAGES[stage]
    lines = header("model bench: pulser stage %d noise at its trip point" % stage, includes)
    lines += supplies(vdd)
    lines += pulser_loads("ref" if stage == 0 else "vdd")
    lines.append("vhold %s 0 dc 0 ac 1" % pulser_node(net_in))
    out = "v(%s)" % pulser_node(net_out)

    # With clks held between the rails some nodes of the pulser and the sampler lose their DC
    # path, and without rshunt each sweep point fell back to gmin and source stepping
    lines.append(".options rshunt=1e9")

    # Interpolated, the coarse sweep puts the output within a few mV of vdd/2
    analysis = [
        "dc vhold 0 %.6g %.6g" % (vdd, PULSER_TRIP_STEP),
        "meas dc trip when %s=%.6g" % (out, vdd / 2),
        "echo result trip $&trip",
        "alter vhold dc = $&trip",
        "op",
        "echo result level $&%s" % out,
        "noise %s vhold dec 20 1e4 1e12" % out,
        "setplot previous",
        "write %s onoise_spectrum inoise_spectrum" % raw,
    ]
    write(path, lines + control([], analysis))


def divider_tank_deck(path, includes, vdd, ct, trim, points, f_out, raw):
    """spdiv's tank at every trim code, and the pair's noise current over a cycle.

    The AC runs drive dp and dn with opposite unit currents, ct held at its level at the
    crossing and the coil setting dp = dn, as in the divider noise run. A second spdiv at the
    kept code has dp and dn held by sources at each point of the cycle, read as currents, and
    a copy of the coil between two held nodes gives the coil's own noise.
    """
    lines = header("model bench: divider tank and pair noise", includes)
    lines += supplies(vdd)
    lines += [
        "vct ct 0 dc %.6g" % ct,
        "xldiv dp dn ct 0 div_coil",
        "idrive dn dp dc 0 ac 1",
        instance("spdiv", "spdiv", dp="dp", dn="dn", trim2="trim2", trim1="trim1",
                 trim0="trim0", vlo="vlo", vhi="vhi", vss="0"),
        "vfp fp 0 dc %.6g ac 1" % points[0][0], "vfn fn 0 dc %.6g" % points[0][1],
        "hsp sp 0 vfp 1", "hsn sn 0 vfn 1",
        instance("held", "spdiv", dp="fp", dn="fn", trim2="kept2", trim1="kept1",
                 trim0="kept0", vlo="vlo", vhi="vhi", vss="0"),
        "xlcoil cp cn coil_tap 0 div_coil",
        "vtap coil_tap 0 dc 0",
        "vcp cp 0 dc 0 ac 1", "vcn cn 0 dc 0", "hcp scp 0 vcp 1", "hcn scn 0 vcn 1",
    ]
    lines += code_sources("trim", 3, [0.0], [0], vdd)
    lines += code_sources("kept", 3, [0.0], [trim], vdd)
    analysis = ["set appendwrite"]
    for code in range(8):
        analysis += ["alter vtrim%d dc = %.6g" % (bit, vdd * ((code >> bit) & 1))
                     for bit in range(3)]
        analysis += ["ac lin 301 %.6g %.6g" % (0.7 * f_out, 1.4 * f_out),
                     "let susceptance = imag(1 / (v(dp) - v(dn)))",
                     "let slope = deriv(susceptance)",
                     "meas ac resonance%d when susceptance=0 rise=1" % code,
                     "meas ac slope%d find slope at=$&resonance%d" % (code, code),
                     "echo result resonance%d $&resonance%d" % (code, code),
                     "echo result slope%d $&slope%d" % (code, code)]

    # A single-point sweep writes no integrated plot, so each sweep has two points
    sweep = "lin 2 %.6g %.6g" % (f_out, f_out * 1.001)
    analysis += noise_analysis("v(scp,scn)", "vcp", sweep, raw)
    for positive, negative in points:
        analysis += ["alter vfp dc = %.6g" % positive, "alter vfn dc = %.6g" % negative]
        analysis += noise_analysis("v(sp,sn)", "vfp", sweep, raw)
    write(path, lines + control([], analysis))


def tuning_deck(path, includes, vdd, band, trim, vctrl, frequencies):
    """AC at the oscillator's operating point: the current into vctrl and vtune per volt of vctrl.

    The source that holds vctrl at its lock level also drives it, so the impedance looking into
    vctrl is 1 / -i(vctl). The frequencies stay far below the tank's, where the unstable
    operating point of the core does not reach the control path.
    """
    lines = header("model bench: oscillator's tuning network at vctrl", includes)
    lines += oscillator(vdd)
    lines += code_sources("band", 4, [0.0], [band], vdd)
    lines += code_sources("trim", 3, [0.0], [trim], vdd)
    lines.append("vctl vctrl 0 dc %.6g ac 1" % vctrl)
    analysis = []
    for k, frequency in enumerate(frequencies):
        analysis += ["ac lin 1 %.6g %.6g" % (frequency, frequency),
                     "let current_real = real(-i(vctl))", "let current_imag = imag(-i(vctl))",
                     "let vtune_real = real(v(xvco.vtune))",
                     "let vtune_imag = imag(v(xvco.vtune))"]
        analysis += ["echo result %s%d $&%s" % (name, k, name)
                     for name in ("current_real", "current_imag", "vtune_real", "vtune_imag")]
        analysis.append("setplot const")
    write(path, lines + control([], analysis))
