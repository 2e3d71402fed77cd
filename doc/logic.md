# Start-up and lock logic

The logic in rtl/ runs on clk125 (the reference divided by 2) and brings the loop from reset to lock.
After reset it holds the bias on for 1 µs with the dividers in reset. It then searches the oscillator
band with vctrl held at vmid, searches the divider trim through sel = 1 at the same vctrl, measures
Kvco at vlo and vhi to choose the gm code and place the lock point against the window, steps the
band once if that point lies outside it, lets the frequency-locked helper settle for a wait sized
from that Kvco, checks vctrl against the vwin thresholds, and hands over to the sampling loop with
sel = 1. It then qualifies and watches lock. No state change follows the hand-off in a normal start.

Every count uses cnt, the oscillator divided by 240 (31.25 MHz in lock). cnt is sampled on both edges
of clk125, so each rising edge is placed within 4 ns.

## Sequence

| State | Code | What happens | Leaves when |
|---|---|---|---|
| bias | 0 | en_bias on, rst high, hold at vmid | 125 cycles (1 µs) |
| band | 1 | binary search on band[3:0], hold at vmid, sel = 0 | four windows done |
| trim | 6 | hold at vmid, sel = 1, every code started and counted, the run's inner ends counted longer, then the kept code started again | the kept code counts, or trim_fail |
| kvco | 2 | hold at vlo, then vhi, sel = 0, 0.8 µs of settling and one window each | both windows done, with one band step when the lock point lies outside the window |
| flock | 3 | hold off, en_cp and en_pfd on, sel = 0 | the wait for the Kvco class has passed and the count difference has held for 1 µs, or 8 µs pass |
| vwin | 4 | low or high read once | one band step toward the rail if none was taken, or hand-off |
| qualify | 5 | cp and pfd off, gm cell on, sel = 1 unless trim_fail | lock after lock_cycles without a trip; a trip through the divider goes to recheck, a trip on cmldiv2 sets lol |
| run | 7 | lock watched | a trip |
| recheck | 8 | sel = 0 and a new count | lock_cycles without a trip (divider fault, lock set), or a trip (lol) |
| fault | 9 | count_fault set, hold at vmid | a restart command or reset |

A band window times a run of cnt edges. With P pairs of edges N edges apart, the window adds the time
stamps (in 4 ns units) of edges N to N + P − 1 and subtracts those of edges 0 to P − 1, which gives
P·N times the period with far less quantisation than one start and stop. The band windows use N = 24
and P = 8 (32 edges, 1 µs) for bits 3 and 2 and N = 48 and P = 16 (64 edges, 2 µs) for bits 1 and 0.
A bit is kept when the sum is at least 8·P·N, that is, when the band counts at or below 7.5 GHz. A
search that ends at band 15 and still reads more than 6.25 % slow means that a divider drops edges,
and the logic stops in the fault state.

The Kvco windows use N = 176 and P = 16 (192 edges, 6.14 µs). The difference D of the two sums at
vlo and vhi is 1.80·10⁻⁶ times Kvco in Hz/V at 7.5 GHz with vhi − vlo = 0.6 V (541 at 300 MHz/V). It
sets gm as follows.

| D | Kvco at 0.6 V span | gm[1:0] |
|---|---|---|
| below 360 | below 200 MHz/V | 3 |
| 360 to 509 | 200 to 283 MHz/V | 2 |
| 510 to 720 | 283 to 400 MHz/V | 1 |
| 721 and above | 400 MHz/V and above | 0 |

The two sums also place the lock point. With S_lo the sum at vlo and 22528 (8·P·N) the sum at
7.5 GHz, the lock point lies (S_lo − 22528)/D of the way from vlo to vhi. vwin's thresholds sit at a
quarter and three quarters of that span, because the bias ladder sets all five levels. When
4·(S_lo − 22528) is below D, the band steps down by one, and when it is above 3·D, up by one, before
the helper starts. The helper then settles once, and the vwin state only confirms the window, with
no second step.

The Kvco windows are long because the cnt period is close to eight stamps. Near 7.5 GHz every edge
then falls at almost the same point of the 4 ns grid, the stamp errors no longer average out, and one
grid step can move a whole sum by up to P. Only the slide of the edges across the grid over the window
resolves the fraction, so the error falls as the window grows. With windows of 80 edges the replay
below reads 31.9 % at 85 MHz/V.

Lock is judged by a free-running difference that adds one every clk125 cycle and takes four at every
cnt edge. It is zeroed at the first edge after each restart and judged at each edge. In lock it stays
within ±1 for any edge drift below 8 ns, and it trips at ±2, or when an edge is two cycles late. A
frequency error of 0.05 % drifts the edges by 8 to 16 ns within 32 µs, so lock_cycles defaults to
5120 cycles (41 µs) and such an offset trips before lock is set.

