# Loop deck writer and runner

import pytest

from lepod import deck


def test_codes_reach_their_pins_msb_first():
    nets = dict(zip(deck.CONTROLS, deck.control_nets(band=8, trim=3, gm=2)))
    assert [nets[name] for name in ("band3", "band2", "band1", "band0")] == ["vdd", "0", "0", "0"]
    assert [nets[name] for name in ("trim2", "trim1", "trim0")] == ["0", "vdd", "vdd"]
    assert [nets[name] for name in ("gm1", "gm0")] == ["vdd", "0"]


def test_locked_state_has_pump_off_and_sampling_loop_on():
    nets = dict(zip(deck.CONTROLS, deck.control_nets(0, 0, 0)))
    assert nets["en_cp"] == "0" and nets["en_gm"] == "vdd" and nets["sel"] == "0"
    assert nets["hold1"] == "0" and nets["hold0"] == "0"


def test_override_opens_the_loop():
    nets = dict(zip(deck.CONTROLS, deck.control_nets(0, 0, 0, {"en_gm": 0})))
    assert nets["en_gm"] == "0"


def test_pauses_report_then_resume(tmp_path):
    path = tmp_path / "loop.sp"
    deck.write_deck(path, [], 1.2, 8, 3, 1, 6e-9, 30e-9, "loop.raw", {"xcore.vctrl": 0.5},
                    pauses=(6e-9, 26e-9))
    lines = path.read_text().splitlines()
    control = lines[lines.index(".control"):]
    assert control.count("rusage all") == 3
    assert control.count("resume") == 2
    assert sum(line.startswith("tran ") for line in control) == 1
    assert control.index("stop when time > 6e-09") < control.index("stop when time > 2.6e-08")


