# LEPOD

LEPOD is the transmit clock IP of a 7.5 Gb/s half-rate serial transmitter on IHP SG13G2. It is a
sub-sampling PLL that locks an NMOS-PMOS LC oscillator at 7.5 GHz to a 250 MHz reference (N = 30).
The serializer gets 3.75 GHz from a self-powered divide-by-2: a cross-coupled NMOS pair on its own
tank, with no supply pin, kept oscillating by the oscillator's buffer at the tank's centre tap.
A frequency-locked helper (PFD, charge pump, divide-by-30) brings the oscillator into range at
start-up and hands over to the sampling loop.

```
 ref 250M -> pulser -- clks --> sampler (+dummy) <-- vco 7.5G --> vcobuf -- ct (ct coil to vss) --> div coil + spdiv --> outbuf --> serializer
                    |- pulse -> gmcell (gm[1:0]) -> lpf -- vctrl --> vco, vwin                        (3-bit trim)         |
                    '- clk125 -> logic                ^                                                                      |
 vco -> cmldiv2 -> divmux -> tspc15 -- fb 250M --> pfd -> cp -'          divmux takes cmldiv2 (sel = 0) or outbuf (sel = 1)
                                    '--> tspc8 -- cnt 31.25M --> logic -> band, gm, trim, sel, enables, hold
 bias -> currents, vmid, vlo, vhi, vwlo, vwhi
```

Every leaf is an xschem schematic on sg13_lv devices, cap_cmim and rppd (`xschem/`). The three
coils are centre-tapped pi models of Q 10 (`spice/coils.sp`), and the top level that joins the
leaves is hand-written SPICE (`spice/lepod_top.sp`). Junction areas come from the kit's pre-layout
estimate, which the device models compute from width and fingers. Wire loads are estimated
capacitors beside the devices.

## Results

