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
