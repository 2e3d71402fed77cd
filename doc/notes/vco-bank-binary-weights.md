# Oscillator: bank steps not binary

## What failed

With the bank drawn as exact binary MIM areas (5.4 um square LSB, 2, 4 and 8 times its area), the band step at tt grew to 78 MHz at the band 7 to band 8 transition, against 68 and 71 MHz on either side. At ss_hot the least fine range was 1.32 band steps, at that transition, against 1.43 aimed for, and the overlap was 35 % (schematic, vco bench at tt and at ss_hot, before the trim).

## Cause

The smaller bits lose more of their capacitance to fixed parts of each branch (MIM perimeter, switch and resistor parasitics in the off state), so the effective weights fitted from the band frequencies were 1 : 2.05 : 4.14 : 8.32 rather than 1 : 2 : 4 : 8. The excess of the MSB shows up once per sweep as a wide step.

## Fix

The upper MIMs were trimmed: band1 10.5 um by 5.4 um, band2 10.6 um square and band3 21.6 um by 10.4 um. The fitted weights are now 1 : 1.99 : 3.98 : 8.00, the step rises smoothly from 59 MHz in band 0 to 85 MHz in band 14, and the fine range lies between 2.07 and 2.22 steps in every band (schematic, vco bench at tt). If you resize the LSB or the switches, refit the weights from the bench table, because the correction depends on the fixed parasitics.
