# Pulser pulse width

## What failed

The first pulser gave a pulse of 0.54 ns starting 0.48 ns after the sampling edge. The ramp crossed 0.6 V after
about 0.35 ns, but the comparator inverter (1 um PMOS over 0.5 um NMOS) switched only near 0.75 V, and the
three-input NAND added its own delay. The figures come from the schematic, in the pd block bench at tt with that
version.

## Cause

In this kit the NMOS of a minimum inverter is not strong enough against a 2:1 PMOS to put the threshold at mid-rail
when the input is a slow ramp, so the threshold sat high and the pulse width carried a larger share of gate delay.

## Fix

The comparator NMOS is 1 um, which brings its threshold near mid-rail, and `Cramp` is 22 fF. The pulse width is set
by the 50 uA ramp current into `Cramp` plus its parasitics, and the gate delays at its two ends partly cancel, since
the pulse starts one inverter after the ramp is released. The start delay itself was made longer on purpose (see
the gmcell linear range note).

| Corner (schematic, pd block bench, ideal 50 uA into ib) | Pulse width |
|---|---|
| tt | 0.389 ns |
| ss_hot | 0.388 ns |
| ff_cold | 0.361 ns |

The width follows the ib current one for one, so the spread of the bias block adds directly to these figures.
