# gmcell linear range and gain steps

## What failed

The first input pair (PMOS, 8 um by 0.13 um, 6 to 25 uA of tail) ran in moderate inversion, so its linear range
was only about plus and minus 50 mV. The sampled slope is about 28 mV per ps at 7.5 GHz, so the detector left its
linear range about 2 ps from lock. Its successor (4 um by 0.5 um in strong inversion, tail legs of 10 to 37 uA)
still saturated about 4 ps from the zero, at about 6 fC per cycle at code 1, and the loop held only about 0.8 MHz
of frequency error. The figures come from the schematic, in the pd block bench at tt with those versions.

## Cause

An undegenerated pair saturates once the held input approaches its overdrive, and each code's tail current set
both its gain and its current limit, so the low codes saturated first.

## Fix

The pair is degenerated. Each side has its own 1.2 ib tail (Mtailp, Mtailn), and rppd legs between the two
sources set the gain: a 24 kOhm leg always, and legs of 49, 18 and 24 kOhm that gm0, gm1 and both together add.
Each switched leg has its PMOS switch at its centre, where only the common mode swings. The tail current does not
change with the code, so the linear range in held volts is about the same at every code and grows at the low
codes. The pair's bodies sit on their sources, which lowers Vsg by about 0.1 V and keeps the tails out of triode
at 1.14 V.

| Code | gm, mS, tt | gm, mS, slow-cold | gm, mS, fast-hot-low | Largest deviation from linear at plus and minus 0.3 V |
|---|---|---|---|---|
| 0 | 0.070 | 0.064 | 0.077 | 1.6 % (fast-hot-low) |
| 3 | 0.187 | 0.166 | 0.204 | 3.6 % (slow-cold) |

The figures come from dc sweeps of the differential held input at a 0.196 V common mode, gm cell alone with the
output held at 0.3, 0.6 and vdd - 0.3 V and the pulse held high, ideal ib at the bias block's current for each
corner (schematic). Codes 1 and 2 fall between in steps of about 1.38. With DC held inputs and a real 0.4 ns pulse,
the charge per pulse at code 1 was 2.75, -3.29, 9.19 and -9.16 fC for held inputs of +0.1, -0.1, +0.3 and -0.3 V
at tt (transient of the gm cell alone).

The pd bench measures the gain and the linear range on the real oscillator at each corner; see the crossings
note for its figures.
