# Charge pump: off leakage at ss_hot

## What failed

With en = 0 the pump leaks 5.6 nA into vctrl at 0.3 V, 3.4 nA at 0.6 V and 1.2 nA at 0.9 V at ss_hot (schematic, benches/blocks/pfdcp.sp at ss_hot). The 1 nA limit is met at tt (0.12 nA) and at ff_cold (0.04 nA) but not at ss_hot. This is left unmet in the first cut.

## Cause

The up path is wide (Msource 120 um, Mupswitch 30 um) and sources current into vctrl at every output voltage, so the leakage of the PMOS stack and the drain junctions on vctrl dominates at 125 C. Both devices of each stack are already off when en = 0, because the enable pulls pbias to vdd and nbias to vss.

## Possible fix

A longer or narrower up switch, or a small keeper that ties sourcedrain to vctrl while the pump is off, would cut the stack leakage. At 5.6 nA into the 63 pF filter, vctrl drifts by about 0.1 mV per microsecond, which the sampling loop corrects, so the fix can wait for the second cut.
