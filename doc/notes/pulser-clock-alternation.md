# Sampling edge moved by the divider in the pulser

## What failed

Every other sampling edge came late. With the reference stepped by exactly 3 ps a cycle, the
falling edges of clks stepped by 1.2 ps and 4.8 ps in turn, so consecutive samples alternated by
about 1.8 ps. The held input followed the edge, not the reference. The figures come from a
transient of the sampler, gm cell, pulser and bias block on an ideal 7.5 GHz tank of 0.915 V
peak (schematic, tt).

The pd bench places its sweep points at alternate cycles on opposite sides of the lock point, so
every negative offset was sampled on one kind of cycle and every positive one on the other. A
shift of about 0.5 ps between the two kinds reads as a 6 % error at 8 ps, which the bench counted
as lost linearity. In a loop the same alternation is a 125 MHz phase modulation of the sampling
instant.

## Cause

The TSPC stage that divides the reference by 2 for clk125 was clocked from r2, the node that
also drives both clock paths. Its gate load differs with its state, so r2's edge, and every edge
after it, alternated with clk125. r2 itself alternated by only 0.56 ps, but the change in its
edge's shape grew to 1.76 ps at clks through the three inverters of the clock path.

## Fix

Open. In a trial schematic (attempt 2, not in the schematic yet) the TSPC stage has its own inverter from r1 (Mrefdp, w=2u l=0.13u ng=1, and Mrefdn, w=1u
l=0.13u ng=1), so r2 drives only the two clock paths. The clock drivers keep their widths. The
table compares the schematic and the trial in the same transient: sine sources of 0.915 V
differential peak at exactly 7.5 GHz on the sampler, the gm cell at code 1 with its output held
at 0.6 V, the pulser on the bias block's current, and a reference of 4.003 ns period (tt, 0.25 ps
time step). Alternation is the peak-to-peak term of a fit of each edge's delay after the
reference edge to a constant, a drift and an alternating term, over the cycles after the first.

| Figure (schematic, tt) | Before | After |
|---|---|---|
| clks falling edge, step per cycle | 1.1 and 4.7 ps in turn | 2.72 to 3.28 ps |
| clks falling edge, alternation | 1.76 ps | 0.22 ps |
| clksb rising edge, alternation | 1.59 ps | 0.16 ps |
| r2 rising edge, alternation | 0.56 ps | 0.11 ps |
| clks delay after the reference edge | 213.7 ps | 218.8 ps |
| clks fall, 80 % to 20 % | 19 to 20 ps | 19 to 20 ps |
| gate pulse | 0.395 ns | 0.395 ns |
| MOS devices in the pulser | 64 | 66 |

What is left comes from r1, which now also drives Mrefdp and Mrefdn, whose gates still see the
divider's switching through their gate-drain capacitance. Three times wider clock drivers (attempt
1) left about 0.2 ps as well, so they are not needed for the alternation. The 5 ps of added delay
is inside the loop and moves only the lock point.

The pd bench ran on the changed pulser at tt only, by hand (`/tmp/runs/pulser/pd_tt_hand`,
schematic). Its oscillator read 362 MHz/V against 212 MHz/V in the earlier run, because other
blocks have changed since, so Kpd and hold-in do not compare one for one.

| Figure (pd bench, schematic, tt) | Before | After |
|---|---|---|
| gate pulse, start after the sampling edge | 0.395 ns, 1.00 ns | 0.394 ns, 1.00 ns |
| Kpd, codes 0 to 3 | 6.0, 8.1, 10.3, 14.2 uA/rad | 5.05, 7.04, 9.00, 11.91 uA/rad |
| linear phase range (10 %) | 3.2 ps | 7.0 ps |
| hold-in at the code nearest 4.3 MHz | 0.66 MHz (code 1) | 1.54 MHz (code 0) |

ss_hot has not been run on the changed pulser (1.15 MHz and 8.1 ps before), nor has the transient
at ss_hot or ff_cold.

## Attempts

1. A trial schematic with the TSPC stage on its own inverter from r1 (Mrefdp, Mrefdn as above),
   the clock drivers three times wider (Mclk1 to Mclk3, Mclkb2, Mclkb3, the pass gate and the
   aligning pair) and r2's inverter twice as wide, so that clks fell from 80 % to 20 % in 13 ps
   instead of 19 ps. In the same transient the clks edges stepped by 2.8 and 3.2 ps, about 0.2 ps
   of alternation. It ran together with the sampler's 60 fF coupling capacitors and the wider gm
   cell outputs (attempt 3 in the note on the gm cell's offset), which failed at ss_hot, so none
   of it was kept.
2. The TSPC stage's own inverter alone (Mrefdp w=2u, Mrefdn w=1u, l=0.13u), with the clock
   drivers unchanged, in the transient above (`/tmp/runs/pulser/alt_base` before, `alt_own`
   after, schematic, tt). The clks alternation fell from 1.76 to 0.22 ps. In the pd bench at
   tt the linear range rose from 3.2 to 7.0 ps and the hold-in to 1.54 MHz. ss_hot was not run.

The trial waits for the pd bench at ss_hot and ff_cold and for a loop bench run before it goes into the schematic, because the added delay moves the lock point and the loop's gain choice.