The figures below come from the schematic netlists (pre-layout, kit junction estimates, estimated
wire loads). Each names its bench. "Joined" marks a run of the bench by hand, outside CI, on the
blocks as committed here; the other block figures come from each bench's run on its block before
the blocks were joined, and their notes under `doc/notes/` name those runs. The model rows are
estimates of the model (`lepod/model.py`) from block simulations at the corner. Nothing is drawn
yet, so no figure comes from an extracted layout. The Limit column holds the specification's limits
only, and a figure that misses one is marked (miss). `signoff run signoff/lepod.toml` judges every
row; its `build/signoff/lepod/spec/table.md` holds the figures of that run.

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Loop locked, two runs | 1 | 1 | 1 | 1 | loop bench, CI's run of c3a1162 |
| Drift over 10 ns at a fixed vctrl before the loop closes | 0.345 MHz | 0.256 MHz | 0.275 MHz | | loop bench, CI's run of c3a1162 |
| Settling run: start, last 10 cycles' span, remaining approach; the same after a 10 ps step | 26.2, 0.188, 0.487 ps; 0.202, 0.626 ps | 26.0, 0.163, 0.507 ps; 0.146, 0.198 ps | 24.6, 0.213, 0.481 ps; 0.230, 0.532 ps | | loop bench, CI's run of c3a1162, oscillator and dividers as stand-ins fitted at the corner |
| Transistor runs from judged start to end, above; below | +8.40 to +6.11 ps; -6.19 to +5.34 ps | +6.97 to +1.23 ps; -10.16 to -1.79 ps | +6.14 to +2.64 ps; -7.81 to +0.69 ps | | loop bench, CI's run of c3a1162, whole deck; every judged cycle 30, one fb edge a cycle, cnt every eight, no wrong correction; tt's run from below passed by 0.85 ps (doc/notes/loop-transistor-start-offset.md) |
| gm cell's start charge over three cycles, above; below | -28.5; +6.1 fC | -23.6; +8.3 fC | -52.6; -18.4 fC | | loop bench, CI's run of c3a1162, phase-dependent part included |
| Band, trim, gm code, settled Kvco (before settling) | 8, 5, 0, 443 (428) MHz/V | 7, 3, 0, 460 (436) MHz/V | 10, 4, 0, 425 (437) MHz/V | | loop bench, CI's run of c3a1162, at gm 0, the bench's choice; the logic's count chose gm 1 at tt and ff_cold in the cold-start runs, for which these figures do not hold |
| Filter R, C1, C2 at the corner | 2691 Ohm, 60.07 pF, 3.023 pF | 2950 Ohm, 66.09 pF, 3.324 pF | 2447 Ohm, 54.05 pF, 2.722 pF | | loop bench, AC run of the filter |
| Model agreement from a 10 ps reference step, settling run | 10.3 % | 11.6 % | 7.2 % | at most 20 % | loop bench, CI's run of c3a1162 |
| Whole transistor loop: locked, agreement from a 10 ps step | 1, 27.7 % (miss) | 1, 35.1 % (miss) | 1, 16.3 % | at most 20 % | `make loop` on 1f5e103, schematic, 2906, 2523 and 3022 s of CPU; `doc/lock_transient_<corner>.png` |
| CPU per reference cycle, whole deck of 453 MOS | 15.4 s | 13.4 s | 14.0 s | | loop bench, CI's run of c3a1162, up to eight simulations on the machine |
| Oscillator lowest and highest frequency | 7.082, 8.015 GHz | 7.088, 8.119 GHz | 7.070, 7.910 GHz | at most 7.35, at least 7.65 GHz | vco bench, CI's run of c3a1162 |
| Least band overlap | 276 % | 212 % | 352 % | at least 30 % | vco bench, CI's run of c3a1162 |
| Kvco near 7.5 GHz, pushing | 378 MHz/V, -631 MHz/V | 388 MHz/V, -1639 MHz/V | 376 MHz/V, -519 MHz/V | | vco bench, CI's run of c3a1162 |
| Drift of a fixed band, -40 to 125 C, window margin left | -115 MHz, -78 MHz (miss) | -86 MHz, -37 MHz (miss) | -126 MHz, -84 MHz (miss) | | `make vco-extra`, run of 49202da, at trim codes 4, 2 and 4; the plan needs a margin of at least 0 |
| Frequency error 10 ns after start, worst pull after hand-off | 2.33 MHz (miss), +0.085 MHz | 0.27 MHz, -0.020 MHz | 3.61 MHz (miss), not measured | | `make vco-extra`, run of 49202da; the plan allows 0.5 and 0.15 MHz; at ff_cold every trim code starts the divider, so no stopped-divider pull exists there |
| Divider: oscillator points that divide with the kept code; fitted source's edges | 7.340 and 7.667 GHz; 6.33 to 8.05 GHz | 7.338 and 7.660 GHz; 6.415 to 7.76 GHz | 7.348 and 7.667 GHz; 6.42 to 8.59 GHz | at most 7.35, at least 7.65 GHz | divider bench, CI's run of c3a1162, the transistor oscillator driving vcobuf; the fitted source's edges judge no row |
| Divider at the slow-cold crossing (ss, -40 C, 1.14 V, wcs): kept code, oscillator points that divide from a stopped divider | | trim 2; 7.339 and 7.670 GHz | | at most 7.35, at least 7.65 GHz | divcold bench, CI's run of e16ffd9, schematic (doc/notes/divider-slow-cold-trim.md) |
| ct amplitude, vcobuf current, start-up margin | 0.617 V, 4.59 mA, 3 | 0.554 V (miss), 4.13 mA, 1.5 | 0.687 V, 5.53 mA, 3 | ct 0.6 V (architecture) | divider bench, CI's run of c3a1162, schematic; pending as vcobuf_ct_swing |
| Duty and swing at the serializer input | 50.00 %, 854 mVpp | 50.02 %, 753 mVpp | 49.99 %, 806 mVpp | 47 to 53 %, at least 400 mVpp | duty bench, CI's run of c3a1162; 20 mismatch samples at tt gave 49.49 to 50.43 % |
| Detector gain, codes 0 to 3 | 6.0, 8.1, 10.3, 14.2 uA/rad | 4.2, 5.7, 7.1, 9.8 uA/rad | 6.3, 8.3, 11.1, 15.2 uA/rad | | pd bench by hand before 61f9d08, vctrl 0.6 V, schematic; not rerun on the two-device vcobuf or the resistor-fed trim gates |
| Gate pulse, hold-in | 0.395 ns, 0.66 MHz (miss) | 0.414 ns, 1.15 MHz | 0.373 ns, 1.64 MHz | hold-in at least 1 MHz (architecture) | pd bench by hand before 61f9d08, schematic; not rerun on the two-device vcobuf or the resistor-fed trim gates; pending as loop_pull_in |
| Jitter at 3.75 GHz, with and without the reference | 0.132, 0.083 ps | 0.153, 0.116 ps | 0.125, 0.074 ps | at most 1.5 ps | model bench, CI's run of c3a1162, an estimate that includes the pulser's sampling edge (45, 69 and 29 fs) and spdiv's own noise (4, 8 and 5 fs) |
| Bandwidth, phase margin | 4.31 MHz, 60.3 deg | 4.02 MHz, 60.4 deg | 3.91 MHz, 59.6 deg | 2.5 to 7.5 MHz, at least 55 deg | model bench, CI's run of c3a1162, with the oscillator's tuning network measured at the lock vctrl (1121, 1223 and 1030 Ohm into 0.606, 0.555 and 0.663 pF), at gm 0, the bench's choice; the logic's count chose gm 1 at tt and ff_cold in the cold-start runs, for which these figures do not hold, and no run gives the bandwidth and margin at the logic's code |
| Cold-start lock time, trim search included | 26.76 us | 27.18 us | 26.93 us | at most 30 us | model bench, CI's run of e16ffd9, the RTL in Icarus around the plant on the detector table and state pulls measured at the corner |
| Reference spur, half-rate sidebands, with 10 mV of 250 MHz ripple | -62.7, -68.1, -42.7 dBc | -56.1, -67.4, -41.2 dBc (ripple miss) | -61.5, -67.6, -42.2 dBc | at most -42 dBc | spur bench, CI's run of c3a1162, referred to 3.75 GHz |
| Power, transistor deck | 21.8 mW | | | at most 36 mW | power bench, CI's run of c3a1162, every block on with the pump and pfd as at start-up; the logic's power is not included |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | logic bench, CI's run of c3a1162, RTL in Icarus and Verilator |

