# Phase margin lost in the oscillator's tuning network

## What failed

The model's phase margin took the filter alone. In the oscillator, vctrl reaches the varactors'
source and drain (vtune) through R14, and vtune carries C13 and the varactors' own capacitance.
That network loads vctrl and adds a pole between vctrl and the node that Kvco acts on. With the
oscillator attached at the tt lock vctrl (0.553 V, band 8, trim 4), an AC run measured 4029 Ohm
into 1.031 pF, a pole at 38.3 MHz. Carried in the model, it took the margin at tt from 63.38 deg
for the filter alone to 53.38 deg at 4.43 MHz, against the 55 deg that the specification asks.
All figures come from the model bench by hand at tt on dfa557f (run
`/work/scratch/tuning/model_orig_tt`, schematic).

## Fix

The model bench now measures the network at every corner. Its AC run holds vctrl at the lock
vctrl through the source that drives it, with the real oscillator and its loads at the chosen band
and trim code and the bias from the bias block, and reads the current into vctrl and the voltage
at vtune from 1 MHz to 1 GHz. A series R into a shunt C is fitted and printed as tuning_r_ohm,
tuning_c_pf and tuning_pole_mhz, and the run fails when that fit misses the measurement. The
model carries vtune as a fourth state, and the plant and the oscillator stand-in of the loop and
spur benches carry it too (see the model guide).

R14 was shortened from 7.6 to 1.9 um of rppd and C13 from 18 to 8 um square, so the pole moves
above 200 MHz at every corner. R14 with the 3 pF of C2 still puts a pole near 47 MHz between
vtune and vctrl, which keeps the varactors' charge at twice the tank frequency off vctrl.

## Runs after the fix

The figures come from the model bench by hand on 7391725 (schematic), in
`/work/scratch/tuning/model_<corner>`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tuning network | 1122 Ohm, 0.620 pF | 1223 Ohm, 0.559 pF | 1029 Ohm, 0.629 pF |
| Its pole | 228.9 MHz | 232.6 MHz | 245.8 MHz |
| Band, trim code, lock vctrl | 8, 4, 0.562 V | 7, 2, 0.565 V | 9, 4, 0.604 V |
| Phase margin, filter alone | 63.43 deg | 63.37 deg | 62.56 deg |
| Bandwidth, phase margin with the network | 4.44 MHz, 60.12 deg | 4.00 MHz, 60.45 deg | 3.87 MHz, 59.74 deg |
| Jitter at 3.75 GHz, with and without the reference | 0.128, 0.075 ps | 0.132, 0.086 ps | 0.122, 0.070 ps |
| Lock time | 23.30 us | 23.25 us | 23.15 us |

Every corner now holds at least 59.7 deg. Against the filter alone, the network still costs 2.8 to
3.3 deg, mostly because its capacitance sits beside C2.

## Effect on the oscillator

The smaller network moves the tank by a few MHz. The vco bench at tt on 7391725 (run
`/work/scratch/tuning/vco_tt`, schematic) against CI's run of 825a12e gave:

| Figure | Before | After |
|---|---|---|
| Lowest and highest frequency | 7.026, 7.972 GHz | 7.025, 7.972 GHz |
| Least band overlap | 312 % | 316 % |
| Kvco near 7.5 GHz, pushing | 382, -632 MHz/V | 388, -640 MHz/V |

Band 8 holds 7.5 GHz at 0.610 V. The README's oscillator rows keep CI's run, because ss_hot and
ff_cold have not been rerun in the vco bench.
