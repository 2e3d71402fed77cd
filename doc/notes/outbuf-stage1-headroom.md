# Output buffer: first-stage tail in triode

## What failed

The first sizing used a 4 um input pair with vcm at 0.80 V. At tt the first-stage tail node sat at 0.09 V, the tail mirror was in triode, and the stage carried 0.44 mA instead of 0.8 mA. The second stage was then not fully switched, and the output swing at 0.5 V peak input was 522 mVpp (schematic-level netlist of the same circuit, operating point and transient at tt).

## Cause

A minimum-length sg13_lv_nmos has a threshold near 0.47 V, so a 4 um device at 0.4 mA needs about 0.7 V of gate-source voltage. With the gates at 0.80 V, that leaves too little for the tail.

## Fix

The pair was widened to 8 um and vcm was raised to about 0.94 V (rppd divider of 4.25 kOhm over 15.6 kOhm). The tail node now sits at 0.24 V at tt. The wider pair costs input capacitance (about 14 fF per side through the coupling MIM), which the divider tank absorbs easily. At 1.2 V peak input the gates reach about 1.39 V, but the gate-source voltage stays below 0.95 V because the tail node follows (schematic, outbuf bench at tt with the amplitude raised).
