# cmldiv2: clock pair headroom

## What failed

The first cut drove the clock pairs of both latches straight from the tank, with a tail transistor under each
pair. The tank common mode is about 0.6 V and the sg13_lv_nmos threshold is close to 0.5 V, so the tail had
almost no drain voltage left. The clock pair could only carry its current with an estimated 40 fF of gate per tank side,
which is far more load than the tank can take (design-review finding 7 counts 10 to 20 fF).

## Cause

A stack of load, data pair, clock pair and tail does not fit under 1.2 V when the clock gates sit at 0.6 V.

## Fix

The clock pairs have no tail. Each tank side reaches its clock gates through a 37 fF MIM (C1, C2), and the gates
are biased through 10.5 kOhm rppd resistors (R1, R2) from the 50 uA diode M2. Each clock switch (4 um) then
mirrors the diode at 13:1 when the input is at rest, so the latch current still follows ib. The series MIM also
keeps the load on the tank small.

| Figure | Value | Source |
|---|---|---|
| Input capacitance per side, at 0.9 V peak differential | 11.9 fF | schematic, fbdiv block testbench, tt |
| Input capacitance per side | 11.8 fF | schematic, fbdiv block testbench, ss_hot |
| Supply current | 1.33 mA | schematic, fbdiv block testbench, tt |
| Divides, loaded by divmux | 6.9 to 13 GHz | schematic, cmldiv2 and divmux alone, tt |
| Divides, loaded by divmux | 6.9 to 9 GHz (10 GHz fails) | schematic, cmldiv2 and divmux alone, ss_hot |
| Divides, loaded by divmux | 6.9 to 12 GHz | schematic, cmldiv2 and divmux alone, ff_cold |

The lower end of the range was not searched.

## Hold pair strength

With a 3 um hold pair the latches did not regenerate at ss_hot, and the outputs stayed balanced. The hold pair
is 5 um, which keeps the loop gain above one at ss_hot.

Note that the two latches are exactly symmetric in simulation and rest in their balanced state. The block
testbench sets a small initial imbalance on the outputs for that reason. In silicon, noise does the same.
