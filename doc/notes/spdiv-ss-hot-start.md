# spdiv: weak division at ss_hot

## What failed

At ss_hot the divider bench finds only codes 1 and 2 dividing at 7.5 GHz, with a dp-dn swing of about 0.05 V peak, at the 0.05 V limit that the bench uses to call a run dividing. The bisection of the locking edges at code 1 is not monotonic (it reports 7.50 to 7.725 GHz), which means the divider sits at its start-up threshold. ct is 0.62 V peak, but vcobuf draws only 3.5 mA against 4.2 mA at tt (divider bench, schematic, ss_hot run).

## Cause

Not yet separated. Two effects add up, and neither was isolated in a run:

- The pair (55 um per side) has less transconductance at 125 C on the slow corner, so the same ct swing gives less negative conductance across the 1.5 nH tank.
- vcobuf loses current at 1.14 V. The tail is fed through M8 and the M9 cascode, and at the current peak x falls far enough to push both into triode, so the tail settles below its 4.5 mA set point and delivers less power into ct.

## Fix

None in this first cut. Next steps, in order: measure the power needed at ct with an ideal current drive at ss_hot, to find whether the pair or the buffer falls short; then widen the pair and retune C1 and lct, or raise the vcobuf tail toward 5 mA with more headroom at x (for example a lower M9 gate). The requirement that ct stays at or above 0.6 V peak must be checked again after either change, because a wider pair clamps ct lower.
