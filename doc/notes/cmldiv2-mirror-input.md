# cmldiv2: mirror input for the bias current

## What failed

With an ideal 50 uA source the ib pin of the first cut sat at 5 to 8 V, and on the real bias block
it took 8.7 uA at tt and 1.0 uA at slow-cold. At slow-cold the feedback chain stopped dividing
(divmux output flat, no fb edge).

## Cause

The bias current entered through an enable switch (M1, gate at en) into the diode M2. The diode
sits at about 0.8 V, so the switch had well under a threshold of gate drive and could pass only a
few uA. An ideal source forced its current through the switch at any voltage, which hid the fault,
while the PMOS output of the bias block ran out of headroom.

## Fix

The diode M2 is the ib pin itself, so the bias block sees a plain mirror input. The gate resistors
R1 and R2 bias the clock switches from the same node. The enable no longer sits in series: M3
(gate at enb) takes the bias current to vss while en is low, which turns the clock switches off.
The block holds 16 MOS devices.

## Results

Schematic, fbdiv block testbench, on the real bias block, the tank driven at 0.85 V peak
differential through 30 Ohm per side.

| Corner | ib current | ib pin | Supply current | Divides at 6.9, 7.5 and 8.1 GHz |
|---|---|---|---|---|
| tt | 46.0 uA | 0.91 V | 1.99 mA | yes |
