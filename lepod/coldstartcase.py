# Cold start under cocotb

import json
import os

import cocotb

from lepod.logicloop import Loop
from lepod.plant import Parameters

SETTLED_US = 5.0


@cocotb.test()
async def cold_start(dut):
    params = Parameters.load(os.environ["LEPOD_PARAMETERS"])
    limit_us = float(os.environ.get("LEPOD_LIMIT_US", "80"))
    loop = Loop(dut, params)
    await loop.start()
    await loop.run(seconds=limit_us * 1e-6,
                   until=lambda l: l.status.state in ("qualify", "trim", "run")
                   and l.settled_for_us() >= SETTLED_US)
    locked = loop.status.state in ("qualify", "trim", "run") and loop.settled_for_us() >= SETTLED_US
    result = {
        "locked": locked,
        "lock_time_us": loop.lock_time_us() if locked else None,
        "handoff_us": loop.us(loop.handoff_ps) if loop.handoff_ps is not None else None,
        "band": loop.controls.band,
        "gm": loop.controls.gm,
        "restarts": loop.max_restarts,
        "state": loop.status.state,
    }
    with open(os.environ["LEPOD_COLDSTART_RESULT"], "w") as handle:
        json.dump(result, handle)
