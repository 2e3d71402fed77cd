# Trim start tests

import re

import numpy as np
import pytest

from lepod import modelbench

STEP = 2e-12
TANK = 7.5e9


class FakeBench:
    def __init__(self, folder):
        self.folder = folder
        self.includes = ["corner.spice", "cells.spice"]
        self.vdd = 1.2
        self.ran = []

    def path(self, name):
        return self.folder / name

    def run(self, name):
        self.ran.append(name)
        return {}


def run_of(divides):
    # Tank at TANK; the divider either holds half of it or dies away from its kick
    time = np.arange(0, modelbench.TRIM_STOP, STEP)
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
    assert len(runs) == modelbench.TRIM_CODES
    for code, index in enumerate(runs):
        levels = {}
        for line in lines[:index]:
            found = re.match(r"alter vtrim(\d) dc = (\S+)", line)
            if found:
                levels[int(found.group(1))] = float(found.group(2))
        assert [levels[bit] > 0.6 for bit in range(3)] == [bool((code >> bit) & 1)
                                                          for bit in range(3)]
        assert lines[index + 1].startswith("write trim_start.raw")
    assert any(line.startswith("istartdiv dp dn pulse") for line in lines)


def test_codes_judged_from_their_own_start(tmp_path, monkeypatch):
    print("codes that start divide, codes whose kick dies away do not")
    starting = [True] * 5 + [False] * 3
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: [run_of(ok) for ok in starting])
    bench = FakeBench(tmp_path)
    dividing, runs, windows = modelbench.trim_codes(bench, 8, 0.5)
    assert bench.ran == ["trim_start"]
    assert dividing == starting
    assert len(runs) == len(windows) == modelbench.TRIM_CODES
    assert modelbench.choose_trim(dividing) == 3


def test_missing_runs_fail(tmp_path, monkeypatch):
    print("a start deck that wrote fewer runs than codes fails")
    monkeypatch.setattr(modelbench, "read_plots", lambda raw: [run_of(True)] * 7)
    with pytest.raises(SystemExit):
        modelbench.trim_codes(FakeBench(tmp_path), 8, 0.5)
