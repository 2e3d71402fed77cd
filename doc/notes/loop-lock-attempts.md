# Closed transistor loop: lock attempts at tt

Every leaf on transistors, started from preset codes and voltages. The figures come from the
schematic netlists, each from the loop bench run named in its heading.

## Attempt 1: lock point taken at the wrong crossing

The first ref edge was placed 13 ps from the falling crossing of tp - tn, which the behavioural
stand-ins lock to. The transistor detector locks to the rising crossing instead, with the sampling
edge about 12 ps ahead of it: the gm cell and its sampler give the opposite sign to the stand-in,
and either sign is stable at one of the two crossings. The start would therefore have lain about 54 ps
from the lock point, which the current-limited detector needs far more than the run's 72 cycles to
work off (a start 47 ps away, with the stand-in oscillator and the transistor detector, was still
4 ps from lock after 91 cycles). The run was stopped before its loop transient, once this was seen. Fix: the bench takes the lock crossing from the detector, and counts oscillator cycles on
whichever crossing lies farther from the reference edges.

## Attempt 2: cycle slips from a preset 3.6 MHz off

Band 8, vctrl preset to 0.5639 V, where the open-loop runs had read 7.49991 GHz over 7 to 10 ns.
The loop never locked: the phase error drifted by about 2 ps in every reference cycle, and the
last 10 cycles moved by 9.4 ps. Between 40 and 136 ns the oscillator ran at 7.4961 GHz with vctrl
stuck near 0.5632 V.

