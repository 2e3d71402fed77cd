# Logic bench in Icarus and Verilator

import json
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lepod import logicsim

CASES = ["normal_cold_start", "handoff_slow", "handoff_fast", "tie_above", "tie_below",
         "band_step", "kvco_low", "kvco_high", "kvco_min", "kvco_max", "edge_drift",
         "offset_above", "offset_below", "divider_silent", "divider_slow", "trim_impossible",
         "trim_hold_only", "trim_low_end", "trim_top_end", "trim_all", "trim_slow_code",
         "trim_fast_code", "divider_fault_in_run",
         "lock_lost_in_run", "register_overrides"]
SIMULATORS = {"icarus": CASES + ["reset_unknowns"], "verilator": CASES}


def run_simulator(simulator, work):
    results = Path(work) / ("results_%s.jsonl" % simulator)
    results.unlink(missing_ok=True)
    try:
        logicsim.run(simulator, work, "lepod.logiccases",
                     extra_env={"LEPOD_LOGIC_RESULTS": str(results)})
    except BaseException as error:
        # The runner may exit rather than raise when a simulator dies
        raise RuntimeError("%s stopped: %r" % (simulator, error)) from None
    if not results.exists():
        return []
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def summarize(records):
    """Count failed cases; a case with no result means that its simulator stopped."""
    failures = 0
    reset_unknowns = None
    complete = True
    for simulator, expected in SIMULATORS.items():
        found = {record["case"]: record for record in records.get(simulator, [])}
        for case in expected:
            record = found.get(case)
            if record is None:
                print("%-10s %-22s no result" % (simulator, case))
                complete = False
                continue
            verdict = "FAIL " + "; ".join(record["failures"]) if record["failures"] else "pass"
            print("%-10s %-22s %s" % (simulator, case, verdict))
            failures += bool(record["failures"])
            if case == "reset_unknowns":
                reset_unknowns = record["figures"]["reset_unknowns"]
    return failures, reset_unknowns, complete and reset_unknowns is not None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lepod_logic_"))
    work.mkdir(parents=True, exist_ok=True)
    broken = False
    for simulator in SIMULATORS:
        missing = logicsim.missing_tools(simulator)
        if missing:
            print("%s: missing %s" % (simulator, ", ".join(missing)))
            broken = True
    if broken:
        return 1

    # Run both simulators side by side
    print("running the logic bench in %s under %s" % (", ".join(SIMULATORS), work), flush=True)
    records = {}
    with ProcessPoolExecutor(max_workers=len(SIMULATORS)) as pool:
        futures = {name: pool.submit(run_simulator, name, str(work)) for name in SIMULATORS}
        for name, future in futures.items():
            try:
                records[name] = future.result()
            except Exception as error:
                print("%s: simulation failed: %s" % (name, error))
                records[name] = []
                broken = True

    failures, reset_unknowns, complete = summarize(records)
    broken |= not complete
    if broken or reset_unknowns is None:
        print("logic bench incomplete: see the logs in %s" % work)
        return 1
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % reset_unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