The trim search runs with vctrl held at vmid, so the oscillator sits within one band step of 7.5 GHz
and no loop is closed. Before each code, en_buf is low for 4 cycles (8 reference cycles), which
stops the divider, and the code is set meanwhile. After en_buf returns, 4 cycles let the divider
start, and the count difference then judges the code. A code divides when the difference holds for 32
cycles (8 cnt edges). A silent divider trips within 6 cycles of a missing edge, and one that follows
its drive at twice the rate trips at its second edge. A code that holds division but cannot start it
fails, because every code starts from a stopped divider.

The 32-cycle count still passes an output a few percent off, such as a pair that fails to lock and
runs on its own tank. Each inner end of the longest dividing run (an end that is not code 0 or 7) is
therefore started again and must hold for 80 cycles (TRIM_EDGE), top end first. An end that trips
leaves the run and the new end is counted in turn. Over 80 cycles the count trips in every start phase
on an output 2.8 % or more off 3.75 GHz and holds in every phase within 1.25 %, which covers the
oscillator's offset of up to one band step (78 MHz, 1.04 %) below 7.5 GHz. `lepod/trimjudge.py`
replays both counts on ideal cnt edges over 64 start phases (tests in tests/test_trimjudge.py).

The search takes about 3 µs, and each inner end adds 0.74 µs. The kept code is then started once more
in the same way, and it must count again, or trim_fail is set. The kept code follows these rules.

| Dividing codes | Kept code | trim_edge |
|---|---|---|
| every code | 4 | 0 |
| a run from code 0 | two below the first failing code, or 0 | 1 |
| a run up to code 7 | two above the last failing code, or 7 | 1 |
| a run with failing codes on both sides | the middle of the run, rounded down | 0 |
| none | 4, with sel = 0 and trim_fail set | 0 |

Where several runs divide, the longest is used. The Kvco windows and the helper count on cmldiv2
(sel = 0) while the kept code keeps the divider running. The hand-off sets sel = 1, so the sel pull
acts together with the hand-off. When a count through the divider trips in qualify or run, sel
returns to 0 and the count starts again. If it holds for lock_cycles, the divider is at fault:
trim_fail is set, sel stays 0 and lock is kept. If it trips, lol is set and the logic restarts from the
band search. A slow slip needs the full lock_cycles to show, so the recount is that long.

## Hand-off

The helper must bring the oscillator within the sampling loop's hold-in before the hand-off (0.66 MHz
at tt and 1.15 MHz at ss_hot by the pd bench). The count difference cannot judge this, because it
resolves about 1.6 % of a cnt period a µs. The flock state therefore waits for a time sized from the
helper's model (`lepod/handoff.py`, the plant with the pump and PFD only) at its slowest case. The
helper's decay rate goes as R·Icp·Kvco, so that case takes the ff_cold filter (2447 Ω, 54.05 pF,
2.722 pF), a pump of 480 µA (5 % below the least of 503 to 548 µA that the model bench measured at tt,
ss_hot and ff_cold), and the lowest Kvco of each class of D below. The helper starts from vhi, where
the Kvco count leaves vctrl, and the lock point lies at vwlo or vwhi. The wait is the time after which
the frequency stays within 0.2 MHz of lock, plus 18 to 40 %.

| D | Kvco class | Settling at its lowest Kvco | Wait (FLOCK_WAIT_n) |
|---|---|---|---|
| 721 and above | 400 MHz/V and above | 114 cycles | 160 cycles (1.28 µs) |
| 510 to 720 | 283 to 400 MHz/V | 177 cycles | 208 cycles (1.66 µs) |
| 360 to 509 | 200 to 283 MHz/V | 250 cycles | 304 cycles (2.43 µs) |
| 270 to 359 | 150 to 200 MHz/V | 294 cycles | 368 cycles (2.94 µs) |
| 180 to 269 | 100 to 150 MHz/V | 442 cycles | 560 cycles (4.48 µs) |
| below 180 | below 100 MHz/V, down to 85 | 481 cycles | 624 cycles (4.99 µs) |

`python3 -m lepod.handoff` prints the settling column, and tests/test_handoff.py fails when a wait
falls below its settling or exceeds it by more than half. The count difference must also have held for
128 cycles, and flock ends after 1000 cycles whatever the count.

Every window has a time-out. A band or Kvco window that sees no first edge within 32 cycles, or runs
for twice its nominal length, sends the logic to the fault state with count_fault set. The difference
detector trips when no edge arrives, so a silent divider never stalls the trim search or the run state.

## Ports

