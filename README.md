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
| Loop locked, two runs | 1 | 1 | 1 | 1 | loop bench, joined |
| Settling run: start from lock, last 10 cycles' span | 17.2 ps, 0.133 ps | 12.9 ps, 0.076 ps | 18.2 ps, 0.116 ps | | loop bench, joined, 93, 101 and 97 cycles, oscillator and dividers as stand-ins fitted at the corner |
| Transistor run: counts, pairs judged, wrong corrections | 30, 9, 0 | 30, 9, 0 | 30, 9, 0 | | loop bench, joined, 10 cycles from 6 ps off lock |
| Divider cycles in a reference cycle in the transistor run | 15 | 15 (trim 2) | 15 | | loop bench, joined; ss_hot after the trim decks started each code on its own |
| Band, trim, gm code, Kvco at 0.4 to 0.6 V | 8, 3, 0, 453 MHz/V | 8, 5, 2, 477 MHz/V | 10, 3, 0, 469 MHz/V | | loop bench, joined |
| Model agreement with the settling run | 4.9 % | 9.2 % | 21.0 % (miss) | at most 20 % | loop bench with the gm cell measured behind the sampler, CI's run of d2a7192 |
| CPU per reference cycle, whole deck of 444 MOS | 21.1 s | 17.6 s | 21.0 s | | loop bench, joined, with up to nine simulations on the machine |
| Oscillator lowest and highest frequency | 7.044, 8.018 GHz | 7.045, 8.121 GHz | 7.030, 7.915 GHz | at most 7.35, at least 7.65 GHz | vco bench, joined |
| Least band overlap | 324 % | 253 % | 408 % | at least 30 % | vco bench, joined |
| Kvco near 7.5 GHz, pushing | 438 MHz/V, -625 MHz/V | 454 MHz/V, -894 MHz/V | 438 MHz/V, -534 MHz/V | | vco bench, joined |
| Drift of a fixed band, -40 to 125 C, window margin left | -109 MHz, -58 MHz (miss) | -70 MHz, +4.6 MHz | -132 MHz, -90 MHz (miss) | | vco bench, joined; the plan needs a margin of at least 0 |
| Frequency error 10 ns after start, worst pull after hand-off | 2.92 MHz, 0.04 MHz | 0.30 MHz, 0.028 MHz (divider stopped, vcobuf neutralized) | 4.61 MHz, 0.03 MHz | | vco bench, joined; the plan allows 0.5 and 0.15 MHz; at tt and ff_cold no trim code stops the divider |
| Divider range with the kept code | 6.615 to 7.812 GHz | 6.823 to 7.742 GHz | 6.785 to 8.222 GHz | 7.35 to 7.65 GHz | divider bench, CI's run of d2a7192 |
| ct amplitude, vcobuf current | 0.478 V, 4.18 mA | 0.426 V, 3.71 mA | 0.457 V, 4.42 mA | | divider bench, joined; ss_hot with the neutralized vcobuf, tt and ff_cold before it |
| Duty and swing at the serializer input | 49.99 %, 776 mVpp | 49.99 %, 693 mVpp | 49.99 %, 754 mVpp | 47 to 53 %, at least 400 mVpp | duty bench, CI's run of d2a7192; 20 mismatch samples at tt gave 49.51 to 51.20 % |
| Detector gain, codes 0 to 3 | 6.0, 8.1, 10.3, 14.2 uA/rad | 4.2, 5.7, 7.1, 9.8 uA/rad | 6.3, 8.3, 11.1, 15.2 uA/rad | | pd bench, vctrl 0.6 V |
| Gate pulse, hold-in | 0.395 ns, 0.66 MHz | 0.414 ns, 1.15 MHz | 0.373 ns, 1.64 MHz | | pd bench |
| Jitter at 3.75 GHz, with and without the reference | 0.123, 0.066 ps | 0.130, 0.086 ps | 0.121, 0.060 ps | at most 1.5 ps | model bench, joined, an estimate |
| Bandwidth, phase margin | 4.66 MHz, 63.4 deg | 3.91 MHz, 63.5 deg | 4.68 MHz, 63.2 deg | 2.5 to 7.5 MHz, at least 55 deg | model bench, joined |
| Cold-start lock time | 23.3 us | 16.2 us before the longer Kvco windows | 23.05 us | at most 30 us | model bench, joined, the RTL in Icarus around the plant; tt in CI's run of d2a7192, ff_cold by hand on that run's parameters with the mended plant |
| Reference spur | fails, loop runs 5.9 MHz off (miss) | fails, loop runs 3.3 MHz off (miss) | fails, loop runs 7.6 MHz off (miss) | at most -42 dBc | spur bench, joined (ff_cold in CI's signoff run); -60.3 dBc at tt before the blocks were joined |
| Power, transistor deck | 20.1 mW | | | at most 36 mW | power bench, CI's run of d2a7192, every block on with the pump and pfd as at start-up; the logic's power is not included |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0, 0 | logic bench, RTL in Icarus and Verilator |

CI's signoff run of commit d2a7192 (schematic, a clean clone with an empty HOME, on a machine that
also ran up to three other simulations) locked the loop at tt with the model within 4.9 % of the
settling run (gm code 0, band 8, trim 4, 41.3 s of CPU per reference cycle), and locked at ss_hot
and ff_cold too (agreement 9.2 and 21.0 %, 36.3 and 37.2 s per cycle). The model agreement at
ff_cold misses 20 % and stays pending. The model bench at tt gave 0.125 ps of jitter, 5.04 MHz and 63.1 deg,
and a cold start of 23.26 us. Besides the model agreement at ff_cold, which stays pending, that run
failed on four things, each mended after it and checked by hand but not by a second whole CI run:

