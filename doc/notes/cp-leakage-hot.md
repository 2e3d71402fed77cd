# Charge pump: off leakage at ss_hot

## What failed

With en = 0 the first cut leaked 5.6 nA into vctrl at 0.3 V, 3.4 nA at 0.6 V and 1.2 nA at 0.9 V at
ss_hot (schematic, benches/blocks/pfdcp.sp at ss_hot), against 1 nA. It met the limit at tt
(0.12 nA) and ff_cold (0.04 nA).

## Cause

The up path is wide (Msource 120 um, Mupswitch 30 um). With en = 0 both devices are off with their
gate at their source, so the subthreshold current of the stack still flows into vctrl, and at
125 C it is several nA.

## Fix

Two keepers act while the pump is off. Mkeepup pulls the node between Msource and Mupswitch to
vss, and Mkeepdn pulls the node between Msink and Mdnswitch to vdd. Each output switch then has its
gate beyond both of its terminals (the up switch sees its gate at vdd and its terminals at vctrl
and 0 V), which turns it off far harder, and the leakage of the mirror devices flows into the
keepers instead of vctrl. The keepers are off while en is high.

| Corner | Leakage at vctrl 0.3 V | 0.6 V | 0.9 V | Source |
|---|---|---|---|---|
| tt | 0.015 nA | 0.0065 nA | -0.0006 nA | schematic, pfdcp block testbench |
| ff_cold | 0.033 nA | 0.016 nA | 0.0002 nA | schematic, pfdcp block testbench |
