# Trim start tests

import re

import numpy as np
import pytest

from lepod import modelbench
from lepod.measure import MeasureError

STEP = 2e-12
TANK = 7.5e9


class FakeBench(modelbench.Bench):
    def __init__(self, folder, stopped=()):
        self.folder = folder
        self.includes = ["corner.spice", "cells.spice"]
        self.vdd = 1.2
        self.ran = []
        self.stopped = list(stopped)

    def run(self, name):
        self.ran.append(name)
        return {"stopped%d" % code: float(early) for code, early in enumerate(self.stopped)}


def run_of(divides, stop=modelbench.TRIM_STOP):
    # Tank at TANK; the divider either holds half of it or dies away from its kick
    time = np.arange(0, stop, STEP)
    tank = 0.5 * np.sin(2 * np.pi * TANK * time)
    swing = 0.4 if divides else 0.4 * np.exp(-time / 1e-9)
    divided = swing * np.sin(np.pi * TANK * time)
    return {"time": time, "v(tp)": tank, "v(tn)": -tank, "v(dp)": divided, "v(dn)": -divided}


def test_every_code_starts_on_its_own(tmp_path):
    print("the start deck sets each code before its own run and writes every run")
    path = tmp_path / "trim_start.sp"
    modelbench.start_deck(path, ["corner.spice"], 1.2, 8, 0.5, 12e-9, "trim_start.raw")
    lines = path.read_text().splitlines()
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    writes = [k for k, line in enumerate(lines) if line.startswith("write trim_start.raw")]
    assert len(runs) == len(writes) == modelbench.TRIM_CODES
    for code, (index, write) in enumerate(zip(runs, writes)):
        levels = {}
        for line in lines[:index]:
            found = re.match(r"alter vtrim(\d) dc = (\S+)", line)
            if found:
                levels[int(found.group(1))] = float(found.group(2))
        assert [levels[bit] > 0.6 for bit in range(3)] == [bool((code >> bit) & 1)
                                                          for bit in range(3)]
        assert index < write < (runs[code + 1] if code + 1 < len(runs) else len(lines))
        assert "echo result stopped%d 1" % code in lines[index:write]
        assert "echo result stopped%d 0" % code in lines[index:write]
    assert any(line.startswith("istartdiv dp dn pulse") for line in lines)


def test_start_deck_stops_at_the_check(tmp_path):
    print("each run stops 4 output periods after 6 ns unless its divider swings 0.4 V")
    path = tmp_path / "trim_start.sp"
    modelbench.start_deck(path, ["corner.spice"], 1.2, 8, 0.5, 12e-9, "trim_start.raw")
    text = path.read_text()
    check = 6e-9 + 4 * 2 / 7.5e9
    assert modelbench.TRIM_CHECK == pytest.approx(check)
    stops = re.findall(r"^stop when time > (\S+)$", text, re.M)
    assert [float(value) for value in stops] == pytest.approx([check] * modelbench.TRIM_CODES)
    measures = re.findall(r"^meas tran early pp difference from=(\S+) to=(\S+)$", text, re.M)
    assert [float(value) for pair in measures for value in pair] == pytest.approx(
        [6e-9, check] * modelbench.TRIM_CODES)
    assert text.count("if early lt 0.4\n") == modelbench.TRIM_CODES
    assert text.count("\nresume\n") == modelbench.TRIM_CODES


@pytest.mark.parametrize("starting", [[True] * 5 + [False] * 3, [False] * 3 + [True] * 5])
def test_codes_judged_from_their_own_start(tmp_path, monkeypatch, starting):
    print("codes that start divide, codes whose kick dies away stop early and do not")
    runs = [run_of(True) if ok else run_of(False, modelbench.TRIM_CHECK + 2 * STEP)
            for ok in starting]
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: runs)
    bench = FakeBench(tmp_path, [not ok for ok in starting])
    dividing, kept, windows = modelbench.trim_codes(bench, 8, 0.5)
    assert bench.ran == ["trim_start"]
    assert dividing == starting
    assert len(kept) == modelbench.TRIM_CODES
    for ok, window in zip(starting, windows):
        if ok:
            assert window == modelbench.TRIM_STOP
        else:
            assert modelbench.TRIM_CHECK < window < modelbench.TRIM_CHECK + 3 * STEP
    assert modelbench.choose_trim(dividing) == (3 if starting[0] else 4)


def test_whole_runs_judged_as_before(tmp_path, monkeypatch):
    print("runs that went on to 12 ns are judged over every cycle, dividing or not")
    starting = [False, True, True, True, False, False, False, False]
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: [run_of(ok) for ok in starting])
    dividing, _, windows = modelbench.trim_codes(FakeBench(tmp_path, [False] * 8), 8, 0.5)
    assert dividing == starting
    assert windows == [modelbench.TRIM_STOP] * modelbench.TRIM_CODES
    assert modelbench.choose_trim(dividing) == 2


def test_stopped_run_that_swings_fails(tmp_path, monkeypatch):
    print("a run marked stopped whose divider swings is not taken as a code that fails")
    runs = [run_of(True, modelbench.TRIM_CHECK + 2 * STEP)] + [run_of(True)] * 7
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: runs)
    with pytest.raises(MeasureError):
        modelbench.trim_codes(FakeBench(tmp_path, [True] + [False] * 7), 8, 0.5)


def test_stopped_run_short_of_the_check_fails(tmp_path, monkeypatch):
    runs = [run_of(False, modelbench.TRIM_CHECK - 20 * STEP)] + [run_of(True)] * 7
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: runs)
    with pytest.raises(MeasureError):
        modelbench.trim_codes(FakeBench(tmp_path, [True] + [False] * 7), 8, 0.5)


def test_missing_stop_flag_fails(tmp_path, monkeypatch):
    print("a start deck that did not say whether a run stopped fails")
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: [run_of(True)] * 8)
    with pytest.raises(SystemExit):
        modelbench.trim_codes(FakeBench(tmp_path, [False] * 7), 8, 0.5)


def test_missing_runs_fail(tmp_path, monkeypatch):
    print("a start deck that wrote fewer runs than codes fails")
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: [run_of(True)] * 7)
    with pytest.raises(SystemExit):
        modelbench.trim_codes(FakeBench(tmp_path, [False] * 8), 8, 0.5)
