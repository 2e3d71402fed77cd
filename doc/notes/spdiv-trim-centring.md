# spdiv: trim step and centring

## What failed

With trim steps of 1.5 % on the 3.2 nH tank, the trim scan at ss_hot found codes 0 to 5 dividing at 7.5 GHz. The logic keeps the code two steps inside the non-dividing edge (code 4), which divided from 6.649 to 7.687 GHz, 37 MHz clear of 7.65 GHz (divider bench, ss_hot, schematic). At tt and ff_cold every code divided at 7.5 GHz.

## Cause

The gate-biased pair on the 3.2 nH tank locks over about plus or minus 10 % at tt, which is wider than the whole bank. At 7.5 GHz the dividing codes then reach a bank end at every corner, so the logic's bank-end rule decides, not the centre rule. The rule keeps the code two steps inside the first code that does not divide at 7.5 GHz. That code's near edge lies only between one and two steps beyond 7.5 GHz, so one step must cover the 2 % from 7.5 to 7.65 GHz (or to 7.35 GHz) on its own.

## Fix

The trim units are 6.3 x 6.3 um, 6.3 x 12.6 um and 12.6 x 12.6 um per side, which gives steps of about 2.5 % and a span of about plus or minus 8.8 % (AC resonance at tt with C1 at 20 x 12 um: 8.39 GHz at code 0 and 7.03 GHz at code 7, at the input). One step then puts the kept code's near edge at least about 190 MHz beyond 7.5 GHz.

C1 was first 20 x 12 um, which put the centre of the bank at 7.5 GHz at tt. At fast-hot-low the bcs capacitors then raised the tank so far that code 0 no longer divided, and the kept code's low edge lay one step below 7.5 GHz. C1 is now 20 x 13.2 um, which lowers the bank by about one step, so that every code divides at fast-hot-low and the logic keeps a middle code there (see the note on the crossing runs).

A higher code adds capacitance and lowers the divider's frequency. The slow corner keeps a low code and the fast corner a high one.