Cause: the oscillator's frequency at a fixed vctrl keeps moving for tens of ns after the start
(in a 60 ns open-loop run at tt it fell by 3.4 MHz between 12 and 56 ns, while the divider's swing
settled from 0.37 to 0.29 V and vctrl's own mean moved by 1.5 mV), so the 10 ns reading was wrong
by several MHz. The gm cell saturates about 4 ps from lock at 10 uA (code 0), so the proportional
path holds only about 1 MHz of error and the integral path slews vctrl by about 60 uV a cycle. A
few MHz of error is therefore beyond the loop's pull-in, and it slips cycles. At ff_cold the same
run (band 10, 0.4717 V) slipped at about 9 MHz.

Fix in the bench: the reference starts at 60 ns, and the open-loop frequency is read over the
12 ns before it. The design fix, a gm cell with a wider linear range and more current at its
limit, is open.

## Attempt 3: locked at tt

Same bench with the late reference: band 8, gm code 0, vctrl preset to 0.5705 V where the open-loop
frequency read 7.49988 GHz over the 12 ns before the reference, 69 reference cycles. The loop
locked: every one of the last 10 cycles held exactly 30 oscillator cycles, the phase error moved
by 0.593 ps over them, and the start lay 50.2 ps from the final phase error. The divider divided
in every cycle (15 divider cycles a reference cycle) with ct at 0.637 V peak and vcobuf at
4.14 mA. The run took 3365 s of CPU (43.9 s a reference cycle over its 20 ns slice).
Its plot has since been replaced by the plots of the whole loop at each corner (below).

The start lay 50 ps away, not 13 ps, because the lock sits about 6 ps after the falling crossing
of tp - tn and not at the rising crossing that attempt 1 had inferred from a run that had not
settled. The loop slewed at about 1 ps a cycle with the gm cell at its current limit and settled
within the run. The bench now takes the falling crossing with the sampling edge 6 ps after it.

The same bench at ff_cold (band 10, 0.4552 V, 7.50000 GHz open loop, 64 cycles) did not lock.
Its start lay 36 ps before the crossing that it measures, near the detector's other zero; the
error stayed there for about 10 cycles and then ran off by up to 2 ps a cycle, so the last 10
cycles moved by 20.5 ps. Sixty-four cycles are far too few for a start that far out with a
current-limited detector.

## Attempt 4: start placed from a kicked crossing

The whole loop again at tt (`--full`), and at ff_cold beside it, both by hand. At tt, band 8, gm
code 0, vctrl preset to 0.5707 V (7.49993 GHz open loop), 68 cycles: the last 10 cycles held 30
each within 0.388 ps, but the start lay only 3.8 ps from the final error (-59.4 against
-55.7 ps), so locked = 0. The run cost 1628 s of CPU after 62 ns open-loop runs of about 300 s
each. At ff_cold (band 10, 0.4553 V, 61 cycles) the last 10 cycles moved by 11.3 ps, for the
reason in the note on the gm cell at a low vctrl.

Cause: the start was placed from the open-loop crossing nearest the sampling edge, which falls
about 200 ps after that run's first ref edge, and the sampler's first kick had already moved the
tank there; the start landed about 12 ps from where it was aimed. Fix: the bench now carries the
last crossing from before the open-loop run's ref edge on by whole periods, as the two runs do,
and aims 16 ps beyond the lock point that it assumes.

## Attempt 5: placed right, too slow to settle

The whole loop at tt by hand (`--full`) after both fixes: band 8, gm code 0, vctrl preset to
0.5755 V (7.50014 GHz over the 12 ns before the reference), 91 cycles. The start lay 10.6 ps from
the final error, as aimed (-44.4 against -55.0 ps), every cycle counted 30, but the last 10 cycles
still moved by 1.216 ps, so locked = 0. The phase approached lock at about 0.15 ps a cycle, far
slower than the loop estimate (largest difference 108 % of the start), which takes the gm cell's
gain and current limit from its block bench at vctrl 0.6 V and an ideal bias current. The run cost
1849 s of CPU after three 62 ns open-loop runs. Measuring the detector at the corner in the same
run, as the corner work plans, would set a run long enough.

# Two runs in place of the whole loop

The loop bench now shows lock by the specification's two runs (see the README). The runs below
were made by hand with the bench, every leaf on transistors except where a line says stand-in.

## First runs at each corner

The settling run locked at tt: it started 14.1 ps from its final phase error, and over the last 10
of 91 cycles every cycle held 30 oscillator cycles with the phase within 0.328 ps. Its lock point
lay 11 ps after the falling crossing of tp - tn at the sampling edge, not the 6 ps that placed its
start. It did not lock at ss_hot (start 2.2 ps from the final error, which was no lock point, last
10 cycles within 26.1 ps, counts 30 to 31) or at ff_cold (start 19.7 ps away, last 10 cycles within
28.5 ps). At both corners the phase ran through a whole period while the filter's charge rose in
every cycle; the note on the gm cell at a low vctrl has the cause.

The transistor run counted exactly 30 in each of its 10 cycles at tt and ff_cold, but half of its
cycles read a wrong correction, because vwin loads vctrl differently in alternate cycles (note on
vctrl load switched at half the reference rate). The bench now judges pairs of cycles.

## Two runs at tt after the fix

Band 8, gm code 0, vctrl 0.5664 V preset from an open-loop frequency of 7.50087 GHz over 8 to
12 ns. The settling run locked as above (0 wrong corrections in 57 judged pairs). The transistor
run started 3.2 ps from the settling run's lock point, counted exactly 30 in every cycle, and
moved the filter's charge the right way in all 8 pairs judged; it ended 1.4 ps on the other side.
The divider gave 15 cycles in each reference cycle with ct at 0.638 V peak and vcobuf at 4.17 mA.
locked = 1. The transistor run's first 20 ns cost 20.6 s of CPU per reference cycle, the
settling run 475 s and the transistor run 260 s.

## Two runs with the gm cell enabled before the reference

The open-loop runs had the gm cell disabled, which moves the oscillator by 1.6 MHz (note on the
pull of the gm cell's enable), so the transistor run started 3.2 ps from the lock point where 6 ps
was aimed. With every run on the closed loop's own deck, the signoff run at tt placed it 6.9 ps
away and locked: the settling run started 14.2 ps from lock and held its last 10 cycles within
0.359 ps, and the transistor run counted 30 in every cycle with the right correction in all 9
pairs judged. The preset read 0.74 MHz high over 8 to 12 ns, and the oscillator's slow settling
carried the phase to 13.6 ps from lock by the end of the 10 cycles, with every correction still
against it. ss_hot and ff_cold failed as before.

## Two runs on the repaired blocks

The gm cell now switches its outputs at their sources (note on the gm cell's output level), the
pulser times its pulse by ramps against a resistor threshold, and the feedback chain, vwin and
filter hold fewer devices (444 MOS in the whole deck). The loop bench now measures the gm cell's
charge against held input, the sampled share of the swing and the trim code at the corner before
it plans the runs.

The first run of this kind stopped at ff_cold in the open-loop run: ngspice reported a time step
too small at the varactors' control node 6 ps after start, since the varactor gates are coupled
through MIMs and the tank started from an offset `.ic`. The tank and the divider are now started
by short current pulses, as the oscillator bench does. At ss_hot the settling run then settled
(last 10 cycles within 0.038 ps) but started only 8.9 ps from its lock point, because the lock
point there lies about 7 ps from the tt value that placed the start, so settle_locked read 0. The
start now lies 20 ps from that point instead of 16.

With both changes, run by hand on the joined blocks, all three corners lock:

| Corner | Settling run: start, last 10 span, cycles | Transistor run: counts, pairs, wrong | Divider in the transistor run |
|---|---|---|---|
| tt | 17.2 ps, 0.133 ps, 93 | 30, 9, 0 | 15 a reference cycle |
| ss_hot | 12.9 ps, 0.076 ps, 101 | 30, 9, 0 | 30, not dividing at trim 5 |
| ff_cold | 18.2 ps, 0.116 ps, 97 | 30, 9, 0 | 15 a reference cycle |

In every transistor run the phase moved 4 to 18 ps away from the settling run's lock point over
the 10 cycles while each pair corrected against it, so the transistor oscillator runs up to about
3 MHz from the fitted stand-in once the reference starts. The model from the same start differs
from the settling run by 24 to 51 % of the start (agreement_pct); the transistor loop crosses
zero after about 13 cycles at tt where the model takes about 20.

## Two runs with the gm cell measured behind the sampler

The model's miss came from the detector run, which stepped the gm cell's inputs with sources (note
on the detector measured outside its loop). With the gm cell measured behind the sampler, the
bench chose gm code 0 at tt and ss_hot, and the model agreed with the settling run within 5.2 %
of the start at tt and 10.9 % at ss_hot (loop bench by hand). At tt the loop locked: the settling
run started 24.2 ps from lock and held its last 10 cycles within 0.185 ps, and the transistor run
counted 30 in every cycle with the right correction in all 9 pairs judged, at 38.0 s of CPU per
reference cycle. ss_hot locked the same way (start 23.2 ps, last 10 cycles within 0.165 ps, 9
pairs right, 35.2 s of CPU per cycle), with spdiv still at 30 cycles a reference cycle at trim 5.

## Two runs from a settled start (tt)

The transistor runs now start from their operating point with the reference running and the gm
cell held off until the first reference edge after 100 ns (note on the settled start). Loop bench
by hand at tt, schematic, run /work/scratch/loop_tt2, on a machine with about eight simulations
at once:

| Figure | Value |
|---|---|
| Warm-up: 7.5 GHz point, settled gain, drift over 10 ns | 0.5722 V, 417.7 MHz/V (425.3 before settling), 0.321 MHz |
| Settling run: start, last 10 cycles' span, remaining approach | 25.6 ps, 0.215 ps, 0.673 ps |
| After the 10 ps step: span, remaining approach | 0.209 ps, 0.449 ps |
| agreement_pct from the step, settling run | 10.0 % |
| Transistor run above: start, end from the settling run's lock point | +6.83 ps, +5.69 ps |
| Transistor run below: start, end | -7.10 ps, +1.04 ps |
| Both runs: counts, fb edges, cnt spacing, pairs judged, wrong | 30, 1 a cycle, 8, 9 and 8, 0 |
| Frequency before the enable edge, above and below | +0.409, -0.146 MHz |
| CPU per reference cycle, whole deck | 13.9 s |

Both runs end nearer the settling run's lock point, but the run from below crosses it and the run
from above moves slowly, so the transistor loop locks about 2 to 4 ps above the stand-in's lock
point. The two runs held the same vctrl and differed only in the reference's delay, yet their
frequencies before the enable edge differ by 0.55 MHz: the sampler pulls the open tank by an
amount that follows the sampling phase, which the stand-in, a source behind 2 Ohm, cannot show.
A first run of this scheme with one warm-up (run /work/scratch/loop_tt) took the lock point from
the first cycle after the step by an indexing slip, fixed before the run above.

## One transistor run stepped to the other side

To save a second warm-up the bench tried one transistor run: its enable edge placed 6 ps above
the settling run's lock point, ten cycles judged, then the reference stepped by -12 ps and ten
more cycles judged. Loop bench by hand on the resistor-loaded divmux, schematic, runs
/work/scratch/loop3_<corner>, six simulations on the machine:

| Corner | First half: start, end | Second half: start, end | Counts, pairs judged, wrong | fb, cnt |
|---|---|---|---|---|
| tt | +6.47, +5.41 ps | -6.75, +0.02 ps | 30, 9 and 9, 0 | 1 a cycle, every 8 |
| ss_hot | +12.85, +7.04 ps | -5.92, -6.02 ps | 30, 9 and 9, 0 | 1 a cycle, every 8 |
| ff_cold | +4.60, -0.80 ps | -12.82, -3.16 ps | 30, 4 and 9, 0 | 1 a cycle, every 8 |

At ss_hot the second half ended 0.1 ps farther from lock than it started, so it would have read
locked = 0 (the run stopped before its figures on a name slip in the CPU line). Cause: the step
came while the first half was still falling toward lock, with the filter holding the frequency
that carried it there, so after the step the phase went on falling for several cycles before the
loop turned it. The second half judged the first half's momentum, not the loop's pull from its
side. Fix: two transistor runs, each from its own settled start, the second placed from the
first's record, as the architecture's two-run scheme has it.

## Whole loop with a step one edge late

The first `make loop` of this kind at ss_hot (run build/loop/ss_hot on the resistor-loaded divmux,
schematic) locked before the step: it started 21.0 ps from lock and held its last 10 of 93 cycles
within 0.141 ps, with 0.024 ps still to go, one fb edge a cycle and cnt every eight. The step
went in at the nominal time of the edge it was meant to move, but the measured reference edge
lags its nominal start by the pulser's input delay, so the step moved the next edge. The stepped
part was then judged from a start 0 ps away (step_locked 0) and agreement_pct read 102.9 %, the
model started from the unstepped edge. After the step the phase fell from +10.2 ps to -4.3 ps
before returning, and after 56 cycles it was at -0.5 ps. The step now goes in half a cycle ahead
of the edge that it moves, as in the settling run.

## Two transistor runs, and the gm cell's start

With two transistor runs, each judged from its enable edge (loop bench by hand, schematic, runs
/work/scratch/loop4_<corner>, six simulations on the machine), tt and ss_hot locked and ff_cold
did not:

| Corner | Above: start, end | Below: start, end | Pairs judged, wrong | drift_mhz | agreement_pct (settling run) | CPU a cycle | locked |
|---|---|---|---|---|---|---|---|
| tt | +6.77, +5.53 ps | -7.06, +0.93 ps | 9 and 8, 0 | 0.321 | 9.4 % | 14.2 s | 1 |
| ss_hot | +12.39, +6.76 ps | -13.41, -7.84 ps | 9 and 9, 0 | 0.145 | 11.5 % | 13.7 s | 1 |
| ff_cold | +4.31, -0.89 ps | -6.35, -4.14 ps | 4 and 9, 0 and 2 | 0.156 | 6.8 % | 15.5 s | 0 |

Every cycle counted 30, fb gave one edge a cycle and cnt one every eight fb edges. At ff_cold the
run from below drifted from -6.35 to -7.88 ps over its first four cycles, and its first two pairs
of cycles moved the filter's charge by -21.4 and -7.2 fC where the later pairs at the same phase
moved it by +11 to +13 fC. The run from above took -38 and -29 fC in its first two pairs against
about -7 fC that its phase called for. The same first pairs at tt and ss_hot carried about -5 to
-9 fC beyond their phase's share.

Cause: the gm cell's first pulses after its enable carry a start charge of their own, about
-50 fC over the first two cycles at ff_cold, worth 2 to 3 ps of phase through the filter's
proportional path. It is a hand-off event, not the loop in lock, and the judged cycles started at
the enable edge. Fix: the gm cell is still enabled at the placed edge, but the ten judged cycles
start three cycles later, with the loop in lock; the bench prints the start charge and the phase
at the enable edge. The start charge itself is not in the model's hand-off (pending as
model_state_pull).

## The whole loop at every corner

`make loop` on commit 1f5e103 with the resistor-loaded divmux (runs build/loop/<corner>, schematic, every leaf on
transistors, 457 MOS; up to six simulations on the machine). Each run is held open to its enable
edge near 102 ns, closed 20 ps from the detector's lock point, settled, stepped by 10 ps on the
reference half a cycle ahead of the edge it moves, and settled again. The plots are
`doc/lock_transient_tt.png`, `doc/lock_transient_ss_hot.png` and `doc/lock_transient_ff_cold.png`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| drift_mhz over 10 ns at a fixed vctrl | 0.321 | 0.145 | 0.156 |
| Settling: start, last 10 cycles' span, remaining approach | 16.7 ps, 0.174 ps, 0.196 ps | 21.0 ps, 0.141 ps, 0.024 ps | 17.5 ps, 0.077 ps, 0.057 ps |
| After the step: last 10 cycles' span, remaining approach | 0.139 ps, 0.002 ps | 0.628 ps, 0.299 ps | 0.095 ps, 0.025 ps |
| Cycles before and after the step | 92, 61 | 93, 56 | 92, 70 |
| Every judged cycle 30, fb one a cycle, cnt every eight | yes | yes | yes |
| agreement_pct from the step, on transistors | 27.7 % (miss) | 35.1 % (miss) | 16.3 % |
| CPU, whole run | 2906 s | 2523 s | 3022 s |

Each run took 42 to 50 minutes of one core, over the 30 minutes past which the two-run scheme
serves, as the bench's projection from CI's CPU per cycle said.

The model misses the transistor loop's step response at tt and ss_hot. After the step the
transistor loop's phase holds near +10 ps for about three cycles while vctrl already falls, then
undershoots to -3.5 ps (tt) and -4.3 ps (ss_hot), where the model started from the run's own
state turns at once and undershoots to about -1.2 ps. Reading the tank's frequency in each
reference cycle of the tt run against vctrl's mean over it, the frequency follows vctrl's fall
of 4.5 mV after the step with a lag of about four reference cycles (from +0.12 MHz to -0.99 MHz
three cycles after the step and -1.8 MHz after eight, against -2.0 MHz that the settled gain
gives for the same change of vctrl). Neither the model nor the settling run's stand-in carries
that lag: the stand-in is a source behind 2 Ohm, and the model's filter leaves out the
oscillator's tuning network (review of the corners, finding 41). The lag is longer than the
4 ns of the 4 kOhm into 1 pF that the finding names, and its source at the varactors (their
control node's RC or vgate's bias) has not been separated. The settling run's agreement (6.8 to
11.5 %) shows the model's filter and detector, not the oscillator's tuning path. The gap stays
pending as agreement_transistor_step.

At ff_cold vctrl's mean over a reference cycle fell from 0.5153 V before the enable edge to
0.5035 V two cycles after it, the gm cell's start charge (see above) on top of the 17.5 ps
start's own correction.

## Judged from three cycles after the enable

With the judged cycles starting three reference cycles after each enable edge (loop bench by
hand, schematic, runs /work/scratch/loop5_<corner>, up to six simulations on the machine):

| Corner | Above: phase at enable, judged start, end | Below: phase at enable, judged start, end | Pairs judged, wrong | locked |
|---|---|---|---|---|
| tt | +6.77, +6.98, +5.00 ps | -7.06, -6.58, +4.51 ps | 9 and 7, 0 | 1 |
| ss_hot | +12.39, +12.10, +4.20 ps | -13.41, -13.78, -3.83 ps | 9 and 9, 0 | 1 |
| ff_cold | +4.31, +2.50, -0.61 ps | -6.35, -7.62, -1.15 ps | 1 and 9, 0 | 0 |

The filter's charge in the three cycles after the enable edge was -11.5, -26.5 and -2.6 fC
(above) and -7.2, -14.2 and +6.9 fC (below) at ff_cold, against -7.9, -8.1, -4.8 and +1.1, +4.5,
+6.8 fC at tt. At ff_cold the run from above was judged from +2.50 ps, which counted as placed
(at least 0.3 of the 6 ps aimed), and the loop reached lock within four cycles, so only one pair
of cycles started 1.5 ps or more from lock, against the three that the correction judge needs.
Cause: the gm cell's start carried the phase 1.8 ps toward lock before the judged cycles, and the
placing took no account of it. Fix: a run counts as placed only when its judged cycles start at
least 0.7 of the aimed offset away, and a run that is not placed is run again from its own
record with its enable edge aimed past the phase that the gm cell's start moved (7.81 ps for this
run). At tt the run from below crossed the settling run's lock point and ended 4.51 ps above it,
so the transistor loop locks 3 to 5 ps above the stand-in's lock point there.
