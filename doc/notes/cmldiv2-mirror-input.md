# cmldiv2: mirror input for the bias current

## What failed

With an ideal 50 uA source the ib pin of the first cut sat at 5 to 8 V, and on the real bias block
it took 8.7 uA at tt and 1.0 uA at slow-cold. At slow-cold the feedback chain stopped dividing
(divmux output flat, no fb edge).

## Cause

The bias current entered through an enable switch (M1, gate at en) into the diode M2. The diode
sat at about 0.8 V, so the switch had well under a threshold of gate drive and could pass only a
few uA. An ideal source forced its current through the switch at any voltage, which hid the fault,
while the PMOS output of the bias block ran out of headroom.

## Fix

The diode M2 is the ib pin itself, so the bias block sees a plain mirror input. The gate resistors
R1 and R2 bias the clock switches from the same node. The enable no longer sits in series: M3
(gate at enb) takes the bias current to vss while en is low, which turns the clock switches off.
The block holds 16 MOS devices.

## Diode width

The diode voltage is also the rest bias of the clock switches, and it sets a trade between
corners (chain of the fbdiv block testbench, schematic, real bias block).

| Diode | ib pin, ss_hot | ib taken at ss_hot, of 56.5 uA | ss_hot | slow-cold | fast-hot-low |
|---|---|---|---|---|---|
| 0.3 um (13x) | 0.95 V | 41 uA | chain divides at 6.9, 7.5 and 8.1 GHz | cmldiv2 divides, divmux fails | latches stay balanced, no division |
| 0.45 um (9x) | 0.89 V | 48 uA | divmux fails at 8.1 GHz | cmldiv2 does not divide | cmldiv2 fails at 6.9 GHz |
| 0.6 um (6.7x) | 0.84 V | 52 uA | divmux fails at 8.1 GHz | not run | chain divides at 6.9 and 8.1 GHz |
| 1 um (4x) | 0.75 V | 55 uA | divmux fails at 7.5 and 8.1 GHz | cmldiv2 divides, divmux fails | chain divides at 6.9 and 8.1 GHz |

With a narrow diode the switch gates rest near 0.9 V, and at fast-hot-low (thresholds near
0.3 V) both clock switches stay on through the whole cycle, so the latches stay balanced. With a
wider diode the latch current falls, so the swing at ss_hot drops below what divmux needs, and
at slow-cold with 0.45 um the latches no longer divide. The schematic keeps 0.3 um, which passes
tt, ss_hot and ff_cold, and takes 41 of the 56.5 uA at ss_hot because the bias output runs out
of headroom above the 0.95 V pin. A divider that meets both crossings needs a clock bias that is
set apart from the latch current, for example a separate bias diode for the clock-switch gates.

| Corner | ib taken | ib pin | cmldiv2 supply at 7.5 GHz | fbdiv block testbench |
|---|---|---|---|---|
| tt | 46.0 uA of 49.0 | 0.91 V | 1.99 mA | passes |
| ss_hot | 41.0 uA of 56.5 | 0.95 V | 1.55 mA | passes |
| ff_cold | 45.1 uA of 46.6 | 0.85 V | | passes |
| slow-cold | 29.0 uA of 30.9 | 0.90 V | 1.49 mA | cmldiv2 divides, divmux fails |
| fast-hot-low | 61.2 uA of 78.7 | 0.90 V | 1.89 mA | cmldiv2 does not divide |
