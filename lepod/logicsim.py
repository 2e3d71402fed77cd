# Build and run the logic under cocotb

import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["lepod_cnt_sampler.sv", "lepod_window.sv", "lepod_lock_detect.sv", "lepod_logic.sv"]
TOOLS = {"icarus": ["iverilog", "vvp"], "verilator": ["verilator"]}


def missing_tools(simulator):
    return [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]


def run(simulator, work, test_module, testcase=None, extra_env=None):
    """Build the RTL for one simulator and run a cocotb module; return the results file."""
    from cocotb_tools.runner import get_runner

    missing = missing_tools(simulator)
    if missing:
        raise RuntimeError("%s: missing %s" % (simulator, ", ".join(missing)))
    work = Path(work)
    build = work / ("build_" + simulator)
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner(simulator)
    arguments = ["--timescale", "1ps/1ps", "-Wno-fatal"] if simulator == "verilator" else []
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="lepod_logic",
                 build_dir=build, timescale=("1ps", "1ps"), build_args=arguments, always=True,
                 log_file=work / ("build_%s.log" % simulator))
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "LEPOD_SIMULATOR": simulator}
    environment.update(extra_env or {})
    return runner.test(test_module=test_module, hdl_toplevel="lepod_logic", build_dir=build,
                       test_dir=build, testcase=testcase, extra_env=environment,
                       timescale=("1ps", "1ps"), log_file=work / ("test_%s.log" % simulator))
