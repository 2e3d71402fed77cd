# Oscillator: temperature drift against the vctrl window

A band is accepted when the loop settles vctrl inside the vwin window (0.35 V to vdd - 0.35 V). The gmcell can drive vctrl to within about 0.3 V of either rail, so a band accepted near a threshold has only about 50 mV of control left past it. Once the band is fixed, the sampling loop alone must absorb every drift of the oscillator, including a change of junction temperature from -40 to 125 C.

## Measurement

The testbench benches/blocks/vco_drift.sp holds the vco schematic with its coil and the same real loads as the vco bench (vcobuf with the divide-by-2 on ct, the sampler with its dummy, and the cmldiv2 estimate). Process is typical with res and cap typ. Band 8 is used, the band that holds 7.5 GHz at 27 C. The frequency is counted over ten periods from 6 ns after the kick, at -40, 27 and 125 C. At vctrl 0.565 V the supply is 1.14, 1.2 and 1.26 V, and at 1.2 V vctrl is swept from 0.3 to 0.9 V in 60 mV steps. The vctrl that gives a required frequency is interpolated on that grid.

Every figure below comes from the schematic, in one run of the vco drift bench at typical process.

The coil model has no temperature dependence, and ib is an ideal 50 uA at every temperature. Both drifts are left out of these figures. A single 25 ns transient of the same circuit at -40 and 125 C (schematic) read the frequency within 3 MHz of the bench windows, also after the divide-by-2 had settled into division, so the drift figures are good to about 3 MHz.

## Results at the lock point

Frequency (GHz) of band 8 at vctrl 0.565 V:

| Temperature | vdd 1.14 V | vdd 1.2 V | vdd 1.26 V | Kvco at 1.2 V, 0.48 to 0.66 V (MHz/V) |
|---|---|---|---|---|
| -40 C | 7.554 | 7.511 | 7.473 | 313 |
| 27 C | 7.544 | 7.501 | 7.464 | 330 |
| 125 C | 7.519 | 7.476 | 7.437 | 365 |

| Figure from -40 to 125 C | vdd 1.14 V | vdd 1.2 V | vdd 1.26 V |
|---|---|---|---|
| Drift (ppm/C) | -27.9 | -28.9 | -28.6 |
| Frequency change (MHz) | -34.8 | -35.7 | -35.3 |

The frequency falls as the part heats, so the loop must raise vctrl to hold lock. At 1.2 V the vctrl that holds 7.5 GHz moves from 0.532 V at -40 C through 0.563 V at 27 C to 0.636 V at 125 C. That is a rise of 0.103 V (0.106 V from the mean local Kvco), twice the 50 mV left past a threshold and a fifth of the 0.5 V window.

The supply moves the frequency by about -0.7 GHz/V at every temperature, so the ±5 % supply range spans about 80 MHz, more than the temperature range does. The drift in ppm/C is nearly the same at the three supplies, so the edge figures below are given at 1.2 V only.

## Results at the window edges

Each row takes a band accepted at -40 C with vctrl just inside a threshold and heats it to 125 C at the same vctrl.

| vctrl at lock | f at -40 C (GHz) | f at 125 C (GHz) | Change (MHz) | Kvco at -40 / 125 C (MHz/V) | vctrl that holds the -40 C frequency at 125 C |
|---|---|---|---|---|---|
| 0.36 V | 7.4313 | 7.3916 | -39.6 | 432 / 434 | 0.453 V |
| 0.84 V | 7.5512 | 7.5415 | -9.8 | 27 / 79 | none up to 0.9 V |

Kvco at the edges is taken over 0.30 to 0.42 V and 0.78 to 0.90 V. At the upper edge the varactor is nearly depleted, so the frequency drifts little but the control has almost no gain left. At 125 C band 8 reaches only 7.5447 GHz at vctrl 0.9 V, 6.5 MHz short of what the band gave at -40 C and 0.84 V.

Range of band 8 at 1.2 V:

| Temperature | vctrl 0.3 V (GHz) | 0.36 V | 0.84 V | 0.9 V |
|---|---|---|---|---|
| -40 C | 7.4050 | 7.4313 | 7.5512 | 7.5528 |
| 27 C | 7.3948 | 7.4208 | 7.5501 | 7.5519 |
| 125 C | 7.3654 | 7.3916 | 7.5415 | 7.5447 |

For band 8 itself, 7.5 GHz stays inside the fine range at 125 C (at vctrl 0.636 V). The loss happens to a band whose lock point at -40 C lies near the upper threshold.

## Open case

The case holds, and it is open. A band accepted at -40 C with vctrl just below vdd - 0.35 V loses lock on heating to 125 C, because it needs about 10 MHz more while the last 60 mV before the gmcell limit give only about 3 MHz. The lower threshold is safe for a cold start, because heating moves vctrl up into the window (0.36 V to 0.453 V). The mirror case fails at the lower threshold. A band accepted at 125 C at vctrl 0.36 V needs 7.3916 GHz at -40 C, and the band gives no less than 7.4050 GHz at vctrl 0.3 V.

From the same grid, the drift fits at both ends only if the upper threshold lies below about 0.71 V and the lower threshold above about 0.39 V. With an upper threshold of 0.65 V, as the loop bench already uses (see Loop slipped cycles on the flat end of the tuning curve), a cold-accepted band holds at 125 C at about 0.78 V, still 0.12 V inside the gmcell limit.

The design must do one of the following before the window is frozen:

- Move the vwin thresholds inward to about 0.40 V and 0.65 V. This window spans about 89 MHz of band 8 at 27 C, about 1.2 steps of the 72 MHz band step at tt (vco bench), so the fine range must also be widened to keep adjacent bands overlapping inside it, most of all at ss_hot, where the fine range is about 0.69 of the tt value.
- Widen the fine range within the present window, for example with a varactor biased apart from the tank common mode so that its steep region covers the window. Above about 0.75 V the present varactor adds almost no tuning.

The design is not changed yet. The limits above are from typical process at 1.2 V only. When you choose the fix, check the thresholds again at ss_hot and ff_cold, because the varactor curve moves with the tank common mode across corners.

## Later design

The figures above belong to the first-cut oscillator on an ideal 50 uA. With the varactor biased from a threshold replica and the tail current taken from the bias block, the drift grew to about 100 MHz at tt, and the vco bench now measures it at every corner (see Oscillator: temperature drift from the bias current). The block bench and the drift bench above were replaced by that signoff bench.
