# Logic bench cases under cocotb

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from lepod.logicloop import (OUTPUTS, REG_CONTROL, REG_DIVIDES, REG_FORCE, REG_KVCO,
                             REG_LOCK_CYCLES, REG_SETTING, Loop)
from lepod.plant import CNT_CYCLES, Parameters
from lepod.trimjudge import kept_from_runs as expected_trim, longest_run

HOLD_IN_HZ = 0.66e6
CASES = Path(os.environ.get("LEPOD_CASES", Path(__file__).resolve().parent.parent / "tests" / "cases"))
RESULTS = os.environ.get("LEPOD_LOGIC_RESULTS")
SHORT_LOCK_CYCLES = 512
LOCK_TIME_LIMIT_US = 30.0

# Kvco window: 16 pairs 176 edges apart, stamps in 4 ns
KVCO_PAIRS = 16
KVCO_LAG = 176
STAMP_S = 4e-9
GM_LIMITS = (360, 510, 721)
KVCO_STARTS = (0.0, 61.3, 127.9, 203.6)


def parameters(name, **changes):
    data = json.loads((CASES / ("logic_%s.json" % name)).read_text())
    data.update(changes)
    return Parameters.from_dict(data)


def record(case, failures, loop=None, **figures):
    if failures and loop is not None:
        trace(loop)
    simulator = os.environ.get("LEPOD_SIMULATOR", cocotb.SIM_NAME)
    for failure in failures:
        cocotb.log.error("%s: %s", case, failure)
    cocotb.log.info("%s: %s %s", case, "pass" if not failures else "FAIL", figures)
    if RESULTS:
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": case, "simulator": simulator,
                                     "failures": failures, "figures": figures}) + "\n")
    assert not failures, "; ".join(failures)


