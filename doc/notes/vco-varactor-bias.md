# Oscillator: varactor bias that tracks the threshold

## What failed

At slow-cold the first-cut oscillator's Kvco fell to 85 MHz/V, its fine range to 1.05 band steps and its least overlap to 7.1 % against 30 % (schematic, vco block bench at slow-cold). At tt and ff_cold the tuning curve was steep below about 0.5 V of vctrl and nearly flat above 0.75 V.

## Cause

The varactor gates sat on the tank and their sources and drains on vctrl, so the C-V step lay at a fixed distance below the tank common mode, set by the threshold. The tank common mode moves from 0.60 V (ss_hot) to 0.73 V (ff_cold), and the threshold rises by about 0.1 V from typical to slow-cold, so the step moved across and out of the 0.3 V to vdd - 0.3 V window.

## Fix

The varactor gates are now coupled from the tank through 30 um square MIMs (about 1.35 pF), and each gate is biased through 1.8 kOhm from a node vgate. A replica of one varactor finger (2 um / 0.2 um sg13_lv_nmos, diode-connected at about 5 uA) stands on a resistor divider of the supply, so vgate is a fixed share of vdd plus one threshold. The C-V step then follows the replica's threshold over process and temperature and stays near the middle of the window. The bias resistors give the gate nodes a time constant of about 2.5 ns, so the mean gate level settles soon after start-up (see Oscillator: slow settling after start-up), and they load the tank by 3.6 kOhm differential.

The varactor still uses four 30 um devices per side. With the coupling and the centred step the fine range grew to about four band steps at every corner, so the bank was cut to 0.7 of its area (LSB 4.5 um square) and C1 raised to 5.2 um square, which puts band 8 near 7.5 GHz at tt and the 16 bands over about 7.05 to 7.98 GHz.

The vco port vctrl now reaches the varactors through an RC (R14, about 4 kOhm, and C13, about 0.5 pF to vss, a pole near 80 MHz). The varactors' charge at twice the tank frequency then flows into C13 and not into the loop filter. The loop model must carry this pole and the 0.5 pF.

Estimated wire loads of 20 fF sit on tp and tn, 3 fF on each varactor gate node and 5 fF on vtune.

## Results

Every figure comes from the schematic in one run of the vco bench at each corner (tt through `signoff sim`, the others by hand), with the real bias block and the real loads. Frequencies are corrected for trap integration at the 2 ps step. Kvco near 7.5 GHz is taken over 0.1 V about the control voltage that gives 7.5 GHz, and the mean Kvco over the whole control range of that band.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz (band 0, 0.3 V) | 7.044 | 7.044 | 7.031 |
| f_high_ghz (band 15, vdd - 0.3 V) | 7.973 | 8.072 | 7.875 |
| overlap_pct | 314 | 244 | 400 |
| least fine range (steps) | 4.10 | 3.40 | 4.98 |
| largest band step (MHz) | 54.7 | 63.9 | 46.2 |
| band and vctrl at 7.5 GHz | 8, 0.582 V | 7, 0.590 V | 9, 0.646 V |
| Kvco near 7.5 GHz (MHz/V) | 386 | 380 | 369 |
| mean Kvco of that band (MHz/V) | 356 | 373 | 344 |
| least amplitude over bands, peak differential (V) | 0.913 | 0.849 | 0.927 |
| vctrl ripple, loop filter held at vmid (mVpp) | 1.23 | 1.00 | 0.98 |

The C-V step now lies inside the control range at every corner, and Kvco near 7.5 GHz spans only 369 to 386 MHz/V over the three corners, where the first cut spread from 189 to 386 MHz/V. The ripple at vctrl is about 1 mVpp with the loop filter held at vmid, where the first whole loop showed about 11 mVpp on vctrl before the reference started (a different arrangement, so the two are not a like-for-like comparison). vtune inside the RC carries 59 to 80 mVpp at twice the tank frequency. The crossings are in Oscillator at the crossings.