CI's signoff run of commit e16ffd9 (schematic, a clean clone with an empty HOME, eight cores) met
21 of its 24 rows, and its verdict was SIGNOFF OPEN. The three rows of the logic's OpenROAD flow,
which is not built, are the failures and stand on the pending list. Its three faults were each
caught. The spec check took 4659 s and the faults 1824 s, 108 minutes for the whole of .ci/run, of
which the divcold bench took 38 minutes and 4381 s of CPU. In CI's run of c3a1162 the loop locked at
every corner by the two runs, with the model within 11.6 % of the settling run's step response,
although tt's transistor run from below passed by only 0.85 ps (pending as lock_start_placement).
Each bench's time in that run, per corner from its first file to its last with up to eight
simulations on the machine: loop 46 to 48 minutes, spur 17, model 15 to 16, divider 9 to 10, vco 5
to 6, power 4 (tt), duty 2 to 3 a corner plus its 20 mismatch samples, logic 1. The loop bench is
the critical path, so CI stays far over the 30 minutes aimed at (pending as ci_time).

The runs by hand in the table take the corner headers in `benches/corners/` and signoff its own.
The rows and parts that are not met yet are listed in `signoff/pending`, which CI prints.

## Quick start

You need the tools of this machine on PATH (xschem, ngspice, Icarus Verilog, Verilator, Yosys and
the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). Each command below
installs the Python packages it needs (numpy, scipy, matplotlib, pytest, cocotb) and builds the
netlists from the schematics first.

| Command | What it does |
|---|---|
| `make test` | Runs the tests: measurement code and the lock judgement against known answers, the model, the plant, the bench readers and judges, the deck writer, and the structure of every leaf netlist. |
| `bash .ci/run` | What CI runs: builds everything from source, runs `make test`, runs `signoff run signoff/lepod.toml` whole and prints `signoff/pending`. |
| `make all deps && signoff sim signoff/lepod.toml BENCH --corner tt` | Runs one signoff bench at one corner (loop, vco, divider, duty, pd, spur, power, model, logic). |
| `make logic` | Checks that Yosys reads the RTL and runs the logic bench in Icarus and Verilator. |
| `make phase-noise` | Runs the model bench at tt and writes `doc/phase_noise.png`. |
| `make loop` | Runs the whole closed transistor loop at tt, ss_hot and ff_cold and writes `doc/lock_transient_<corner>.png` (about an hour of one core each). |
| `make vco-extra` | Runs the oscillator's settling, pull, held-filter and drift runs at tt, ss_hot and ff_cold, which judge no row. |

