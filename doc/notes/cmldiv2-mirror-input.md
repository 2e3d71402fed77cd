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

The diode voltage is also the rest bias of the clock switches, and it sets a trade between two
corners (chain of the fbdiv block testbench at 7.5 and 8.1 GHz, schematic, real bias block).

| Diode | ib pin, ss_hot | ib taken at ss_hot, of 56.5 uA | ss_hot | fast-hot-low |
|---|---|---|---|---|
| 0.3 um (13x) | 0.95 V | 41 uA | divides, chain counts at 8.1 GHz | latches stay balanced, no division |
| 0.45 um (9x) | 0.89 V | 48 uA | divides, divmux fails at 8.1 GHz | divides, chain counts |
| 0.6 um (6.7x) | 0.84 V | 52 uA | divides, divmux fails at 8.1 GHz | divides, chain counts |
| 1 um (4x) | 0.75 V | 55 uA | divides, divmux fails at 7.5 GHz | divides, chain counts |

With a narrow diode the switch gates rest near 0.9 V, and at fast-hot-low (thresholds near
0.3 V) both clock switches stay on through the whole cycle, so the latches stay balanced. With a
wide diode the latch current and so the swing at ss_hot fall, and divmux, which has little margin
there (see the note on divmux at slow-cold), stops converting. The schematic takes 0.45 um.

With 0.45 um the fbdiv block testbench passes at tt and ff_cold. At ss_hot the chain divides at
6.9 and 7.5 GHz and fails at 8.1 GHz in divmux, and at fast-hot-low cmldiv2 divides at 7.5 and
8.1 GHz and fails at 6.9 GHz.

| Corner | ib taken | ib pin | cmldiv2 supply at 7.5 GHz |
|---|---|---|---|
| tt | 47.3 uA of 49.0 | 0.84 V | 1.76 mA |
| ss_hot | 47.8 uA of 56.5 | 0.89 V | 1.44 mA |
| ff_cold | 45.5 uA of 46.6 | 0.79 V | 1.97 mA |
| fast-hot-low | 69.1 uA of 78.7 | 0.84 V | 1.89 mA |