| Port | Direction | Width | Connects to |
|---|---|---|---|
| clk125 | in | 1 | pulser clk125 |
| reset_n | in | 1 | IP reset, active low, asserted at once and released through two flops on clk125 |
| cnt | in | 1 | tspc8 out |
| low, high | in | 1 each | vwin low and high |
| band | out | 4 | vco band3 to band0 |
| gm | out | 2 | gmcell gm1, gm0 |
| trim | out | 3 | spdiv trim2 to trim0 |
| sel | out | 1 | divmux sel (1 takes outbuf) |
| hold | out | 3 | lpf hold2, hold1, hold0, one-hot |
| en_bias | out | 1 | bias en |
| en_vco | out | 1 | vco en |
| en_buf | out | 1 | vcobuf en |
| en_div | out | 1 | cmldiv2 en |
| en_cp, en_pfd | out | 1 each | cp en, pfd en |
| en_gm | out | 1 | gmcell en |
| rst | out | 1 | tspc15 and tspc8 rst |
| reg_addr | in | 4 | register bus |
| reg_wdata | in | 16 | register bus |
| reg_we | in | 1 | register bus, written on the rising edge of clk125 |
| reg_rdata | out | 16 | register bus, one cycle after the address |

The hold lines select the filter's clamp level as follows.

| hold[2:0] | lpf pin | Level |
|---|---|---|
| 100 | hold2 | vmid |
| 010 | hold1 | vlo |
| 001 | hold0 | vhi |
| 000 | none | vctrl free |

## Registers

| Address | Access | Bits |
|---|---|---|
| 0 | read | state [3:0], lock [4], lol [5], trim_edge [6], trim_fail [7], count_fault [8], band step taken [9], restarts [15:12] |
| 1 | read | band [3:0], gm [5:4], trim [8:6], sel [9], as driven |
| 2 | read | Kvco difference D, signed |
| 3 | read | dividing trim codes [7:0] from the last search |
| 4 | read, write | force band [0], gm [1], trim [2], sel [3]; write 1 to bit 4 to restart from the band search and to bit 5 to clear lol, trim_fail and count_fault |
| 5 | read, write | forced band [3:0], gm [5:4], trim [8:6], sel [9] |
| 6 | read, write | lock_cycles, 5120 after reset |

lol, trim_fail and count_fault are sticky until reset or a clear. When trim_fail is set, later
restarts skip the trim search and keep sel = 0.

## Running the bench

`make logic` checks that Yosys reads and maps the RTL, then runs the bench, which the signoff bench
logic also runs (`python3 -m lepod.logicbench`). The bench closes the loop around the plant in
lepod/plant.py once in Icarus and once in Verilator, and runs the reset test in Icarus. It prints one
line per case and simulator, then failures (failed cases) and reset_unknowns (outputs that are X or Z
after reset). It exits non-zero when a simulator is missing or stops before every case has reported.

The plant is stepped once per reference cycle. The oscillator runs at
f_vmid_hz[band] + kvco_hz_per_v[band]·(vctrl − vmid) plus the pull of the logic's state: buffer_off_pull_hz
while en_buf is low, otherwise trim_pull_hz[trim] and, with sel = 1, sel_pull_hz. The model bench
measures each pull at the corner against the state of its band sweep (trim 3, divider kicked) and
the gm cell's start charge (gm_start_charge_c, the charge of its first three cycles beyond the settled
charge), which the plant adds to the first pulse after en_gm rises. The filter and phase follow the state space of
lepod/loopmodel.py, driven by the pump through a PFD on the feedback edges while en_cp and en_pfd are
on (each feedback edge reaches the PFD exactly once, even when the frequency moves within a cycle), and by the gm cell while en_gm is on. The gm cell's charge per cycle follows the detector table that the
model bench measures at the corner (detector_charge_c[gm] against detector_held_v), read at the held
input amplitude_v·sin of the sampling phase. Beyond the table the end values hold, which is the
detector's limit. A hold line clamps vctrl to its level.
cnt edges come from the oscillator phase divided by 240 with sub-cycle timing. With sel = 1 and a trim
code that does not divide, or with en_buf low, the counter chain stops, or counts at twice the rate when
the divider follows its drive. A case can also set a code's output rate through divmux (code_rates). A divider started with sel = 1 comes up in either phase of its output.

To run a cold start on your own parameters, use

    python3 -m lepod.coldstart --parameters tests/cases/logic_nominal.json