| Failure in that run | Mend |
|---|---|
| vco bench timed out at 30 minutes at every corner, spur bench at 30 | vco and spur get 45 minutes, pd 30 |
| model bench at ss_hot stopped in its share run (phase turned 2.56 rad) | share run 50 MHz from 7.5 GHz; the model bench at ss_hot by hand (signoff sim) then read a share of 0.532 and met its rows: 0.131 ps, 4.13 MHz, 63.3 deg, 23.28 us (doc/notes/model-share-detune.md) |
| cold start at ff_cold took 46.35 us with one restart | the plant sent a feedback edge twice; fixed, 23.05 us by hand on that run's parameters (doc/notes/logic-helper-edge-repeat.md) |
| model bench took 48 of its 50 minutes at tt | model gets 60 minutes |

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
| `make loop` | Runs the whole closed transistor loop at tt and writes `doc/lock_transient.png` (about an hour). |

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
| vco | `lepod.vcobench` | the oscillator with its coil and real loads, every band at three control levels, pushing, settling, pulls and drift |
| divider, duty | `lepod.dividerbench` | vcobuf, ct coil, spdiv, outbuf and the serializer load, driven by a source fitted to the real oscillator at the corner; the trim chosen as the logic chooses it and both edges bisected |
| pd | `lepod.pdbench` | pulser, sampler and gm cell on the real oscillator; gain, linear range, hold-in and pulse |
| spur | `lepod.spurbench` | the loop in lock without the feedback dividers, the oscillator's phase sidebands, and 10 mV of supply ripple |
| power | `lepod.powerbench` | the whole deck with every block on, each block's supply read apart |
| model | `lepod.modelbench` | block runs at the corner, then the phase-domain model (`doc/model.md`) |
| logic | `lepod.logicbench` | the RTL around the loop plant in Icarus and Verilator, and a reset test (`doc/logic.md`) |

## The loop bench

`python3 -m lepod.loopbench` shows lock by the specification's two runs at every corner:

1. Runs the transistor deck before its reference starts at vctrl 0.4 V and 0.6 V, measures the
   oscillator gain, and steps the band until the 7.5 GHz point lies between 0.35 and 0.65 V.
2. Measures, at the corner, the gm cell's charge per pulse against held input at every gm code,
   the sampler's share of the tank swing, the dividing trim codes and the filter's resistor and
   capacitors, with the model bench's block decks, and keeps the trim code as the logic does.
3. Runs the deck up to just past a first ref edge at 12 ns, reads the frequency over the 4 ns
   before that edge, and steps vctrl once toward 7.5 GHz if it is more than 1 MHz off.
4. Chooses the gm code whose bandwidth lies nearest 4.3 MHz, and sets the settling run's length
   from the model with the measured characteristic, so that the loop has settled within 1 ps ten
   reference cycles before the end, plus five cycles.
5. Settling run: the oscillator and the dividers are the stand-ins of `spice/behavioural.sp`, the
   oscillator's fitted to the transistor runs above (frequency and gain about the preset, swing
   and common level). The sampler, gm cell, pulser, filter, vwin, pfd, pump and bias stay on
   transistors. settle_locked is 1 when over the last 10 reference cycles every cycle holds
   exactly 30 oscillator cycles, the phase error moves by at most 1 ps, and the start lay at least
   10 ps from the final phase error. agreement_pct compares this run with the model started from
   the run's own state at the third reference edge (phase error, vctrl and the filter's zero
   node), after the blocks' start from their operating point; agreement_from_start_pct compares
   it from the first edge (`doc/notes/model-agreement-start.md`).
6. Transistor run: the whole deck for 10 reference cycles, its first ref edge 6 ps from the
   settling run's lock point. Every cycle must hold exactly 30 oscillator cycles, and every pair
   of cycles that starts at least 1.5 ps from lock must move the filter's charge against the
   phase error. The first 20 ns are timed for `cpu_s_per_cycle`.

locked is 1 when both runs pass. Figures name their run by the prefix settle_ or transistor_.
The judgements are product code in `lepod/judge.py`, with known-answer tests in both orders in
`tests/test_judge.py`. Two runs serve at every corner because the whole loop takes about 100
cycles at 17 to 21 s of CPU each, over 30 minutes of one core, and its preset runs add more. The
bench always takes the two runs rather than choosing by a measured time, so that CI does the same
work on every machine.

`make loop` runs the whole loop at tt (`--full`); `doc/notes/loop-lock-attempts.md` records its
results, failures included, and `doc/lock_transient.png` is the plot of its third attempt, on the
first cut of the blocks.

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
