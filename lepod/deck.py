# Closed-loop deck

import os
import re
import subprocess
from pathlib import Path

from lepod.ports import PORTS

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "lepod_top.sp"

CONTROLS = ["en_bias", "band3", "band2", "band1", "band0", "en_vco", "en_buf",
            "trim2", "trim1", "trim0", "gm1", "gm0", "en_gm", "hold2", "hold1", "hold0",
            "en_cp", "en_pfd", "en_div", "rst", "sel"]

# Locked state after hand-off: helper pump off, sampling loop on
LOCKED_STATE = {"en_bias": 1, "en_vco": 1, "en_buf": 1, "en_gm": 1, "hold2": 0,
                "hold1": 0, "hold0": 0, "en_cp": 0, "en_pfd": 0, "en_div": 1, "rst": 0, "sel": 0}

SAVED = ["v(ref)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.vctrl)", "v(xcore.ct)",
         "v(xcore.dp)", "v(xcore.dn)", "v(outp)", "v(outn)", "v(xcore.clks)", "v(xcore.pulse)",
         "v(xcore.fb)", "v(cnt)", "v(xcore.xlpf.zero)", "i(vbuf)", "i(vdd)"]


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def control_nets(band, trim, gm, overrides=None):
    state = dict(LOCKED_STATE)
    state.update(zip(["band3", "band2", "band1", "band0"], bits(band, 4)))
    state.update(zip(["trim2", "trim1", "trim0"], bits(trim, 3)))
    state.update(zip(["gm1", "gm0"], bits(gm, 2)))
    state.update(overrides or {})

    # A control given as a net name follows that net, a source of the bench's
    return [state[name] if isinstance(state[name], str) else ("vdd" if state[name] else "0")
            for name in CONTROLS]


def reference_pwl(vdd, delay, stop, step_from=None, step=0.0, period=4e-9, edge=100e-12):
    """The reference's square wave as a PWL, its edges from step_from on moved by step."""
    points = [(0.0, 0.0)]
    start = delay
    while start < stop:
        moved = start + (step if step_from is not None and start >= step_from - 1e-15 else 0.0)
        points += [(moved, 0.0), (moved + edge, vdd), (moved + period / 2, vdd),
                   (moved + period / 2 + edge, 0.0)]
        start += period
    return "pwl(" + " ".join("%.6g %.4g" % point for point in points) + ")"


