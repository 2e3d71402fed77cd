# Oscillator first cut

The oscillator is an NMOS-PMOS cross-coupled pair on the 0.5 nH osc_coil, with a 5 mA tail mirrored 100:1 from ib, a 4-bit binary bank of MIM pairs with NMOS switches, and ten sg13_lv_nmos rfmode varactors per side with the gate on the tank and source and drain on vctrl. A bank bit at 0 switches its capacitor in, so band 0 is the lowest band. The rppd resistors bias the switch plates at the band level, so an open switch sees its plates at vdd and its gate at vss.

## Results

All figures come from the schematic, in the vco bench (coil, 75 fF of next-stage load estimates per side, 50 uA into ib), run at each corner. The fine range and overlap are given in band steps, where a step is the distance between adjacent band centres at vctrl = vdd/2.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz (band 0, vctrl 0.3 V) | 6.921 | 6.945 | 6.871 |
| f_high_ghz (band 15, vctrl vdd - 0.3 V) | 8.134 | 8.276 | 7.962 |
| least fine range (steps) | 2.07 | 1.46 | 2.84 |
| overlap_pct | 110 | 49 | 188 |
| band holding 7.5 GHz | 7 | 7 | 9 |
| vctrl at 7.5 GHz (V) | 0.85 | 0.49 | 0.65 |
| Kvco at vctrl 0.5 to 0.7 V (MHz/V) | 284 | 197 | 360 |
| amplitude, peak differential (V) | 1.03 | 0.95 | 1.09 |
| least amplitude over bands (V) | 0.98 | 0.88 | 1.04 |
| core supply current (mA) | 4.21 | 3.78 | 4.62 |
| tank common mode (V) | 0.66 | 0.61 | 0.73 |
| supply current with en = 0 (uA) | 0.25 | 3.1 | 0.04 |

At tt, 7.5 GHz is also reached in band 8 near vctrl 0.5 V. The range 7.35 to 7.65 GHz is covered with overlapping bands at all three corners.

## Open points

- Kvco reaches 360 MHz/V at ff_cold, above the 150 to 300 MHz/V planned for the loop, and ff_cold also pulls the whole range down by about 170 MHz at the top. Both come from the varactors, which spend more of the cycle in inversion at the fast, cold corner with its higher supply and common mode. The logic measures Kvco and sets gm, so the loop model must be checked with this spread.
- The tank common mode is 0.61 to 0.73 V rather than vdd/2, set by the balance of the pairs.
- The tail mirror gives 76 to 92 % of its ratio, because its drain sits near 0.18 V.
- Each transient carries twenty rfmode varactor instances and takes about 5.5 s, so a full bench run takes about 5.5 minutes a corner.
