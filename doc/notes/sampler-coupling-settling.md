# Sampler coupling node settling

## What failed

At ff_cold the pd block bench found a charge zero that contradicted its own phase sweep, and Kpd came out negative
at code 0. With the sample held at a fixed phase, the charge per cycle started at 10.3 fC and settled to -2.0 fC
only after four reference cycles, while the average of the coupling node `xp` fell from 0.38 V to 0.21 V. The
figures come from the schematic, in a run of the same chain at ff_cold with a fixed phase.

## Cause

Each switch-side node is biased through 20 kOhm and couples to the tank through 150 fF, so its dc level settles with
a time constant of about 4 ns. The bench computed its operating point with the tank sine already shifted in phase,
so the coupling capacitors charged to a tank level away from its mean, and the first cycles of every run sampled
from a shifted level. The block itself is not at fault in steady state, but any deck that starts the oscillator
away from its mean at the operating point will see the same settling.

## Fix

Every run of the bench now starts the tank at phase 0, where it sits at its mean, and steps to the wanted phase at
0.11 ns, before the first sampling edge. The charge per cycle is then settled within 0.2 fC from the first cycle
(same run). A loop bench that starts from a preset state must do the same, or allow about five time constants
(20 ns) before it judges the phase.
