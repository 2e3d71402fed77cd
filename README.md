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
wire loads) in the bench that the last column names. Nothing is drawn yet, so no figure comes from
an extracted layout, and the model rows have no model yet.

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Transistor loop locked, in CI | not shown | not shown | not shown | 1 | schematic, loop bench in `signoff run` (see below) |
| Transistor loop locked, whole run outside CI | 1 | not run | 0 | 1 | schematic, loop bench with `--full`, attempt 3 in `doc/notes/loop-lock-attempts.md` |
| CPU per reference cycle, whole loop | 38.4 s | 37.7 s | 40.6 s | | schematic, loop bench in `signoff run`, 20 ns slice |
| Whole loop projected, one core | 53 min | 67 min | 51 min | 30 min before the two-run scheme | schematic, loop bench in `signoff run` |
| Band, gm code, Kvco in the loop | 8, 0, 362 MHz/V | 8, 0, 309 MHz/V | 10, 0, 416 MHz/V | | schematic, loop bench in `signoff run`, open-loop runs at 0.4 and 0.6 V |
| Divider cycles in each reference cycle, in the loop | 15 | 15 | 15 | exactly 15 | schematic, loop bench in `signoff run`, last 4 cycles of the slice |
| ct amplitude, vcobuf current in the loop | 0.646 V, 4.11 mA | 0.662 V, 3.63 mA | 0.617 V, 4.19 mA | ct at least 0.6 V | schematic, loop bench in `signoff run`, last 4 cycles of the slice |
| Oscillator lowest frequency (band 0, 0.3 V) | 6.902 GHz | 6.936 GHz | 6.856 GHz | at most 7.35 GHz | schematic, oscillator block bench `benches/blocks/vco.sp` |
| Oscillator highest frequency (band 15, 0.9 V) | 8.121 GHz | 8.295 GHz | 7.961 GHz | at least 7.65 GHz | schematic, `benches/blocks/vco.sp` |
| Least band overlap | 115 % | 49 % | 212 % | at least 30 % | schematic, `benches/blocks/vco.sp` |
| Kvco near 7.5 GHz (0.5 to 0.7 V) | 302 MHz/V | 189 MHz/V | 386 MHz/V | | schematic, `benches/blocks/vco.sp` |
| Divider range, trim code 3 (ff_cold: 7) | 7.325 to 8.05 GHz | codes 1 and 2 only, about 0.05 V swing | 7.369 to 7.975 GHz | 7.35 to 7.65 GHz | schematic, divider block bench `benches/blocks/divider.sp` |
| Output swing and duty at the serializer input | 747 mVpp, 49.98 % | 698 mVpp, 49.97 % | 725 mVpp, 49.99 % | 400 mVpp, 47 to 53 % | schematic, `benches/blocks/outbuf.sp`, 0.5 V peak input, no mismatch |
| Detector gain, gm codes 0 to 3 | 3.6, 5.8, 9.0, 11.6 uA/rad | 4.8 (code 1) | 5.4 (code 1) | | schematic, `benches/blocks/pd.sp` |
| Gate pulse width | 0.389 ns | 0.388 ns | 0.361 ns | 0.4 ns +-15 % | schematic, `benches/blocks/pd.sp`, ideal ib |
| Oscillator drift at a fixed band, -40 to 125 C | -35.7 MHz | | | | schematic, `benches/blocks/vco_drift.sp`, tt process |

The specification's rows are judged by `signoff run signoff/lepod.toml`. Apart from the loop, none
of the figures above is a signoff figure yet, because their benches are block benches used during
design.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI
prints.

## Quick start

You need the tools of this machine on PATH (xschem, ngspice, and the `signoff` command) and the
SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). Each command below installs the Python packages
it needs (numpy, scipy, matplotlib, pytest) and builds the netlists from the schematics first.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed transistor loop at tt and writes the lock transient to `doc/lock_transient.png`. |
| `make test` | Runs the tests: measurement code against known answers, the loop model, and the structure of every leaf netlist. |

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
state, then runs the whole transistor loop:

1. Runs the deck with the gm cell disabled at vctrl 0.4 V and 0.6 V, measures the oscillator
   gain, and steps the band until the 7.5 GHz point lies between 0.35 and 0.65 V, where the
   varactor still tunes steeply.
2. Times 20 ns of the closed loop with an early reference, and measures the amplitude, the
   sampling edge and the gate pulse against ref.
3. Chooses the gm code whose loop estimate gives the bandwidth nearest 4.3 MHz, and sets the run
   length from the sampled loop estimate (`lepod/loopmodel.py`, with the gm cell's current limit)
   so that the loop has settled within 1 ps ten reference cycles before the end, plus five cycles
   of margin. Where the whole run would take over 30 minutes of one core, it stops here (see
   below).
4. Refines the preset vctrl by secant steps on open-loop runs of 62 ns, reading the frequency over
   the 12 ns before the reference starts, to within 0.2 MHz of 7.5 GHz.
5. Places the first ref edge 13 ps from the expected lock point, runs the loop and prints
   `locked`. locked is 1 when, over the last 10 reference cycles, every cycle holds exactly 30
   oscillator cycles, the phase error moves by at most 1 ps, and the start lay at least 10 ps from
   the final phase error.

It also prints the ct amplitude, the vcobuf current and the number of divider cycles in each
reference cycle, which show the self-powered divider dividing in the loop.

The whole transistor loop is slow to simulate. The loop bench measured 38 to 41 s of CPU per
reference cycle over a 20 ns slice, so the 60 to 90 cycles that the loop estimate asks for take
51 to 67 minutes of one core at each corner (table above), more than 30 minutes. The specification then lets two
runs serve in place of the whole loop: a settling run with the oscillator and dividers as
behavioural models fitted to their benches at that corner, and ten reference cycles on transistors
alone, started in lock, which must show the right count and a correction of the right sign. That
scheme is planned and not built. Until it is, the loop bench in CI times its slice, prints the
projection and `locked = 0` with the reason, and rows lock_tt and lock stand in `signoff/pending`.
`make loop` runs the whole loop at tt regardless (`--full`), which takes about 100 minutes with its
open-loop runs; `doc/notes/loop-lock-attempts.md` records its results, failures included. Its
third run locked at tt (last 10 cycles within 0.593 ps, start 50.2 ps away), and
`doc/lock_transient.png` is that run's plot.

`spice/behavioural.sp` holds behavioural stand-ins of every leaf. They are a development aid for
closing the loop before the transistors were ready: `--transistors LIST` keeps the named leaves on
transistors and the rest on stand-ins. No signoff figure uses them. `doc/notes/loop-swaps.md`
records what each swap changed.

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
