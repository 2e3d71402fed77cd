# Cold start of the logic around the loop plant

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from lepod import logicsim
from lepod.plant import Parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold start of the RTL around the loop plant")
    parser.add_argument("--parameters", required=True, help="plant parameters (JSON)")
    parser.add_argument("--limit-us", type=float, default=80.0, help="simulated time limit")
    options = parser.parse_args(argv)

    # Check the parameters before the simulator starts
    path = Path(options.parameters).resolve()
    Parameters.load(path)
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lepod_coldstart_"))
    work = work / "coldstart"
    work.mkdir(parents=True, exist_ok=True)
    result_path = work / "result.json"
    result_path.unlink(missing_ok=True)
    print("cold start of %s in Icarus under %s" % (path.name, work), flush=True)
    logicsim.run("icarus", work, "lepod.coldstartcase",
                 extra_env={"LEPOD_PARAMETERS": str(path), "LEPOD_LIMIT_US": str(options.limit_us),
                            "LEPOD_COLDSTART_RESULT": str(result_path)})
    if not result_path.exists():
        print("cold start: the simulation left no result")
        return 1
    result = json.loads(result_path.read_text())
    if not result["locked"]:
        print("cold start: no lock within %.0f us (state %s, %d restarts, %s)"
              % (options.limit_us, result["state"], result["restarts"], result["reason"]))
        return 1
    print("lock_time_us = %.3f" % result["lock_time_us"])
    print("handoff_us = %.3f" % result["handoff_us"])
    print("handoff_error_mhz = %.4f" % (result["handoff_error_hz"] / 1e6))
    if result["trim_done_us"] is not None:
        print("trim_done_us = %.3f" % result["trim_done_us"])
    print("last_change_us = %.3f" % result["last_change_us"])
    for name in ("band", "gm", "trim", "sel"):
        print("%s = %d" % (name, result[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