def test_failed_run_raises(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("broken deck\nx1 a b missing_subcircuit\n.end\n")
    print("running ngspice on a deck that must fail")
    with pytest.raises(RuntimeError):
        deck.run(path, tmp_path, "bad.log")


def test_run_returns_each_cpu_report(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text("rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".control\nset num_threads=1\nstop when time > 10n\ntran 0.1n 20n\n"
                    "rusage all\ndelete all\nresume\nrusage all\n.endc\n.end\n")
    print("running ngspice on an RC deck with one pause")
    times = deck.run(path, tmp_path, "rc.log")
    assert len(times) == 2
    assert 0 <= times[0] <= times[1]


# Stand-ins

def test_standin_defaults_are_rewritten(tmp_path):
    path = tmp_path / "standins.sp"
    deck.standins(path, ["vco", "lpf"], {"vco": {"kvco": 250e6, "common": 0.55}})
    written = path.read_text()
    original = (deck.ROOT / "spice" / "behavioural.sp").read_text()

    # Compare the continuation line token by token
    line = next(row for row in written.splitlines() if row.startswith("+") and "kvco=" in row)
    before = next(row for row in original.splitlines() if row.startswith("+") and "kvco=" in row)
    changed = {"kvco": "kvco=250000000", "common": "common=0.55"}
    expected = [changed.get(token.split("=")[0], token) for token in before.split()]
    print("vco defaults: %s" % line)
    assert line.split() == expected
    assert line != before

    # The stand-in tunes through its own network, whose values are rewritten as the others
    assert "kvco*(v(vtune)-0.6)" in written
    assert "rtune vctrl vtune {tuning_r}" in written
    tuned = tmp_path / "tuned.sp"
    deck.standins(tuned, ["vco"], {"vco": {"tuning_r": 1234.0, "tuning_c": 0.6e-12}})
    assert "tuning_r=1234 tuning_c=6e-13" in tuned.read_text()
    assert ".subckt lpf " in written and ".subckt gmcell " not in written
    assert ".model sb_switch " in written

    with pytest.raises(ValueError):
        deck.standins(tmp_path / "unknown.sp", ["vco"], {"vco": {"gain": 1.0}})


def test_defaults_stay_on_the_header():
    block = ("* filter\n.subckt filt a b c=1p\n+ r=1k\nc1 a b c=2p\nr1 a b r=5k\n.ends filt\n")

    rewritten = deck.with_defaults(block, {"c": 3e-12, "r": 2e3})

    assert rewritten == ("* filter\n.subckt filt a b c=3e-12\n+ r=2000\nc1 a b c=2p\n"
                         "r1 a b r=5k\n.ends filt\n")
    with pytest.raises(ValueError):
        deck.with_defaults(block, {"l": 1e-9})


# Subcircuit removal

NETLIST = """* synthetic netlist
.subckt alpha a b
r1 a b 1k
.ends
.subckt beta a b
r1 a b 2k
.ends beta
.subckt gamma a b
c1 a b 1p
.ends
x1 n1 0 beta
x2 n1 0 gamma
.end
"""


@pytest.mark.parametrize("names, kept", [
    (["alpha", "beta"], ["gamma"]),
    (["gamma"], ["alpha", "beta"]),
    (["beta", "gamma"], ["alpha"]),
], ids=["bare-and-named", "bare-last", "named-and-bare"])
def test_named_subcircuits_are_removed(tmp_path, names, kept):
    source = tmp_path / "full.sp"
    target = tmp_path / "cut.sp"
    source.write_text(NETLIST)

    deck.without_subcircuits(source, target, names)
    text = target.read_text()
    print("removed %s, kept %s" % (", ".join(names), ", ".join(kept)))

    for name in names:
        assert ".subckt %s " % name not in text
    for name in kept:
        assert ".subckt %s " % name in text
    assert text.count(".ends") == len(kept)
    assert "x1 n1 0 beta\nx2 n1 0 gamma\n.end\n" in text
    assert source.read_text() == NETLIST


def test_missing_subcircuit_raises(tmp_path):
    source = tmp_path / "full.sp"
    source.write_text(NETLIST)

    with pytest.raises(ValueError):
        deck.without_subcircuits(source, tmp_path / "cut.sp", ["delta"])
    with pytest.raises(ValueError):
        deck.without_subcircuits(source, tmp_path / "cut.sp", ["gam"])


def test_device_counts_follow_the_hierarchy(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(
        "* hierarchy\n"
        ".subckt inv a y vdd vss\n"
        "XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
        "XMn y a vss vss sg13_lv_nmos w=0.5u\n+ l=0.13u\n"
        "XR1 a vss vss rppd w=1u l=1u\n"
        ".ends\n"
        ".subckt chain a y vdd vss\n"
        "x1 a b vdd vss inv\n"
        "x2 b y vdd vss inv\n"
        "XMc y vss vss vss sg13_hv_nmos w=1u l=0.45u\n"
        "c1 y vss 1f\n"
        ".ends chain\n")

    print("counting MOS devices through two levels")
    counts = deck.device_counts([path])

    assert counts == {"inv": 2, "chain": 5}


def test_device_counts_reject_a_loop(tmp_path):
    path = tmp_path / "loop.sp"
    path.write_text(".subckt ring a\nx1 a ring\n.ends\n")

    with pytest.raises(ValueError):
        deck.device_counts([path])


# Cut and split copies of the top level

TOP = """* test top
.subckt lepod_core vdd vss ref up_out
+ en
* bias
xbias en ib vdd vss bias
xpfd ref ref up dn en vdd vss pfd
xcp up dn en vctrl ib vdd vss cp
xlpf vctrl vmid vlo vhi h1 h0 vdd vss lpf
xcoil vctrl vss vss osc_coil
.ends lepod_core
"""


def test_partial_core_drops_instances_and_ties_their_nets(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP)

    deck.partial_core(tmp_path / "cut.sp", {"xpfd"}, {"up": "vss", "dn": "vss"}, top)
    lines = (tmp_path / "cut.sp").read_text().splitlines()
    print("\n".join(lines))

    assert lines[1] == ".subckt lepod_core vdd vss ref up_out en"
    assert not any(line.startswith("xpfd") for line in lines)
    assert "xcp vss vss en vctrl ib vdd vss cp" in lines
    assert "xbias en ib vdd vss bias" in lines
    assert lines[-1] == ".ends lepod_core"
    with pytest.raises(ValueError):
        deck.partial_core(tmp_path / "cut.sp", {"xpfd", "xmissing"}, {}, top)
    with pytest.raises(ValueError):
        deck.partial_core(tmp_path / "cut.sp", {"xpfd"}, {"fb": "vss"}, top)


def test_split_core_gives_each_block_its_own_supply_pin(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP)

    ports = {"bias": "en ib vdd vss", "pfd": "ref fb up dn en vdd vss",
             "cp": "up dn en vctrl ib vdd vss", "lpf": "vctrl vmid vlo vhi hold1 hold0 vdd vss"}
    supplies = deck.split_core(tmp_path / "split.sp", top, ports)
    lines = (tmp_path / "split.sp").read_text().splitlines()
    print("\n".join(lines))

    assert supplies == ["vdd_bias", "vdd_pfd", "vdd_cp", "vdd_lpf"]
    assert lines[1] == (".subckt lepod_core_split vdd vss ref up_out en "
                        "vdd_bias vdd_pfd vdd_cp vdd_lpf")
    assert "xbias en ib vdd_bias vss bias" in lines
    assert "xcp up dn en vctrl ib vdd_cp vss cp" in lines
    assert "xlpf vctrl vmid vlo vhi h1 h0 vdd_lpf vss lpf" in lines
    assert "xcoil vctrl vss vss osc_coil" in lines


def test_split_core_of_the_project_covers_every_supplied_leaf(tmp_path):
    supplies = deck.split_core(tmp_path / "split.sp")
    from lepod.ports import PORTS
    supplied = [cell for cell, ports in PORTS.items() if "vdd" in ports.split()]
    print("supply pins: " + " ".join(supplies))
    assert sorted(net[4:] for net in supplies) == sorted(supplied)


def test_ripple_and_extra_lines_reach_the_deck(tmp_path):
    path = tmp_path / "ripple.sp"
    deck.write_deck(path, [], 1.2, 8, 3, 1, 6e-9, 30e-9, "ripple.raw", {"xcore.vctrl": 0.5},
                    top=tmp_path / "core.sp", core="lepod_core_split",
                    core_nets=("vdd_vco",), supply="sin(1.2 0.01 2.5e+08 2e-08 0 0)",
                    extra=["vsense_vco vdd vdd_vco 0"])
    lines = path.read_text().splitlines()
    assert "vdd vdd 0 sin(1.2 0.01 2.5e+08 2e-08 0 0)" in lines
    assert "vbuf vddbuf 0 sin(1.2 0.01 2.5e+08 2e-08 0 0)" in lines
    assert ".include %s" % (tmp_path / "core.sp") in lines
    assert "vsense_vco vdd vdd_vco 0" in lines
    core = next(line for line in lines if line.startswith("xcore "))
    assert core.endswith(" clk125 cnt low high vdd_vco lepod_core_split")


def test_control_follows_a_named_net():
    nets = deck.control_nets(8, 3, 1, {"en_gm": "en_gm_drive"})
    assert nets[deck.CONTROLS.index("en_gm")] == "en_gm_drive"
    assert nets[deck.CONTROLS.index("en_vco")] == "vdd"


def test_reference_steps_from_its_edge():
    text = deck.reference_pwl(1.2, 1e-9, 9e-9, step_from=5e-9, step=10e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    rising = [times[k] for k in range(1, len(times)) if levels[k] == 1.2 and levels[k - 1] == 0]
    print("rising edges end at", rising)
    assert rising == pytest.approx([1.1e-9, 5.11e-9], abs=1e-15)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert max(levels) == 1.2 and min(levels) == 0


def test_reference_without_a_step_is_periodic():
    text = deck.reference_pwl(1.2, 2e-9, 14e-9)
    values = [float(word) for word in text[4:-1].split()]
    starts = [values[k] for k in range(2, len(values), 8)]
    assert starts == pytest.approx([2e-9, 6e-9, 10e-9], abs=1e-15)