## Sign-off

The project needs the `signoff` command of this machine. It judges what the project builds at the
corners tt, ss_hot and ff_cold against the locked limits in `signoff/lepod.limits.toml`, which are
a copy of the specification's rows. Only its last line `SIGNOFF PASS` is a sign-off. Until every
row is met its last line reads `SIGNOFF OPEN`, which means that everything that failed stands on
the pending list.

## Benches

Every signoff bench is a command bench in `lepod/`, listed in `signoff/lepod.toml`, which includes
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in its own decks and takes its currents from the real bias
block. Run by hand, a bench takes the corner headers in `benches/corners/` and the netlists in
`build/`. The block testbenches of the feedback chain, pfd and pump, vwin and bias stay plain decks
in `benches/blocks/`.

| Bench | Module | What it runs |
|---|---|---|
| loop | `lepod.loopbench` | the specification's two runs at the corner, below |
| vco | `lepod.vcobench` | the oscillator with its coil and real loads, every band at three control levels, Kvco and pushing; `make vco-extra` adds settling, pulls, the held filter and drift over temperature (`doc/notes/vco-extra-runs.md`) |
| divider, duty | `lepod.dividerbench` | the transistor oscillator driving vcobuf, the ct coil, spdiv, outbuf with divmux and the serializer load, at a band and vctrl found at the corner just beyond 7.35 and 7.65 GHz and at 7.5 GHz; vcobuf's headroom and spdiv's stress and junction current; the trim chosen as the logic chooses it and both edges bisected on a source fitted to the oscillator (`doc/notes/divider-oscillator-drive.md`) |
| divcold | `lepod.dividerbench restart` | at the slow-cold crossing (ss_hot's process, supply and passives at -40 C), the transistor oscillator at the band that the logic's search finds, every trim code restarted through vcobuf's enable and read as the logic's count reads it (`lepod/trimjudge.py`), then the kept code restarted just beyond 7.35 and 7.65 GHz on a settled oscillator |
| pd | `lepod.pdbench` | pulser, sampler and gm cell on the real oscillator; gain, linear range, hold-in, pulse and the sampler's hold droop |
| spur | `lepod.spurbench` | the sampling loop on transistors locked to the fitted oscillator stand-in, and the sampler's kick on the settled transistor tank at a fixed vctrl, each with 10 mV of supply ripple (`doc/notes/spur-in-lock.md`) |
| power | `lepod.powerbench` | the whole deck with every block on, each block's supply read apart |
| model | `lepod.modelbench` | block runs at the corner, then the phase-domain model (`doc/model.md`) |
| logic | `lepod.logicbench` | the RTL around the loop plant in Icarus and Verilator, and a reset test (`doc/logic.md`) |

## The loop bench

`python3 -m lepod.loopbench` shows lock by the specification's two runs at every corner. The
whole transistor loop from its operating point is held open for about 25 reference cycles, takes
about 92 to lock and 56 to 70 after a 10 ps phase step, and `make loop` took 2523 to 3022 s of
one core for it (42 to 50 minutes), over the 30 minutes past which the specification lets two
runs serve. The choice is fixed at every corner, not made at run time, so that CI does the same
work on every machine. The bench prints cpu_s_per_cycle and projected_cpu_s (the whole loop's
CPU at that rate) to show it.

Every transistor run is judged only once the tank has settled. After the operating point the
varactor gate bias vgate drifts with a tail of 60 to 80 ns and moves the tank by several MHz, and
.ic cannot seed the varactors' charge (`doc/notes/loop-settled-start.md`). Each transistor run
therefore starts from its operating point with the reference running from 2 ns and the gm cell
held off, so that the filter holds vctrl, and the loop closes at the first reference edge after
100 ns: the gm cell is enabled 2 ns before that edge, between two gate pulses. The bench prints
the drift over the 10 ns after that edge at the fixed vctrl as drift_mhz, which must stay within
0.5 MHz.

1. Runs the transistor deck before its reference starts at vctrl 0.4 V and 0.6 V, measures the
   oscillator gain, and steps the band until the 7.5 GHz point lies between 0.35 and 0.65 V.
2. Measures, at the corner, the gm cell's charge per pulse against held input at every gm code,
   the sampler's share of the tank swing, the dividing trim codes and the filter's resistor and
   capacitors, with the model bench's block decks, and keeps the trim code as the logic does.
3. Warm-up: two runs held open to 110 ns, the second at the first's 7.5 GHz point. Their
   frequencies before the enable edge give the settled gain and the 7.5 GHz point with the
   reference's pull in them, and the second gives the swing, common level and drift.
4. Chooses the gm code whose bandwidth lies nearest 4.3 MHz, and sets the settling run's length
   from the model with the measured characteristic.
5. Settling run: the oscillator and the dividers are the stand-ins of `spice/behavioural.sp`, the
   oscillator's fitted to the warm-up (settled gain, 7.5 GHz point, swing and common level). The
   sampler, gm cell, pulser, filter, vwin, pfd, pump and bias stay on transistors. It starts 20 ps
   from the lock point that the detector runs give and runs until the model has it settled within
   1 ps, plus 15 cycles, then the reference steps by 10 ps and it runs as long again.
   settle_locked and step_locked judge the last 10 reference cycles before the step and at the
   end. agreement_pct is the largest difference between this run's phase errors after the step
   and the model's, started from the run's own state at the step (phase error, vctrl and the
   filter's zero node), as a share of the step.
6. Transistor runs: the whole deck, held open as in the warm-up, twice. The first run's enable
   edge is placed 6 ps above the settling run's lock point from the warm-up's record, the
   second's 6 ps below it from the first run's record. The gm cell's first pulses after its
   enable carry a start charge of their own, a hand-off event printed as start_charge_fc, so ten
   reference cycles are judged from the third edge after each enable edge. A run whose judged
   cycles start on the wrong side or nearer than 0.7 of the aim is run once more, placed from
   its own record with its enable edge aimed past the phase that the gm cell's start moved. The
   first 20 ns after the first run's enable edge are timed for cpu_s_per_cycle.

A run is locked when each of its judged reference cycles holds exactly 30 oscillator cycles and one
fb edge, every fb period holds 30 oscillator cycles, and cnt gives one edge every eight fb edges
with no longer gap at either end. The settling run must also hold its phase error within 1 ps over
the last 10 cycles, with its remaining approach (a fit of the last 20 cycles to a decaying and an
alternating term) within 1 ps, after a start at least 10 ps away. Each transistor run must end
nearer the lock point than it started, the two must start on opposite sides, and every pair of
cycles that starts at least 1.5 ps from lock must move the filter's charge against the phase error.
locked is 1 when all of these hold and drift_mhz is within 0.5 MHz. Figures name their run by the
prefixes warm_, settle_, step_ and transistor_ (transistor_above_ and transistor_below_ for its two
runs). The judgements are product code in `lepod/judge.py`, with known-answer tests in
`tests/test_judge.py` that fail a loop 2 MHz off lock, a missing fb edge, a run that moves away
from lock and a tail still settling.

`make loop` runs the whole transistor loop at tt, ss_hot and ff_cold (`--full`, about an hour of
one core each): the same warm-up, the loop closed 20 ps from the detector's lock point, settled,
a 10 ps step of the reference and settled again, with agreement_pct from the step on transistors.
It writes `doc/lock_transient_<corner>.png`, and `doc/notes/loop-lock-attempts.md` records its
runs, failures included.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics |
| `spice/` | Coils, top level, serializer load, behavioural stand-ins |
| `rtl/` | Start-up, band search, Kvco, trim and lock logic in SystemVerilog |
| `lepod/` | Benches, measurements, judges, the model, the loop plant |
| `benches/blocks/` | Block testbenches of the feedback chain, pfd and pump, vwin and bias |
| `benches/corners/` | Corner and crossing headers for runs outside signoff |
| `tests/` | pytest tests; `tests/cases/` holds the inputs that the project writes, faults included |
| `signoff/` | Configuration, locked limits and the pending list |
| `doc/` | Design review, model and logic guides, notes on design failures, plots |