def write_deck(path, includes, vdd, band, trim, gm, ref_delay_s, stop_s, raw_name,
               initial, overrides=None, max_step_s=2.6e-12, saved=SAVED, pauses=(), top=TOP,
               core="lepod_core", core_nets=(), supply=None, extra=(), reference=None):
    """Write a deck of the core with its serializer load, ref through 100 Ohm.

    At each time in pauses the run stops to report its CPU time so far, then goes on. top is
    the file that defines core, core_nets are appended to its instance, supply replaces the
    level of both supply sources (a ripple), reference replaces the reference's pulse and extra
    lines go in before the initial state.
    """
    tran = "tran %.4g %.6g 0 %.4g" % (max_step_s, stop_s, max_step_s)
    analysis = []
    for number, pause in enumerate(pauses):
        analysis += ["stop when time > %.6g" % pause, "resume" if number else tran,
                     "rusage all", "delete all"]
    analysis.append("resume" if pauses else tran)
    lines = ["* LEPOD closed loop"]
    lines += [".include %s" % name for name in includes]
    lines += [
        ".include %s" % (ROOT / "spice" / "coils.sp"),
        ".include %s" % (ROOT / "spice" / "serload.sp"),
        ".include %s" % top,
        ".param tdref=%.6g" % ref_delay_s,
        "vdd vdd 0 %s" % (supply or "%.4g" % vdd),
        "vbuf vddbuf 0 %s" % (supply or "%.4g" % vdd),
        "vref refsrc 0 %s" % (reference or "pulse(0 %.4g %.6g 100p 100p 1.9n 4n)"
                              % (vdd, ref_delay_s)),
        "rref refsrc ref 100",
        "xcore vdd vddbuf 0 ref outp outn %s clk125 cnt low high %s%s"
        % (" ".join(control_nets(band, trim, gm, overrides)),
           "".join(net + " " for net in core_nets), core),
        "xload outp outn vdd 0 serload",
        *extra,
        ".ic " + " ".join("v(%s)=%.6g" % item for item in initial.items()),
        # Shunt every node with 10 GOhm: the operating point fails at ff_cold without it, and
        # the tens of pA that it leaks are far below every current in the loop.
        ".options method=trap rshunt=1e10",
        ".control",
        "set num_threads=1",
        "save %s" % " ".join(saved),
        *analysis,
        "rusage all",
        "write %s" % raw_name,
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def core_statements(top=TOP):
    """Ports of lepod_core and its instances as (name, nets, cell) in netlist order."""
    text = Path(top).read_text().replace("\n+", " ")
    body = re.search(r"(?ms)^\.subckt lepod_core\b(.*?)^\.ends\b", text)
    if not body:
        raise ValueError("no subcircuit lepod_core in %s" % top)
    lines = [line.split() for line in body.group(1).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    ports = lines[0]
    instances = []
    for words in lines[1:]:
        if words[0][0].lower() != "x":
            raise ValueError("lepod_core holds a non-instance line: %s" % " ".join(words))
        nets = [word for word in words[1:] if "=" not in word]
        instances.append((words[0].lower(), nets[:-1], nets[-1]))
    return ports, instances


def partial_core(path, dropped, ties, top=TOP):
    """Write lepod_core without the dropped instances; ties renames nets that they drove."""
    ports, instances = core_statements(top)
    names = {name for name, _, _ in instances}
    if set(dropped) - names:
        raise ValueError("lepod_core has no instance " + " ".join(sorted(set(dropped) - names)))
    kept = [item for item in instances if item[0] not in dropped]
    used = {net for _, nets, _ in kept for net in nets}
    if set(ties) - used:
        raise ValueError("no kept instance uses " + " ".join(sorted(set(ties) - used)))
    lines = ["* lepod_core without " + ", ".join(sorted(dropped)),
             ".subckt lepod_core " + " ".join(ports)]
    lines += ["%s %s %s" % (name, " ".join(ties.get(net, net) for net in nets), cell)
              for name, nets, cell in kept]
    Path(path).write_text("\n".join(lines + [".ends lepod_core", ""]))


def split_core(path, top=TOP, cell_ports=PORTS):
    """Write lepod_core_split, whose instances each take their vdd from a pin of their own.

    The supply pins, vdd_<instance>, follow the core's own ports; returns their names in order.
    """
    ports, instances = core_statements(top)
    lines = []
    supplies = []
    for name, nets, cell in instances:
        pins = cell_ports.get(cell, "").split()
        if "vdd" in pins:
            if len(pins) != len(nets):
                raise ValueError("%s has %d nets, %s has %d ports" % (name, len(nets), cell,
                                                                      len(pins)))
            nets = list(nets)
            nets[pins.index("vdd")] = "vdd_" + name[1:]
            supplies.append("vdd_" + name[1:])
        lines.append("%s %s %s" % (name, " ".join(nets), cell))
    header = ["* lepod_core with a supply pin for each block",
              ".subckt lepod_core_split " + " ".join(ports + supplies)]
    Path(path).write_text("\n".join(header + lines + [".ends lepod_core_split", ""]))
    return supplies


def standins(path, keep, parameters=None):
    """Write the behavioural stand-ins of the leaves in keep, with the shared models.

    parameters maps a leaf to new defaults for the parameters on its .subckt lines.
    """
    parameters = parameters or {}
    if set(parameters) - set(keep):
        raise ValueError("parameters for leaves without stand-ins: "
                         + " ".join(sorted(set(parameters) - set(keep))))
    text = (ROOT / "spice" / "behavioural.sp").read_text()
    blocks = re.split(r"(?m)^(?=\* [^\n]*\n\.subckt )", text)
    chosen = [blocks[0]]
    for block in blocks[1:]:
        name = re.search(r"(?m)^\.subckt (\S+)", block).group(1)
        if name in keep:
            chosen.append(with_defaults(block, parameters.get(name, {})))
    Path(path).write_text("".join(chosen))


def with_defaults(block, values):
    # Rewrite name=value pairs on the .subckt line and its continuations
    header = re.match(r"(?s)(.*?^\.subckt [^\n]*\n(?:\+[^\n]*\n)*)", block, re.M).group(1)
    rest = block[len(header):]
    for name, value in values.items():
        header, found = re.subn(r"\b%s=\S+" % re.escape(name), "%s=%.9g" % (name, value), header)
        if not found:
            raise ValueError("stand-in has no parameter %s" % name)
    return header + rest


def without_subcircuits(source, target, names):
    """Copy a netlist without the named subcircuits, which stand-ins replace."""
    text = Path(source).read_text()
    for name in names:
        text, found = re.subn(r"(?ms)^\.subckt %s\b.*?^\.ends\b[^\n]*\n" % re.escape(name), "",
                              text)
        if not found:
            raise ValueError("no subcircuit %s in %s" % (name, source))
    Path(target).write_text(text)


def spiceinit(folder):
    # Give the run the kit's OSDI models
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(kit))
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, log_name):
    """Run ngspice in folder; return the analysis CPU seconds of each report, in order."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(Path(folder) / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (Path(folder) / log_name).read_text(errors="replace")
    failed = re.search(r"^(Error|ERROR)|fatal|aborted|timestep too small", text, re.M)
    if result.returncode != 0 or failed:
        raise RuntimeError("ngspice failed on %s (exit %d): %s" % (
            deck, result.returncode, failed.group(0) if failed else "see " + log_name))
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not cpu:
        raise RuntimeError("ngspice printed no analysis time in %s" % log_name)
    return [float(value) for value in cpu]


def device_counts(paths):
    """MOS devices in each subcircuit of the given netlists, counted through the hierarchy."""
    bodies = {}
    name = None
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                bodies[name] = []
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] == "x":
                model = next((word for word in reversed(words) if "=" not in word), "")
                bodies[name].append(model)

    def count(cell, seen=()):
        if cell in seen:
            raise ValueError("subcircuit %s contains itself" % cell)
        total = 0
        for model in bodies[cell]:
            if model in bodies:
                total += count(model, seen + (cell,))
            elif re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model):
                total += 1
        return total

    return {cell: count(cell) for cell in bodies}
