# Logic bench judgement

from lepod import logicbench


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
