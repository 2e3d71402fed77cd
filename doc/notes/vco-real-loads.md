# Oscillator: re-centred on its real loads

## What failed

The oscillator was sized against 75 fF of estimated load per tank side (15 fF for vcobuf, 45 fF for the sampler and its dummy, 15 fF for cmldiv2). With the real vcobuf on tp and tn, band 7 at vctrl 0.6 V ran at 6.92 GHz at tt, where with the estimates the same band reached 7.5 GHz at vctrl 0.85 V (schematic of the first-cut oscillator with the real loads below, trial transient at tt). That is about 150 fF of extra differential capacitance, or about 300 fF per side.

## Cause

The class-AB vcobuf takes each tank side through 600 fF MIMs into the gates of a 120 um NMOS and a 240 um PMOS. Its input capacitance is several hundred fF per side, as described in vcobuf: input capacitance on the oscillator tank. A buffer with a smaller input cannot drive the divider, so the oscillator must carry this load.

## Fix

The coil stays at 0.5 nH and the bank is unchanged. Fixed capacitance was taken out of the oscillator instead:

| Part | Before | Now |
|---|---|---|
| NMOS pair (L = 0.13 um, 4 um fingers) | 200 um | 168 um |
| PMOS pair (L = 0.13 um, 4 um fingers) | 160 um | 136 um |
| C1 across the tank | 8 um square, about 96 fF | 3.6 um square, about 20 fF |
| Varactor per side (L = 0.2 um, 2 fingers) | ten 10 um devices | four 30 um devices |

The core is the largest fixed capacitance on the tank. With C1 removed and four 25 um varactors per side, narrowing the core by 25 % (150 um and 120 um) raised band 15 at vctrl 0.9 V from 7.87 to 8.56 GHz with little change in amplitude (trial netlists of the resized core with the real loads, transients at tt). The final widths lie between the two, and C1 trims the top band to 8.1 GHz. The varactor was enlarged by a fifth in total width to hold the fine range above two band steps at tt, because the ss_hot fine range is only about 0.69 of the tt value.

## Loads in the vco bench

| Load on tp and tn | Model |
|---|---|
| vcobuf | schematic, en = 1, ib 50 uA, its own supply |
| ct node | ct coil (0.8 nH) to vss, divider coil (1.5 nH) centre tap, spdiv at trim 011, outbuf with 40 fF on each output |
| sampler and dummy | schematic, clks held at 1 and clksb at 0 |
| cmldiv2 | 15 fF per side, an estimate |

The cmldiv2 estimate is slightly pessimistic. With the cmldiv2 schematic in its place (en = 1, ib 50 uA, 10 fF on each output), band 0 at vctrl 0.3 V, band 8 at 0.6 V and band 15 at 0.9 V each ran 6 to 10 MHz higher (trial netlist of the resized core with the real loads, transients at tt). The bench keeps the estimate until cmldiv2 is settled.

The dummy sampler presents the same load as the hold branch, so holding the clocks gives the same tank load as a clocked sampler. In the 5 ns transients of the bench the divide-by-2 does not reach steady division, so ct carries the undivided load.

## Results

All figures come from the schematic in the vco bench, one run at each corner. A step is the distance between adjacent band centres at vctrl = vdd/2, and Kvco is taken between vctrl 0.5 and 0.7 V in the band that holds 7.5 GHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz (band 0, vctrl 0.3 V) | 6.902 | 6.936 | 6.856 |
| f_high_ghz (band 15, vctrl vdd - 0.3 V) | 8.121 | 8.295 | 7.961 |
| least fine range (steps) | 2.12 | 1.46 | 3.09 |
| overlap_pct | 115 | 49 | 212 |
| band holding 7.5 GHz | 8 | 7 | 9 |
| vctrl at 7.5 GHz (V) | 0.57 | 0.53 | 0.69 |
| Kvco (MHz/V) | 302 | 189 | 386 |
| amplitude, peak differential (V) | 0.98 | 0.87 | 1.03 |
| least amplitude over bands (V) | 0.92 | 0.81 | 0.98 |
| core supply current (mA) | 4.25 | 3.74 | 4.76 |
| vcobuf supply current (mA) | 4.15 | 3.18 | 4.58 |
| tank common mode (V) | 0.66 | 0.60 | 0.73 |

The range 7.35 to 7.65 GHz is covered with overlapping bands at all three corners.

Kvco is at the top of the 150 to 300 MHz/V range at tt and reaches 386 MHz/V at ff_cold (360 MHz/V with the estimated loads). A smaller varactor would lower it, but the ss_hot fine range has only 0.03 steps of margin and would fall with it. The spread comes from the varactor curve, which moves with the tank common mode (0.60 V at ss_hot, 0.73 V at ff_cold) against the fixed vctrl window, so a real cut in the ff_cold Kvco needs a varactor biased independently of the tank, for example through coupling MIMs. This is not done in the first cut.

The effect of steady division on the tank frequency, through the reverse coupling of vcobuf from ct, is not yet checked, because the bench transients end before the divide-by-2 settles.