It prints lock_time_us, handoff_us, trim_done_us, last_change_us, band, gm, trim and sel, and exits
non-zero when the loop has not locked within 80 µs. The run goes on until the trim search is over,
5 µs have passed since the last change of any logic output, and the last 5 µs stay within 1 ps of
their median, the settled phase.
lock_time_us runs from reset release to the start of the last stretch within 1 ps of the settled phase,
so any state change that moves the phase by more than 1 ps extends it (`judge_lock_time` in
lepod/judge.py, tests in tests/test_locktime.py). The parameter file holds exactly these fields, in SI
units: f_vmid_hz (16), kvco_hz_per_v (16), vdd, vmid, vlo, vhi, vwlo, vwhi, icp_a, r_ohm, c1_f, c2_f,
detector_held_v (rising), detector_charge_c (4 rows of its length), amplitude_v, pulse_s,
pulse_delay_s, f_ref_hz, n, dividing_trim_codes (8 booleans), buffer_off_pull_hz, trim_pull_hz (8),
sel_pull_hz, gm_start_charge_c (4) and seed.

## Bench cases

| Case | Parameters | Checks |
|---|---|---|
| normal_cold_start | logic_nominal | lock time at most 30 µs, run state, lock, trim 3 with sel = 1, vctrl inside the vwin window |
| handoff_slow, handoff_fast | 180 and 480 MHz/V, lock at 0.70 and 0.52 V, two starting phases | lock time at most 30 µs, hand-off within half the tt hold-in (0.33 MHz), sel = 1, no lol |
| tie_above, tie_below | band 8 at 7.5 GHz ± 0.1 %, 200 MHz/V, three starting phases | band 8, lock, vctrl inside the window |
| band_step | band 8 at 7.5 GHz + 0.35 %, 200 MHz/V | as above, and at least one phase takes the band step |
| kvco_low, kvco_high | 180 and 420 MHz/V, four starting phases | Kvco from D within 15 %, gm as D and the true Kvco give |
| kvco_min, kvco_max | 85 and 500 MHz/V, band 8 at 7.5 GHz − 25.35 MHz and − 1.5 MHz, starting phases that move the edges by 0 to 3 ns | as above, and gm 3 and 0 |
| edge_drift | cnt delay swept by 7 ns peak to peak over 30 µs | lock set, no lol, no restart |
| offset_above, offset_below | ±0.05 % offset with the sampling loop open | lock never set, a recount on cmldiv2, lol and a restart |
| divider_silent, divider_slow | counter chain stopped, or counting 0.8 of the edges | fault state with count_fault, band 15 for the slow chain |
| trim_impossible | no code divides | trim_fail, sel = 0, lock kept, no restart |
| trim_hold_only | codes 0, 1, 6 and 7 hold division but do not start | dividing codes 2 to 5 read back, kept code 3, eleven divider stops (every code, both inner ends and the kept code), the code changed only while vcobuf is off |
| trim_slow_code, trim_fast_code | codes 0 to 4 with code 4 at 0.96 of half the oscillator, and codes 2 to 5 with code 2 at 1.04 | the off code read back as failing, kept codes 2 and 4 |
| trim_low_end, trim_top_end, trim_all | codes 0 to 4, 6 and 7 (failing codes follow the drive), and all | kept code and trim_edge by the rules above |
| divider_fault_in_run | divider stops after the trim | trim_fail, sel = 0, lock kept, no restart |
| lock_lost_in_run | 0.5 % offset after the trim | recheck, lol and a restart, no trim_fail |
| register_overrides | forced settings, read back, restart | outputs follow the forced values and return after release |
| reset_unknowns | inputs X during reset (Icarus only) | no output X or Z after reset |

The trim, divider fault and lock loss cases set lock_cycles to 512 to keep the run short.

## Limits

Each stamp resolves 4 ns, because cnt is sampled on both edges of clk125 and ref itself does not reach
the logic. The Kvco windows are sized for 85 to 500 MHz/V, the lowest and highest Kvco that any
oscillator run has shown. Replaying them on ideal edges over band offsets of ±40 MHz and independent
starting phases of the two windows gives a worst error of 11.5 % at 85 MHz/V, 9.2 % at 100 MHz/V,
8.4 % at 120 MHz/V, 6.1 % at 150 MHz/V, 3.1 % at 200 MHz/V and 0.6 % at 500 MHz/V (the replay in the logic
bench tests, 50 kHz steps of offset and 48 phases of each window). The cases kvco_min and kvco_max
read within 1 % in the bench, because four starting phases seldom meet the worst alignment, which only
the replay covers. The count assumes vhi − vlo = 0.6 V, so at 1.14 V the measured Kvco reads 10 % low.

The synthetic cases share one set of pulls (vcobuf off +0.5 MHz, trim codes +0.30 to −0.76 MHz,
sel +0.085 MHz, start charge −20 fC) and a detector table within 10 % of linear to 5 ps. The trim
search judges each code at vmid, up to one band step from 7.5 GHz, while the model bench judges it at
7.5 GHz.
