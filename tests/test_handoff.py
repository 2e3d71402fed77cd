# Helper settling and the hand-off wait

import re
from pathlib import Path

import pytest

from lepod.handoff import CLASS_KVCO, settle_cycles, slowest_parameters, worst_settle
from lepod.plant import Parameters

ROOT = Path(__file__).resolve().parent.parent
BASE = Parameters.load(ROOT / "tests" / "cases" / "logic_nominal.json")


def rtl_waits():
    text = (ROOT / "rtl" / "lepod_logic.sv").read_text()
    found = dict(re.findall(r"parameter int FLOCK_WAIT_(\d)\s*=\s*(\d+)", text))
    return [int(found[str(index)]) for index in range(len(CLASS_KVCO))]


def test_settling_slows_with_kvco():
    print("helper settling at 400, 200 and 100 MHz/V, lock at vwlo")
    times = [settle_cycles(slowest_parameters(BASE, kvco, BASE.vwlo)) for kvco in (400e6, 200e6, 100e6)]
    print("  ", times)
    assert times[0] < times[1] < times[2]
    # Settling goes roughly as one over Kvco
    assert 2.5 < times[2] / times[0] < 5


def test_tighter_tolerance_takes_longer():
    print("0.2 MHz against 1 MHz at 200 MHz/V")
    params = slowest_parameters(BASE, 200e6, BASE.vwlo)
    assert settle_cycles(params, tolerance_hz=1e6) < settle_cycles(params)


@pytest.mark.parametrize("index", range(len(CLASS_KVCO)))
def test_rtl_wait_covers_slowest_helper(index):
    wait = rtl_waits()[index]
    kvco = CLASS_KVCO[index]
    worst = worst_settle(BASE, kvco)
    print("class %d from %.0f MHz/V: wait %d, settling %s clk125 cycles" % (index, kvco / 1e6, wait, worst))
    assert worst is not None
    assert worst <= wait <= 1.5 * worst
