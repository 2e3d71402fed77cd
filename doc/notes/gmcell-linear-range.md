# gmcell linear range and pulsed gain steps

## What failed

The first input pair (PMOS, 8 um by 0.13 um, 6 to 25 uA of tail) ran in moderate inversion, so its linear range
was only about plus and minus 50 mV. The sampled slope is about 28 mV per ps at 7.5 GHz, so the detector left its
linear range about 2 ps from lock. Measured at plus and minus 2 ps, the pulsed gain of the four codes came out in
the ratio 1 to 2.6 to 4.5 to 6.5 instead of steps of sqrt 2. The figures come from the schematic, in the pd block
bench at tt with that version.

## Cause

Two effects added up. A pair in weak or moderate inversion saturates within a few tens of mV, and at code 0 its
diode nodes settle with a time constant near 190 ps, so the pulse took charge before the output had followed the
held input.

## Fix

The pair is now 4 um by 0.5 um in strong inversion, with its input level lowered to 0.2 V by the sampler. In a dc
sweep of the pair and its mirrors alone, fed by an ideal tail source at tt, tail currents of 8, 16, 32 and
64 uA gave 0.075, 0.10, 0.14 and 0.19 mS, with the code 0 gain still at 78 % of its small-signal value at 0.1 V
of input. The pulse now starts 0.66 ns after the sampling
edge, so the gmcell settles first, and the tail legs (10, 6, 27 and 37 uA) were set from the pulsed gain rather
than the dc gm.

| Code | Kpd, uA/rad (schematic, pd block bench at tt) | Pulsed gm, mS (schematic, gmcell with held dc inputs of 40 mV at tt) |
|---|---|---|
| 0 | 3.6 | 0.087 |
| 1 | 5.8 | 0.113 |
| 2 | 9.0 | 0.162 |
| 3 | 11.6 | 0.204 |

At code 3, the worst case for headroom, the pulsed gain changes by +14 % and -6 % as vctrl moves from 0.6 V
to 0.3 V and 0.9 V (schematic, same held-input run).

Note that the detector is still far from a sinusoid. Its charge per cycle saturates about 4 ps from the zero
(roughly 0.1 V of held input at code 1), so a phase step of 10 ps drives it at its limit of about 6 fC per cycle.
The loop model must use this limited characteristic, or the transistor loop bench must start closer than 4 ps to
the zero, when the phase-step comparison is made.
