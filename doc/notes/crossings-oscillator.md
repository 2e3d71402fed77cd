# Oscillator at the crossings

The vco bench was run once by hand at each crossing (`python3 -m lepod.vcobench --corner slow_cold` and `--corner fast_hot_low`, headers in benches/corners/), with the real bias block and the real loads. Slow-cold is ss process at -40 C and 1.14 V with res and cap wcs, fast-hot-low ff process at 125 C and 1.14 V with res and cap bcs. Every figure comes from the schematic. The three corners of the signoff run are repeated beside them from Oscillator: varactor bias that tracks the threshold and Oscillator: pull of the state changes after hand-off.

| Figure | slow-cold | fast-hot-low | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| f_low_ghz (band 0, 0.3 V) | 7.101 | 6.985 | 7.044 | 7.044 | 7.031 |
| f_high_ghz (band 15, vdd - 0.3 V) | 8.178 | 7.794 | 7.973 | 8.072 | 7.875 |
| overlap_pct | 299 | 311 | 314 | 244 | 400 |
| least fine range (steps) | 3.95 | 4.07 | 4.10 | 3.40 | 4.98 |
| band and vctrl at 7.5 GHz | 6, 0.525 V | 11, 0.519 V | 8, 0.582 V | 7, 0.590 V | 9, 0.646 V |
| Kvco near 7.5 GHz (MHz/V) | 500 | 402 | 386 | 380 | 369 |
| mean Kvco of that band (MHz/V) | 427 | 363 | 356 | 373 | 344 |
| least amplitude, peak differential (V) | 0.732 | 0.982 | 0.913 | 0.849 | 0.927 |
| pushing_mhz_per_v | -565 | -805 | -586 | -830 | -485 |
| settle_mhz (from 10 ns) | 3.64 | 0.60 | 3.84 | 1.79 | 5.22 |
| pull when the divider stops (MHz) | not measured | +4.18 | -9.55 | not measured | +5.65 |
| pull when the gm cell is enabled (MHz) | -2.05 | -2.49 | -2.00 | -1.86 | -2.10 |
| pull of sel (MHz) | +0.005 | +0.091 | +0.117 | +0.015 | +0.138 |
| drift_mhz, band at 7.5 GHz, -40 to 125 C | -77 | -98 | -110 | -83 | -124 |
| vwlo_v | 0.442 | 0.519 | 0.558 | 0.439 | 0.628 |
| vwhi_v | 0.575 | 0.536 | 0.547 | 0.578 | 0.546 |
| window_margin_mhz | +12 | -64 | -72 | -33 | -84 |

At slow-cold the first cut had a Kvco of 85 MHz/V and a least overlap of 7.1 %. With the varactor biased from its threshold replica the C-V step stays inside the control range there, and the bands still reach 7.35 GHz from below with 249 MHz to spare. At fast-hot-low band 15 reaches 7.794 GHz, 144 MHz above 7.65 GHz, which is the least margin at either end of the range over the five conditions.

At slow-cold and at ss_hot the divider does not divide at the trim that the loop bench presets (trim 2), so the bench fails there after printing the oscillator's figures, and the pull of the divider's stopping is not measured.

## Drift and the vwin thresholds

drift_mhz is the change of the band that gives 7.5 GHz, at the control voltage that gives it, from -40 to 125 C at the corner's process and supply. vwlo_v and vwhi_v are the thresholds at which a band accepted at one end of the temperature range still keeps vctrl inside 0.3 V to vdd - 0.3 V at the other end, read from five control voltages at each temperature. Where vwlo_v lies above vwhi_v (tt, ff_cold and fast-hot-low) no threshold pair works, because the drift is larger than the fine range allows. The drift follows the bias block's current (see Oscillator: temperature drift from the bias current), so the thresholds must be set again once the oscillator's current is flat over temperature.
