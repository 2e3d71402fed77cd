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
after it, alternated with clk125.

## Fix

Open. In a trial schematic the TSPC stage had its own inverter from r1 (Mrefdp, Mrefdn) and no longer
loaded r2. The clock drivers were three times wider as well (Mclk1 to Mclk3, Mclkb2, Mclkb3, the pass gate and the
aligning pair) and r2's inverter twice as wide, so clks fell from 80 % to 20 % in 13 ps instead
of 19 ps. In the same transient the clks edges then stepped by 2.8 and 3.2 ps, so what was left of
the alternation was about 0.2 ps.

That trial ran together with the sampler's 60 fF coupling capacitors and the wider gm cell outputs
(attempt 3 in the note on the gm cell's offset), which failed at ss_hot, so none of the three
changes is in the schematic. The pulser change alone has not been run. It is listed as
pulser_clock_alternation.
