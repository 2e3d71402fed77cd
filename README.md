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
 bias -> currents, vmid, vlo, vhi
```

Every leaf is an xschem schematic on sg13_lv devices, cap_cmim and rppd (`xschem/`). The three
coils are centre-tapped pi models of Q 10 (`spice/coils.sp`), and the top level that joins the
leaves is hand-written SPICE (`spice/lepod_top.sp`). Junction areas come from the kit's pre-layout
estimate, which the device models compute from width and fingers. Wire loads are estimated
capacitors beside the devices.

## Results

Each figure comes from the schematic netlists (pre-layout, kit junction estimates, estimated
wire loads) in the bench that the last column names; the loop rows come from one
`signoff run signoff/lepod.toml` of the code as committed. The settling run of the loop bench has
the oscillator and dividers as stand-ins fitted at the corner, and says so. Nothing is drawn yet,
so no figure comes from an extracted layout, and the model rows have no model yet. The Limit
column holds the specification's limits only, and a figure that misses one is marked (miss).

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Loop locked, two runs | 1 | 0 (miss) | 0 (miss) | 1 | loop bench in `signoff run`, both runs |
| Settling run: start from lock, last 10 cycles' span, counts | 14.2 ps, 0.359 ps, 30 to 30 | 6.8 ps, 27.6 ps, 30 to 30 | 26.8 ps, 26.8 ps, 30 to 30 | | schematic with oscillator and divider stand-ins fitted at the corner, loop bench in `signoff run`, 91, 116 and 84 cycles |
| Transistor run: counts, start from lock, pairs judged, wrong corrections | 30 to 30, 6.9 ps, 9, 0 | 30 to 30, 6.7 ps, 9, 9 | 30 to 30, 6.9 ps, 9, 9 | | schematic, loop bench in `signoff run`, 10 cycles |
| Divider cycles in each reference cycle, ct amplitude, vcobuf current | 15, 0.637 V, 4.22 mA | 30 (not dividing), 0.649 V, 3.66 mA | 15, 0.619 V, 4.22 mA | | schematic, loop bench in `signoff run`, last 4 cycles of the transistor run |
| Band, gm code, Kvco, tank swing | 8, 0, 363 MHz/V, 0.989 V | 8, 0, 308 MHz/V, 0.911 V | 10, 0, 417 MHz/V, 0.994 V | | schematic, loop bench in `signoff run`, runs before the reference starts |
| CPU per reference cycle, whole deck | 18.0 s | 16.6 s | 17.4 s | | schematic, loop bench in `signoff run`, first 20 ns of the transistor run, three corners at once |
| CPU of the settling and transistor runs | 442 s, 241 s | 574 s, 222 s | 412 s, 238 s | | loop bench in `signoff run` |
| MOS devices, whole deck and settling run | 549, 334 | 549, 334 | 549, 334 | | netlists of the loop bench |
| Whole loop locked, outside CI | 1 (attempt 3), 0 (miss, attempt 5) | not run | 0 (miss, attempt 4) | 1 | schematic, loop bench with `--full`, attempts in `doc/notes/loop-lock-attempts.md` |
| Oscillator lowest frequency (band 0, 0.3 V) | 6.902 GHz | 6.936 GHz | 6.856 GHz | at most 7.35 GHz | schematic, oscillator block bench `benches/blocks/vco.sp` |
| Oscillator highest frequency (band 15, 0.9 V) | 8.121 GHz | 8.295 GHz | 7.961 GHz | at least 7.65 GHz | schematic, `benches/blocks/vco.sp` |
| Least band overlap | 115 % | 49 % | 212 % | at least 30 % | schematic, `benches/blocks/vco.sp` |
| Kvco near 7.5 GHz (0.5 to 0.7 V) | 302 MHz/V | 189 MHz/V | 386 MHz/V | | schematic, `benches/blocks/vco.sp` |
| Divider range, trim code 3 (ff_cold: 7) | 7.325 to 8.05 GHz | codes 1 and 2 only, about 0.05 V swing (miss) | 7.369 to 7.975 GHz (miss) | 7.35 to 7.65 GHz | schematic, divider block bench `benches/blocks/divider.sp`, ideal drive |
| Output swing and duty at the serializer input | 747 mVpp, 49.98 % | 698 mVpp, 49.97 % | 725 mVpp, 49.99 % | 400 mVpp, 47 to 53 % | schematic, `benches/blocks/outbuf.sp`, 0.5 V peak input, no mismatch |
| Detector gain, gm codes 0 to 3 | 3.6, 5.8, 9.0, 11.6 uA/rad | 4.8 (code 1) | 5.4 (code 1) | | schematic, `benches/blocks/pd.sp`, vctrl held at 0.6 V |
| Gate pulse width | 0.389 ns | 0.388 ns | 0.361 ns | | schematic, `benches/blocks/pd.sp`, ideal ib |
| Oscillator drift at a fixed band, -40 to 125 C | -35.7 MHz | | | | schematic, `benches/blocks/vco_drift.sp`, tt process |

The specification's rows are judged by `signoff run signoff/lepod.toml`. Row lock_tt is met there.
Apart from the loop, none of the figures above is a signoff figure yet, because their benches are
block benches used during design, driven by ideal sources.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI
prints. At ss_hot and ff_cold the loop does not lock because the gm cell adds charge of one sign
when vctrl sits near 0.4 V (`doc/notes/gmcell-output-level.md`).

## Quick start

You need the tools of this machine on PATH (xschem, ngspice, and the `signoff` command) and the
SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). Each command below installs the Python packages
it needs (numpy, scipy, matplotlib, pytest) and builds the netlists from the schematics first.

| Command | What it does |
|---|---|
| `make loop` | Runs the whole closed transistor loop at tt and writes the lock transient to `doc/lock_transient.png`. |
| `make all deps && signoff sim signoff/lepod.toml loop --corner tt` | Runs the loop bench, the two runs that serve in CI, at one corner (about 20 minutes). |
| `make test` | Runs the tests: measurement code and the lock judgement against known answers, the loop model, the deck writer, and the structure of every leaf netlist. |

`bash .ci/run` is what CI runs: it builds everything from source, runs `make test`, runs
`signoff run signoff/lepod.toml` whole and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine. It judges what the project builds at the
corners tt, ss_hot and ff_cold against the locked limits in `signoff/lepod.limits.toml`, which are
a copy of the specification's rows. Only its last line `SIGNOFF PASS` is a sign-off. Until every
row is met its last line reads `SIGNOFF OPEN`, which means that everything that failed stands on
the pending list.

## The loop bench

`python3 -m lepod.loopbench` is the signoff bench `loop`. Inside signoff it includes
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; run by hand it takes the corner headers in
`benches/corners/` and the netlists in `build/`. It does what the logic would do from a preset
state, measures every value it uses at the corner it runs, and then shows lock by the
specification's two runs:

1. Runs the transistor deck before its reference starts at vctrl 0.4 V and 0.6 V, measures the
   oscillator gain, and steps the band until the 7.5 GHz point lies between 0.35 and 0.65 V, where
   the varactor still tunes steeply. The gm cell is enabled as in lock, because enabling it pulls
   the oscillator by 1.6 MHz at tt; the loop stays open until the first gate pulse.
2. Runs the same deck up to just past a first ref edge at 12 ns, reads the frequency over the
   4 ns before that edge, and steps vctrl once toward 7.5 GHz if it is more than 1 MHz off. This
   run also gives the swing and common level of the tank, the sampling edge and the gate pulse.
3. Chooses the gm code whose loop estimate gives the bandwidth nearest 4.3 MHz, and sets the
   settling run's length from the sampled loop estimate (`lepod/loopmodel.py`, with the gm cell's
   current limit), so that the loop has settled within 1 ps ten reference cycles before the end,
   plus five cycles of margin.
4. Settling run. The oscillator and the dividers (vco, vcobuf, spdiv, outbuf, cmldiv2, divmux,
   tspc15, tspc8) are the stand-ins of `spice/behavioural.sp`. The oscillator's stand-in is fitted
   to the transistor runs of steps 1 and 2 (frequency and gain about the preset, swing and common
   level); the dividers' stand-ins divide by their ratios and feed only the disabled pfd and the
   counter. The sampler, gm cell, pulser, filter, vwin, pfd, cp and bias stay on transistors. The
   first ref edge lies about 16 ps from the expected lock point. settle_locked is 1 when, over the
   last 10 reference cycles, every cycle holds exactly 30 oscillator cycles, the phase error moves
   by at most 1 ps, and the start lay at least 10 ps from the final phase error.
5. Transistor run. The whole transistor deck at the vctrl of step 2 for 10 reference cycles,
   with its first ref edge 6 ps from the settling run's lock point. Up to that edge it is the
   deck of step 2, so the edge is placed from that run's crossings. Every cycle must hold exactly
   30 oscillator cycles, and every pair of cycles that starts at least 1.5 ps from the lock point
   must move the filter's charge against the phase error (at least three such pairs). Pairs are
   used because vwin, clocked at half the reference rate, loads vctrl differently in alternate
   cycles (see the notes). The first 20 ns of this run are timed for the CPU per reference
   cycle.

locked is 1 when both runs pass. Every figure that the bench prints names its run by its prefix
(settle_ or transistor_); the transistor run also prints the ct amplitude, the vcobuf current and
the number of divider cycles in each reference cycle, which show the self-powered divider dividing
in the loop. The judgements are product code in `lepod/judge.py`, with known-answer tests in both
orders in `tests/test_judge.py`.

Two runs serve because the whole loop takes over 30 minutes of one core a corner. The whole loop
needs about 91 cycles at tt after a reference that starts at 60 ns (the oscillator's loads settle
for tens of ns at a fixed vctrl), and open-loop runs of 62 ns each to preset vctrl within 0.2 MHz,
because the detector holds only about 1 MHz of frequency error. At the 16 to 31 s of CPU per
reference cycle that the bench has measured on this machine, that is 30 to 55 minutes for the run
and 5 to 20 more for its preset. The bench always takes the two runs rather than choosing by a
measured time, so that CI does the same work on every machine; it still prints
`cpu_s_per_cycle` and the whole loop's projection (`projected_cpu_s`, the run alone).

`make loop` runs the whole loop at tt (`--full`), which takes about an hour with its open-loop
runs; `doc/notes/loop-lock-attempts.md` records its results, failures included. Its third run
locked at tt (last 10 cycles within 0.593 ps, start 50.2 ps away), and `doc/lock_transient.png` is
that run's plot. Its fifth run, with the bench as it is now, started 10.6 ps away and had not
settled after 91 cycles (last 10 cycles within 1.216 ps, locked = 0), likely because the detector is
weaker in the loop than the block-bench gain that sets the run length.

`spice/behavioural.sp` holds behavioural stand-ins of every leaf. Besides the settling run above,
they serve as a development aid: `--full --transistors LIST` keeps the named leaves on transistors
and the rest on stand-ins. `doc/notes/loop-swaps.md` records what each swap changed when the loop
was first closed.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics |
| `spice/` | Coils, top level, serializer load, behavioural stand-ins |
| `benches/blocks/` | Block benches used while designing each leaf |
| `benches/corners/` | Corner headers for runs outside signoff |
| `lepod/` | Raw-file reader, measurements, loop model, loop bench |
| `tests/` | pytest tests |
| `signoff/` | Configuration, locked limits and the pending list |
| `doc/` | Design review, notes on design failures, plots |
