# Closed loop of the logic and the plant under cocotb

import heapq

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from lepod.judge import judge_lock_time
from lepod.plant import Controls, Plant

STATES = ["bias", "band", "kvco", "flock", "vwin", "qualify", "trim", "run", "recheck", "fault"]
OUTPUTS = ["band", "gm", "trim", "sel", "en_bias", "en_vco", "en_buf", "en_gm", "en_cp",
           "en_pfd", "en_div", "hold", "rst"]
REG_STATUS = 0x0
REG_SETTING = 0x1
REG_KVCO = 0x2
REG_DIVIDES = 0x3
REG_CONTROL = 0x4
REG_FORCE = 0x5
REG_LOCK_CYCLES = 0x6
PHASE_TOLERANCE_S = 1e-12
# The settled phase is read over this window, which must follow the last state change
SETTLED_WINDOW_S = 5e-6
JUDGE_EVERY = 32


class Status:
    def __init__(self, word):
        self.word = word
        self.state = STATES[word & 0xF] if (word & 0xF) < len(STATES) else "unknown"
        self.lock = bool(word >> 4 & 1)
        self.lol = bool(word >> 5 & 1)
        self.trim_edge = bool(word >> 6 & 1)
        self.trim_fail = bool(word >> 7 & 1)
        self.count_fault = bool(word >> 8 & 1)
        self.stepped = bool(word >> 9 & 1)
        self.restarts = word >> 12 & 0xF


