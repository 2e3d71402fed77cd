# Start-up and lock logic

The logic in rtl/ runs on clk125 (the reference divided by 2) and brings the loop from reset to lock.
After reset it holds the bias on for 1 µs with the dividers in reset. It then searches the oscillator
band with vctrl held at vmid, measures Kvco at vlo and vhi to choose the gm code, lets the
frequency-locked helper settle, checks vctrl against the vwin thresholds, and hands over to the
sampling loop. Once lock is qualified it searches the divider trim with sel = 1 and then watches lock.

Every count uses cnt, the oscillator divided by 240 (31.25 MHz in lock). cnt is sampled on both edges
of clk125, so each rising edge is placed within 4 ns.

## Sequence

| State | Code | What happens | Leaves when |
|---|---|---|---|
| bias | 0 | en_bias on, rst high, hold at vmid | 125 cycles (1 µs) |
| band | 1 | binary search on band[3:0], hold at vmid, sel = 0 | four windows done |
| kvco | 2 | hold at vlo, then vhi, 0.8 µs of settling and one window each | both windows done |
| flock | 3 | hold off, en_cp and en_pfd on | the count difference holds for 1 µs after at least 1 µs, or 8 µs pass |
| vwin | 4 | low or high read once | one band step toward the rail, or hand-off |
| qualify | 5 | cp and pfd off, gm cell on | lock after lock_cycles without a trip, or lol |
| trim | 6 | every trim code counted through the divider with sel = 1 | the kept code is confirmed |
| run | 7 | lock watched | a trip |
| recheck | 8 | sel = 0 and a new count | lock_cycles without a trip (divider fault), or a trip (lol) |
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

The trim search counts each code for 2 µs (256 cycles) after 32 cycles of settling. After a failing
code, sel returns to 0 for a 1 µs count, and a trip there is taken as a loss of lock. The kept code
follows these rules.

| Dividing codes | Kept code | trim_edge |
|---|---|---|
| every code | 4 | 0 |
| a run from code 0 | two below the first failing code, or 0 | 1 |
| a run up to code 7 | two above the last failing code, or 7 | 1 |
| a run with failing codes on both sides | the middle of the run, rounded down | 0 |
| none | 4, with sel = 0 and trim_fail set | 0 |

Where several runs divide, the longest is used. When a count through the divider trips in run, sel
returns to 0 and the count starts again. If it holds for lock_cycles, the divider is at fault:
trim_fail is set, sel stays 0 and lock is kept. If it trips, lol is set and the logic restarts from the
band search. A slow slip needs the full lock_cycles to show, so the recount is that long.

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
f_vmid_hz[band] + kvco_hz_per_v[band]·(vctrl − vmid). The filter and phase follow the state space of
lepod/loopmodel.py, driven by the pump through a PFD on the feedback edges while en_cp and en_pfd are
on (each feedback edge reaches the PFD exactly once, even when the frequency moves within a cycle), and by the sampled current of the gm cell while en_gm is on. A hold line clamps vctrl to its level.
cnt edges come from the oscillator phase divided by 240 with sub-cycle timing. With sel = 1 and a trim
code that does not divide, the counter chain stops, or counts at twice the rate when the divider follows
its drive.

To run a cold start on your own parameters, use

    python3 -m lepod.coldstart --parameters tests/cases/logic_nominal.json

It prints lock_time_us (reset release to the start of the last stretch in which the phase error stays
within 1 ps), handoff_us, band and gm, and exits non-zero when the loop has not locked within 80 µs.
The parameter file holds exactly these fields, in SI units: f_vmid_hz (16), kvco_hz_per_v (16), vdd,
vmid, vlo, vhi, vwlo, vwhi, icp_a, r_ohm, c1_f, c2_f, kpd_a_per_rad (4), current_limit_a (4),
amplitude_v, pulse_s, pulse_delay_s, f_ref_hz, n, dividing_trim_codes (8 booleans) and seed.

## Bench cases

| Case | Parameters | Checks |
|---|---|---|
| normal_cold_start | logic_nominal | lock time at most 30 µs, run state, lock, trim 3 with sel = 1, vctrl inside the vwin window |
| tie_above, tie_below | band 8 at 7.5 GHz ± 0.1 %, 200 MHz/V, three starting phases | band 8, lock, vctrl inside the window |
| band_step | band 8 at 7.5 GHz + 0.35 %, 200 MHz/V | as above, and at least one phase takes the band step |
| kvco_low, kvco_high | 180 and 420 MHz/V, four starting phases | Kvco from D within 15 %, gm as D and the true Kvco give |
| kvco_min, kvco_max | 85 and 500 MHz/V, band 8 at 7.5 GHz − 25.35 MHz and − 1.5 MHz, starting phases that move the edges by 0 to 3 ns | as above, and gm 3 and 0 |
| edge_drift | cnt delay swept by 7 ns peak to peak over 30 µs | lock set, no lol, no restart |
| offset_above, offset_below | ±0.05 % offset with the sampling loop open | lock never set, lol and a restart |
| divider_silent, divider_slow | counter chain stopped, or counting 0.8 of the edges | fault state with count_fault, band 15 for the slow chain |
| trim_impossible | no code divides | trim_fail, sel = 0, lock kept, no restart |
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

The plant has no pull from the trim code, sel or the gm enable.
