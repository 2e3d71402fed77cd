# Cold start under cocotb

import json
import os

import cocotb

from lepod.logicloop import Loop
from lepod.plant import Parameters

LOCKED_STATES = ("qualify", "run")


def finished(loop):
    """Locked state, trim search over and the phase settled after the last change."""
    trimmed = loop.state_left_us("trim") is not None or loop.status.trim_fail
    return loop.status.state in LOCKED_STATES and trimmed and loop.settled_for_us() > 0


@cocotb.test()
async def cold_start(dut):
    params = Parameters.load(os.environ["LEPOD_PARAMETERS"])
    limit_us = float(os.environ.get("LEPOD_LIMIT_US", "80"))
    loop = Loop(dut, params)
    await loop.start()
    await loop.run(seconds=limit_us * 1e-6, until=finished)

    # Judge the whole record once more at its end
    judged = loop.judge(fresh=True)
    lock_time = loop.lock_time_us(fresh=True)
    locked = finished(loop) and lock_time is not None
    result = {
        "locked": locked,
        "lock_time_us": lock_time if locked else None,
        "handoff_us": loop.us(loop.handoff_ps) if loop.handoff_ps is not None else None,
        "trim_done_us": loop.state_left_us("trim"),
        "handoff_error_hz": loop.handoff_error_hz,
        "last_change_us": loop.changes_s[-1] * 1e6 if loop.changes_s else None,
        "reason": judged.reason if judged is not None else "no judgement",
        "band": loop.controls.band,
        "gm": loop.controls.gm,
        "trim": loop.controls.trim,
        "sel": loop.controls.sel,
        "restarts": loop.max_restarts,
        "state": loop.status.state,
    }
    with open(os.environ["LEPOD_COLDSTART_RESULT"], "w") as handle:
        json.dump(result, handle)
