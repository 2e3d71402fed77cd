# tspc15: an inverter in the ring

## What failed

A divide-by-15 built only from TSPC flip-flops, with the feedback NAND merged into the input stage of the first
one, never has a cycle of 15 states. An exhaustive search over rings of 4 to 9 such flip-flops, with one or two
merged NAND or NOR gates, found none.

## Cause

Every TSPC stage inverts, and every merged gate is a NAND or NOR, so the next-state map is antitone. Such a map
has no odd cycle longer than one state.

## Fix

The ring is a twisted-ring (Johnson) counter of 8 flip-flops with the state7 and state6 taps into a NAND merged
in flip-flop 0, and one plain inverter (inverted6) between flip-flops 6 and 7. Every flip-flop is clocked at
the full rate, and each path between two flip-flops holds at most one gate: the merged NAND, the merged reset
NAND of flip-flop 1, or the inverter.

## Speed at ss_hot

The first sizing miscounted at 4.5 GHz at ss_hot, with 16 and 17 input cycles per output cycle (schematic of
that sizing, tspc15 alone). state6 drives
both the inverter and the merged NAND, and its two-high pull-down stack could not discharge it within the high
phase, so the NAND input stayed near 0.4 V. Stage 3 of every flip-flop was widened to 2.5 um, and to 3 um in
flip-flop 6.

| Figure | Value | Source |
|---|---|---|
| Highest clock divided correctly, tt | 6.0 GHz (6.5 GHz fails) | schematic, fbdiv block testbench, tt |
| Highest clock divided correctly, ss_hot | 4.5 GHz (5.0 GHz fails) | schematic, fbdiv block testbench, ss_hot |

The 4.5 GHz goal at ss_hot is met with no margin, driven by a square wave of 25 ps edges through 50 Ohm.

## Reset

The ring does not correct itself. Apart from the divide-by-15 cycle it has cycles of 3 and 5 states and three
other 15-state cycles whose output is not a clean square wave. rst forces flip-flop 1 through its merged NAND,
and the rest of the ring is flushed by the clock, so rst must stay high for at least 9 input cycles with the
clock running before it is released.