def replay_kvco_error(kvco_hz_per_v, offsets_hz, phases_s, pairs=KVCO_PAIRS, lag=KVCO_LAG,
                      f_lock_hz=7.5e9, span_v=0.6):
    """Worst Kvco error of the windows on ideal cnt edges, over band offsets and window phases."""
    weights = np.zeros(lag + pairs)
    weights[:pairs] = -1
    weights[lag:] = 1
    edges = np.arange(lag + pairs)
    phases = np.asarray(phases_s)[None, :, None]
    worst = 0.0
    for chunk in np.array_split(np.asarray(offsets_hz, dtype=float), max(1, len(offsets_hz) // 100)):
        f_low = f_lock_hz + chunk - kvco_hz_per_v * span_v / 2
        f_high = f_lock_hz + chunk + kvco_hz_per_v * span_v / 2
        sums = []
        for frequency in (f_low, f_high):
            # Each edge is stamped by the first clk125 edge, rising or falling, at or after it
            times = phases + edges[None, None, :] * (CNT_CYCLES / frequency)[:, None, None]
            sums.append(np.ceil(times / STAMP_S) @ weights)
        difference = sums[0][:, :, None] - sums[1][:, None, :]
        scale = STAMP_S * f_low * f_high / (pairs * lag * CNT_CYCLES * span_v)
        kvco = difference * scale[:, None, None]
        worst = max(worst, float(np.abs(kvco / kvco_hz_per_v - 1).max()))
    return worst


def expected_gm(difference):
    for code, limit in zip((3, 2, 1), GM_LIMITS):
        if difference < limit:
            return code
    return 0


def check(failures, condition, text):
    if not condition:
        failures.append(text)


def in_run(loop):
    return loop.status.state == "run"


def trace(loop):
    for time_us, state, word in loop.history:
        cocotb.log.info("  %8.3f us  %-8s %04x", time_us, state, word)


async def cold_start(dut, params, limit_us, until=None, lock_cycles=None, **options):
    loop = Loop(dut, params, **options)
    await loop.start()
    loop.setup_failures = []
    if lock_cycles is not None:
        loop.write(REG_LOCK_CYCLES, lock_cycles)
        written = await loop.read(REG_LOCK_CYCLES)
        if written != lock_cycles:
            loop.setup_failures.append("lock_cycles reads %d after writing %d" % (written, lock_cycles))
    await loop.run(seconds=limit_us * 1e-6, until=until)
    return loop


def lock_checks(loop, failures, limit_us=LOCK_TIME_LIMIT_US):
    lock_time = loop.lock_time_us()
    check(failures, lock_time is not None, "phase error never settled within 1 ps")
    if lock_time is not None:
        check(failures, lock_time <= limit_us, "lock time %.2f us over %.0f us" % (lock_time, limit_us))
    check(failures, not loop.ever_lol, "lol set")
    check(failures, loop.max_restarts == 0, "%d restarts" % loop.max_restarts)
    return lock_time


@cocotb.test()
async def normal_cold_start(dut):
    params = parameters("nominal")
    loop = await cold_start(dut, params, 140, until=lambda l: in_run(l) and l.settled_for_us() > 2)
    failures = []
    lock_time = lock_checks(loop, failures)
    status = loop.status
    controls = loop.controls
    trim, edge = expected_trim(params.dividing_trim_codes)
    check(failures, status.state == "run", "ends in %s, not run" % status.state)
    check(failures, status.lock, "lock not set")
    check(failures, controls.sel == 1, "sel is %d after trim" % controls.sel)
    check(failures, controls.trim == trim, "trim %d, expected %d" % (controls.trim, trim))
    check(failures, status.trim_edge == edge, "trim_edge %d" % status.trim_edge)
    check(failures, not status.trim_fail, "trim_fail set")
    vctrl = loop.plant.v2
    check(failures, params.vwlo <= vctrl <= params.vwhi, "vctrl %.3f V outside the window" % vctrl)
    record("normal_cold_start", failures, loop=loop, lock_time_us=lock_time, band=controls.band,
           gm=controls.gm, trim=controls.trim)


async def band_tie(dut, name, stepped=None):
    params = parameters(name)
    failures = []
    outcomes = []
    for start in (0.0, 80.3, 161.7):
        loop = await cold_start(dut, params, 45, start_cycles=start,
                                until=lambda l: l.status.state == "qualify" and l.settled_for_us() > 3)
        lock_time = lock_checks(loop, failures)
        check(failures, loop.controls.band == 8, "band %d, expected 8" % loop.controls.band)
        vctrl = loop.plant.v2
        check(failures, params.vwlo <= vctrl <= params.vwhi, "vctrl %.3f V outside the window" % vctrl)
        outcomes.append((start, lock_time, loop.status.stepped))
    if stepped:
        check(failures, any(outcome[2] for outcome in outcomes), "the band never stepped")
    record(name, failures, loop=loop, outcomes=outcomes)


async def handoff_case(dut, name):
    params = parameters(name)
    failures = []
    outcomes = []
    for start in (0.0, 101.7):
        loop = await cold_start(dut, params, 60, start_cycles=start,
                                until=lambda l: l.settled_for_us() > 1)
        lock_time = lock_checks(loop, failures)
        error = loop.handoff_error_hz
        check(failures, error is not None, "start %.1f: no hand-off" % start)
        if error is not None:
            check(failures, abs(error) <= HOLD_IN_HZ / 2, "start %.1f: hand-off %.3f MHz off, "
                  "past half the hold-in" % (start, error / 1e6))
        check(failures, loop.status.state in ("qualify", "run"),
              "start %.1f: ends in %s" % (start, loop.status.state))
        check(failures, loop.controls.sel == 1, "start %.1f: sel is 0" % start)
        outcomes.append((start, lock_time, None if error is None else round(error / 1e6, 4)))
    record(name, failures, loop=loop, outcomes=outcomes)


@cocotb.test()
async def handoff_slow(dut):
    await handoff_case(dut, "handoff_slow")


@cocotb.test()
async def handoff_fast(dut):
    await handoff_case(dut, "handoff_fast")


@cocotb.test()
async def band_tie_above(dut):
    await band_tie(dut, "tie_above")


@cocotb.test()
async def band_tie_below(dut):
    await band_tie(dut, "tie_below")


@cocotb.test()
async def band_step(dut):
    await band_tie(dut, "band_step", stepped=True)


async def kvco_case(dut, name, starts=KVCO_STARTS, gm_known=None):
    params = parameters(name)
    failures = []
    readings = []
    for start in starts:
        loop = await cold_start(dut, params, 35, until=lambda l: l.status.state == "flock",
                                start_cycles=start)
        if loop.status.state != "flock":
            failures.append("start %.1f: no Kvco result (state %s)" % (start, loop.status.state))
            continue
        band = loop.controls.band
        gm = loop.controls.gm
        difference = await loop.read(REG_KVCO)
        difference -= 1 << 16 if difference >> 15 else 0
        f_low = loop.plant.frequency(band, params.vlo)
        f_high = loop.plant.frequency(band, params.vhi)
        ideal = KVCO_PAIRS * KVCO_LAG * CNT_CYCLES / STAMP_S * (1 / f_low - 1 / f_high)
        kvco = difference * STAMP_S * f_low * f_high / (
            KVCO_PAIRS * KVCO_LAG * CNT_CYCLES * (params.vhi - params.vlo))
        error = kvco / params.kvco_hz_per_v[band] - 1
        readings.append(round(error * 100, 2))
        check(failures, abs(error) <= 0.15, "start %.1f: Kvco off by %.1f %%" % (start, error * 100))
        allowed = {expected_gm(ideal * 0.85), expected_gm(ideal), expected_gm(ideal * 1.15)}
        check(failures, gm in allowed,
              "start %.1f: gm %d, expected %s" % (start, gm, sorted(allowed)))
        check(failures, expected_gm(difference) == gm, "start %.1f: gm %d does not follow %d"
              % (start, gm, difference))
        if gm_known is not None:
            check(failures, gm == gm_known, "start %.1f: gm %d, known answer %d" % (start, gm, gm_known))
    record(name, failures, kvco_error_pct=readings)


@cocotb.test()
async def kvco_low(dut):
    await kvco_case(dut, "kvco_low")


@cocotb.test()
async def kvco_high(dut):
    await kvco_case(dut, "kvco_high")


# Ends of the Kvco spread, with the band placed where the replay reads worst. The starts move the
# cnt edges by 0, 1, 2 and 3 ns against the 4 ns stamps.
KNOWN_STARTS = (0.0, 37.5, 75.0, 112.5)


@cocotb.test()
async def kvco_min(dut):
    await kvco_case(dut, "kvco_min", starts=KNOWN_STARTS, gm_known=3)


@cocotb.test()
async def kvco_max(dut):
    await kvco_case(dut, "kvco_max", starts=KNOWN_STARTS, gm_known=0)


@cocotb.test()
async def edge_drift(dut):
    params = parameters("nominal")

    # Sweep the cnt delay by 7 ns peak to peak, across sampling edges
    def drift(time_s):
        return 3.5e-9 * math.sin(2 * math.pi * time_s / 30e-6)

    loop = Loop(dut, params)
    loop.plant.drift = drift
    await loop.start()
    await loop.run(seconds=150e-6, until=lambda l: l.first_lock_ps is not None
                   and l.us(l.now_ps) > l.us(l.first_lock_ps) + 35)
    failures = []
    check(failures, loop.first_lock_ps is not None, "lock never set")
    check(failures, not loop.ever_lol, "lol set while the edges drift")
    check(failures, loop.max_restarts == 0, "%d restarts" % loop.max_restarts)
    check(failures, loop.status.lock, "lock lost")
    record("edge_drift", failures, loop=loop, state=loop.status.state)


async def offset_case(dut, name, offset):
    params = parameters("nominal")
    loop = Loop(dut, params)
    loop.plant.offset_sampling = offset
    await loop.start()
    await loop.run(seconds=120e-6, until=lambda l: l.max_restarts >= 1)
    failures = []
    check(failures, not loop.ever_lock, "lock set with a %.2f %% offset" % (offset * 100))
    check(failures, loop.ever_lol, "lol never set")
    check(failures, loop.max_restarts >= 1, "no restart")
    record(name, failures, loop=loop, restarts=loop.max_restarts)


@cocotb.test()
async def offset_above(dut):
    await offset_case(dut, "offset_above", 5e-4)


@cocotb.test()
async def offset_below(dut):
    await offset_case(dut, "offset_below", -5e-4)


async def chain_fault(dut, name, rate, band):
    params = parameters("nominal")
    loop = Loop(dut, params)
    loop.plant.chain_rate = rate
    await loop.start()
    await loop.run(seconds=30e-6, until=lambda l: l.status.state == "fault")
    failures = []
    check(failures, loop.status.state == "fault", "state %s, not fault" % loop.status.state)
    check(failures, loop.status.count_fault, "count fault not reported")
    check(failures, not loop.status.lock, "lock set")
    if band is not None:
        check(failures, loop.controls.band == band, "band %d, expected %d" % (loop.controls.band, band))
    record(name, failures, loop=loop, time_us=loop.us(loop.now_ps))


@cocotb.test()
async def divider_silent(dut):
    await chain_fault(dut, "divider_silent", 0.0, None)


@cocotb.test()
async def divider_slow(dut):
    await chain_fault(dut, "divider_slow", 0.8, 15)


@cocotb.test()
async def trim_impossible(dut):
    params = parameters("no_trim")
    loop = await cold_start(dut, params, 110, lock_cycles=SHORT_LOCK_CYCLES,
                            until=lambda l: l.status.trim_fail)
    await loop.run(seconds=30e-6)
    failures = list(loop.setup_failures)
    status = loop.status
    check(failures, status.trim_fail, "trim_fail not set")
    check(failures, loop.controls.sel == 0, "sel stays 1")
    check(failures, status.lock, "lock dropped")
    check(failures, status.state == "run", "state %s, not run" % status.state)
    check(failures, not loop.ever_lol, "lol set")
    check(failures, loop.max_restarts == 0, "%d restarts" % loop.max_restarts)
    record("trim_impossible", failures, loop=loop, state=status.state)


async def trim_rule(dut, name, follow_drive=False):
    params = parameters(name)
    loop = await cold_start(dut, params, 110, lock_cycles=SHORT_LOCK_CYCLES, follow_drive=follow_drive,
                            until=lambda l: in_run(l) and l.settled_for_us() > 1)
    await loop.run(seconds=3e-6)
    trim, edge = expected_trim(params.dividing_trim_codes)
    failures = list(loop.setup_failures)
    check(failures, loop.status.state == "run", "state %s, not run" % loop.status.state)
    check(failures, loop.controls.trim == trim, "trim %d, expected %d" % (loop.controls.trim, trim))
    check(failures, loop.status.trim_edge == edge, "trim_edge %d" % loop.status.trim_edge)
    check(failures, loop.controls.sel == 1, "sel is 0")
    check(failures, not loop.status.trim_fail, "trim_fail set")
    record(name, failures, loop=loop, trim=loop.controls.trim, trim_edge=loop.status.trim_edge)


@cocotb.test()
async def trim_hold_only(dut):
    params = parameters("nominal")
    loop = Loop(dut, params)
    loop.plant.holding_codes = (0, 1, 6, 7)
    await loop.start()
    await loop.run(seconds=35e-6, until=lambda l: l.status.state == "flock")
    failures = []
    check(failures, loop.status.state == "flock", "state %s, not flock" % loop.status.state)
    divides = await loop.read(REG_DIVIDES)
    expected = sum(1 << code for code, ok in enumerate(params.dividing_trim_codes) if ok)
    check(failures, divides == expected, "dividing codes %02x, expected %02x" % (divides, expected))
    trim, edge = expected_trim(params.dividing_trim_codes)
    check(failures, loop.controls.trim == trim, "trim %d, expected %d" % (loop.controls.trim, trim))
    check(failures, loop.status.trim_edge == edge, "trim_edge %d" % loop.status.trim_edge)

    # Every code, each inner end of the run and the kept code once more start from a
    # stopped divider
    first, last = longest_run(params.dividing_trim_codes)
    ends = {code for code, bank_end in ((first, 0), (last, 7)) if code != bank_end}
    stops = 0
    previous = None
    for _, controls in loop.control_log:
        if previous is not None and previous.en_buf and not controls.en_buf:
            stops += 1
        if previous is not None and controls.trim != previous.trim:
            check(failures, not controls.en_buf, "trim stepped to %d with vcobuf on" % controls.trim)
        previous = controls
    check(failures, stops == 9 + len(ends), "%d divider stops, expected %d" % (stops, 9 + len(ends)))
    record("trim_hold_only", failures, loop=loop, divides=divides, stops=stops)


@cocotb.test()
async def trim_low_end(dut):
    await trim_rule(dut, "trim_low_end")


@cocotb.test()
async def trim_top_end(dut):
    await trim_rule(dut, "trim_top_end", follow_drive=True)


@cocotb.test()
async def trim_all(dut):
    await trim_rule(dut, "trim_all")


async def trim_off_code(dut, name, base, code, rate):
    """A code whose output runs off half the oscillator must leave the dividing run."""
    params = parameters(base)
    loop = Loop(dut, params)
    loop.plant.code_rates = {code: rate}
    await loop.start()
    await loop.run(seconds=35e-6, until=lambda l: l.status.state == "flock")
    dividing = list(params.dividing_trim_codes)
    dividing[code] = False
    failures = []
    check(failures, loop.status.state == "flock", "state %s, not flock" % loop.status.state)
    divides = await loop.read(REG_DIVIDES)
    expected = sum(1 << index for index, ok in enumerate(dividing) if ok)
    check(failures, divides == expected, "dividing codes %02x, expected %02x" % (divides, expected))
    trim, edge = expected_trim(dividing)
    check(failures, loop.controls.trim == trim, "trim %d, expected %d" % (loop.controls.trim, trim))
    check(failures, loop.status.trim_edge == edge, "trim_edge %d" % loop.status.trim_edge)
    check(failures, not loop.status.trim_fail, "trim_fail set")
    record(name, failures, loop=loop, divides=divides, trim=loop.controls.trim)


@cocotb.test()
async def trim_slow_code(dut):
    await trim_off_code(dut, "trim_slow_code", "trim_low_end", 4, 0.96)


@cocotb.test()
async def trim_fast_code(dut):
    await trim_off_code(dut, "trim_fast_code", "nominal", 2, 1.04)


@cocotb.test()
async def divider_fault_in_run(dut):
    params = parameters("nominal")
    loop = await cold_start(dut, params, 110, lock_cycles=SHORT_LOCK_CYCLES, until=in_run)
    failures = list(loop.setup_failures)
    check(failures, loop.controls.sel == 1, "not running through the divider")
    loop.plant.divider_dead_after_s = loop.plant.cycle * loop.plant.t_ref
    await loop.run(seconds=15e-6)
    status = loop.status
    check(failures, status.trim_fail, "divider fault not reported")
    check(failures, loop.controls.sel == 0, "sel stays 1")
    check(failures, status.lock, "lock dropped")
    check(failures, not loop.ever_lol, "lol set")
    check(failures, loop.max_restarts == 0, "%d restarts" % loop.max_restarts)
    record("divider_fault_in_run", failures, loop=loop, state=status.state)


@cocotb.test()
async def lock_lost_in_run(dut):
    params = parameters("nominal")
    loop = await cold_start(dut, params, 110, lock_cycles=SHORT_LOCK_CYCLES, until=in_run)
    failures = list(loop.setup_failures)
    check(failures, loop.controls.sel == 1, "not running through the divider")
    loop.plant.offset_sampling = 5e-3
    await loop.run(seconds=20e-6, until=lambda l: l.max_restarts >= 1)
    states = [state for _, state, _ in loop.history]
    check(failures, "recheck" in states, "no recount on cmldiv2")
    check(failures, loop.ever_lol, "lol not set")
    check(failures, loop.max_restarts >= 1, "no restart from the band search")
    check(failures, not loop.status.trim_fail, "loss of lock read as a divider fault")
    record("lock_lost_in_run", failures, loop=loop, restarts=loop.max_restarts)


@cocotb.test()
async def register_overrides(dut):
    params = parameters("nominal")
    loop = Loop(dut, params)
    await loop.start()
    await loop.run(seconds=2e-6)
    failures = []
    check(failures, loop.status.state == "band", "state %s, not band" % loop.status.state)

    # Force band 5, gm 3, trim 6 and sel 1, then read them back
    loop.write(REG_FORCE, 5 | 3 << 4 | 6 << 6 | 1 << 9)
    loop.write(REG_CONTROL, 0xF)
    await loop.run(cycles=12)
    controls = loop.controls
    check(failures, (controls.band, controls.gm, controls.trim, controls.sel) == (5, 3, 6, 1),
          "forced outputs read %s" % str([controls.band, controls.gm, controls.trim, controls.sel]))
    setting = await loop.read(REG_SETTING)
    check(failures, setting == 5 | 3 << 4 | 6 << 6 | 1 << 9, "setting register %04x" % setting)
    lock_cycles = await loop.read(REG_LOCK_CYCLES)
    check(failures, lock_cycles == 5120, "lock cycles %d" % lock_cycles)

    # Release the overrides and restart from the band search
    loop.write(REG_CONTROL, 1 << 4)
    await loop.run(cycles=12)
    check(failures, loop.controls.sel == 0 and loop.controls.trim == 4,
          "overrides still applied after release")
    check(failures, loop.status.state == "band", "restart did not return to the band search")
    record("register_overrides", failures, loop=loop)


@cocotb.test(skip=os.environ.get("LEPOD_SIMULATOR") == "verilator")
async def reset_unknowns(dut):
    period = 8000
    unknown = set()

    def scan():
        for name in OUTPUTS + ["reg_rdata"]:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    async def clock(cycles, toggle_cnt=False):
        for k in range(cycles):
            if toggle_cnt:
                dut.cnt.value = (k // 2) % 2
            dut.clk125.value = 1
            await Timer(period // 2, unit="ps")
            dut.clk125.value = 0
            await Timer(period // 2, unit="ps")
            scan()

    # Assert reset with every input unknown
    for name in ("cnt", "low", "high", "reg_we", "reg_addr", "reg_wdata"):
        handle = getattr(dut, name)
        handle.value = "x" * len(handle)
    dut.clk125.value = 0
    dut.reset_n.value = 0
    await Timer(period, unit="ps")
    scan()
    await clock(4)

    # Release it with the inputs driven
    dut.cnt.value = 0
    dut.low.value = 0
    dut.high.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await clock(2)
    dut.reset_n.value = 1
    await clock(400, toggle_cnt=True)
    failures = ["%s unknown" % name for name in sorted(unknown)]
    record("reset_unknowns", failures, reset_unknowns=len(unknown))