class Loop:
    """Drives clk125 and cnt from the plant, one reference cycle at a time."""

    def __init__(self, dut, parameters, follow_drive=False, **plant_options):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters, **plant_options)
        self.plant.follow_drive = follow_drive
        self.period_ps = self.plant.period_ps
        self.origin_ps = None
        self.pending = []
        self.writes = []
        self.controls = Controls()
        self.status = Status(0)
        self.low = None
        self.high = None
        self.reset_release_ps = None
        self.times_s = []
        self.phases_s = []
        self.sampling = []
        self.changes_s = []
        self.control_log = []
        self.judged = None
        self.judged_cycle = None
        self.frequency_hz = None
        self.handoff_error_hz = None
        self.history = []
        self.first_lock_ps = None
        self.handoff_ps = None
        self.ever_lock = False
        self.ever_lol = False
        self.max_restarts = 0
        self.unknown_outputs = 0
        self.status_skip = 0

    @property
    def now_ps(self):
        return self.origin_ps + self.plant.cycle * self.period_ps

    def us(self, time_ps):
        return (time_ps - self.reset_release_ps) * 1e-6

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.reset_n.value = 0
        dut.cnt.value = 0
        dut.low.value = 0
        dut.high.value = 0
        dut.reg_addr.value = REG_STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.clk125.value = 0
        await Timer(self.period_ps, unit="ps")
        self.origin_ps = int(get_sim_time(unit="ps"))
        await self.run(cycles=2 * reset_cycles)
        dut.reset_n.value = 1
        self.reset_release_ps = self.now_ps

        # Let the reset synchroniser release before any register write
        await self.run(cycles=8)

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        while self.writes or int(self.dut.reg_we.value):
            await self.run(cycles=1)
        self.dut.reg_addr.value = address
        self.status_skip = 4
        await self.run(cycles=6)
        value = int(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = REG_STATUS
        self.status_skip = 4
        await self.run(cycles=6)
        return value

    def _read_outputs(self):
        dut = self.dut
        values = {}
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                self.unknown_outputs += 1
                raise RuntimeError("output %s is unknown: %s" % (name, value))
            values[name] = int(value)
        controls = Controls(**values)
        if controls != self.controls and self.reset_release_ps is not None:
            self.changes_s.append(self.us(self.now_ps) * 1e-6)
            self.control_log.append((self.changes_s[-1], controls))
        self.controls = controls
        # Read data lags the address by a cycle, so skip a few words after a change
        word = dut.reg_rdata.value
        if self.status_skip:
            self.status_skip -= 1
        elif word.is_resolvable and int(dut.reg_addr.value) == REG_STATUS:
            status = Status(int(word))
            if status.word != self.status.word and self.reset_release_ps is not None:
                self.history.append((self.us(self.now_ps), status.state, status.word))
                if status.state == "qualify" and self.handoff_ps is None:
                    self.handoff_ps = self.now_ps
                if status.lock and self.first_lock_ps is None:
                    self.first_lock_ps = self.now_ps
            self.status = status
            self.ever_lock |= status.lock
            self.ever_lol |= status.lol
            self.max_restarts = max(self.max_restarts, status.restarts)

    async def run(self, cycles=None, seconds=None, until=None):
        """Run for a number of reference cycles or seconds, or until a condition holds."""
        if seconds is not None:
            cycles = int(round(seconds / self.plant.t_ref))
        dut = self.dut
        for _ in range(cycles):
            k = self.plant.cycle
            now = self.now_ps
            rising = k % 2 == 0
            if rising:
                self._read_outputs()
                dut.clk125.value = 1
            else:
                dut.clk125.value = 0
                if dut.reg_we.value == 1:
                    dut.reg_we.value = 0
                    dut.reg_addr.value = REG_STATUS
                    self.status_skip = 4
                elif self.writes:
                    address, data = self.writes.pop(0)
                    dut.reg_addr.value = address
                    dut.reg_wdata.value = data
                    dut.reg_we.value = 1
                    self.status_skip = 4

            # Keep the frequency error of the cycle before the gm cell's first enable
            if self.controls.en_gm and self.handoff_error_hz is None and self.frequency_hz:
                self.handoff_error_hz = self.frequency_hz - self.parameters.n * self.parameters.f_ref_hz
            step = self.plant.step(self.controls)
            self.frequency_hz = step.frequency_hz
            if step.low != self.low:
                dut.low.value = int(step.low)
                self.low = step.low
            if step.high != self.high:
                dut.high.value = int(step.high)
                self.high = step.high

            # Record the phase error for the lock time
            if self.reset_release_ps is not None:
                self.times_s.append(self.us(now) * 1e-6)
                self.phases_s.append(step.phase_error_s)
                self.sampling.append(step.sampling)

            for edge_ps, level in step.edges:
                heapq.heappush(self.pending, (self.origin_ps + edge_ps, level))
            end = now + self.period_ps
            current = now
            while self.pending and self.pending[0][0] < end:
                at, level = heapq.heappop(self.pending)
                if at > current:
                    await Timer(at - current, unit="ps")
                    current = at
                dut.cnt.value = level
            await Timer(end - current, unit="ps")

            if until is not None and rising and until(self):
                return True
        return False

    def judge(self, fresh=False):
        """Lock time judgement of the record so far, refreshed every JUDGE_EVERY cycles."""
        cycle = self.plant.cycle
        if fresh or self.judged is None or cycle - self.judged_cycle >= JUDGE_EVERY:
            if len(self.times_s) < 2:
                return None
            last = self.changes_s[-1] if self.changes_s else 0.0
            if self.times_s[-1] - last < SETTLED_WINDOW_S:
                self.judged = None
                self.judged_cycle = cycle
                return None
            self.judged = judge_lock_time(self.times_s, self.phases_s, self.sampling,
                                          self.changes_s, SETTLED_WINDOW_S, PHASE_TOLERANCE_S)
            self.judged_cycle = cycle
        return self.judged

    def lock_time_us(self, fresh=False):
        """Reset release to the start of the last stretch within 1 ps of the settled phase, or
        None while the record does not yet show it."""
        judged = self.judge(fresh)
        if judged is None or judged.lock_time_s is None:
            return None
        return judged.lock_time_s * 1e6

    def state_left_us(self, state):
        """Time at which the logic last left a state, or None."""
        left = None
        for (_, before, _), (time_us, after, _) in zip(self.history[:-1], self.history[1:]):
            if before == state and after != state:
                left = time_us
        return left

    def settled_for_us(self):
        lock_time = self.lock_time_us()
        if lock_time is None:
            return 0.0
        return self.us(self.now_ps) - lock_time
