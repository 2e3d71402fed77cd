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

RESULTS_TABLE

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
   frequency and amplitude, and steps the band until the 7.5 GHz point lies between 0.35 and
   0.65 V.
2. Runs once more at that vctrl and times the sampling edge and the gate pulse against ref.
3. Chooses the gm code whose loop estimate gives the bandwidth nearest 4.3 MHz, places the first
   ref edge 14 ps from the expected lock point, and sets the run length from the sampled loop
   estimate (`lepod/loopmodel.py`) so that the loop has settled within 1 ps ten reference cycles
   before the end, plus five cycles of margin.
4. Times a 20 ns slice and prints the CPU time per reference cycle.
5. Runs the loop and prints `locked`. locked is 1 when, over the last 10 reference cycles, every
   cycle holds exactly 30 oscillator cycles, the phase error moves by at most 1 ps, and the start
   lay at least 10 ps from the final phase error.

It also prints the ct amplitude, the vcobuf current and the number of divider cycles in each
reference cycle, which show the self-powered divider dividing in the loop.

CPU_NOTE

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
