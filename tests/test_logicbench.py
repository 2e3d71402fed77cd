# Logic bench judgement

import re
from pathlib import Path

import numpy as np

from lepod import logicbench, logiccases
from lepod.plant import CNT_CYCLES

ROOT = Path(__file__).resolve().parent.parent


def records(fail=None, drop=None):
    result = {}
    for simulator, cases in logicbench.SIMULATORS.items():
        result[simulator] = [
            {"case": case, "simulator": simulator,
             "failures": ["wrong"] if (simulator, case) == fail else [],
             "figures": {"reset_unknowns": 0} if case == "reset_unknowns" else {}}
            for case in cases if (simulator, case) != drop]
    return result


def test_counts_failed_cases():
    assert logicbench.summarize(records()) == (0, 0, True)
    failures, unknowns, complete = logicbench.summarize(records(fail=("verilator", "trim_all")))
    assert (failures, unknowns, complete) == (1, 0, True)


def test_missing_case_is_incomplete():
    assert not logicbench.summarize(records(drop=("icarus", "edge_drift")))[2]
    assert not logicbench.summarize(records(drop=("icarus", "reset_unknowns")))[2]
    assert not logicbench.summarize({"icarus": records()["icarus"]})[2]


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench.logicsim.shutil, "which",
                        lambda tool: None if tool == "verilator" else "/bin/true")
    assert logicbench.main() == 1


def test_kvco_replay_within_15_percent():
    offsets = np.linspace(-40e6, 40e6, 1601)
    phases = np.linspace(0, logiccases.STAMP_S, 48, endpoint=False)
    for kvco in (85e6, 100e6, 120e6, 150e6, 200e6, 300e6, 500e6):
        error = logiccases.replay_kvco_error(kvco, offsets, phases)
        print("Kvco %3.0f MHz/V: worst error %.1f %%" % (kvco / 1e6, error * 100))
        assert error <= 0.15
    # The former 64-edge lag misses at the low end, so the replay finds the coherent windows
    assert logiccases.replay_kvco_error(85e6, offsets, phases, lag=64) > 0.15


def test_gm_limits_follow_the_window():
    source = (ROOT / "rtl" / "lepod_logic.sv").read_text()
    limits = tuple(int(re.search(r"GM_LIMIT_%d\s*=\s*(\d+)" % code, source).group(1))
                   for code in (3, 2, 1))
    assert limits == logiccases.GM_LIMITS
    assert "window_lag   <= 8'd%d;" % logiccases.KVCO_LAG in source
    f_lock = 7.5e9
    for limit, kvco in zip(limits, (200e6, 283e6, 400e6)):
        periods = 1 / (f_lock - 0.3 * kvco) - 1 / (f_lock + 0.3 * kvco)
        difference = logiccases.KVCO_PAIRS * logiccases.KVCO_LAG * CNT_CYCLES * periods / logiccases.STAMP_S
        assert limit == int(difference)
