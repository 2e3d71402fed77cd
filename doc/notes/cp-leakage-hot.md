# Charge pump: off leakage at ss_hot

## What failed

With en = 0 the first cut leaked 5.6 nA into vctrl at 0.3 V, 3.4 nA at 0.6 V and 1.2 nA at 0.9 V at
ss_hot (schematic, benches/blocks/pfdcp.sp at ss_hot), against 1 nA. It met the limit at tt
(0.12 nA) and ff_cold (0.04 nA).

## Cause

Two paths, found by splitting vctrl between the two switches in a DC deck of the pump alone at
ss_hot (schematic):

- The down switch had its gate at its source (the node towards Msink sits near vss while the pump
  is off), so its subthreshold current drew 1.4 to 2.7 nA out of vctrl.
- The up switch, 30 um wide with its gate at vdd, passed 2.4 nA into vctrl at 0.3 V, falling
  linearly to 0.7 nA at 0.9 V. It stayed when the channel was turned off harder, and it scales
  with the width, so it is gate tunnelling at the gate-drain overlap.

## Fix

- Two keepers act while en is low. Mkeepup pulls the node between Msource and Mupswitch to vss,
  and Mkeepdn pulls the node between Msink and Mdnswitch to vdd. Each switch then has its gate
  beyond both of its terminals, and the leakage of the mirror devices flows into the keepers
  instead of vctrl. The down path then leaks below 0.01 nA.
- Mupswitch is 10 um wide instead of 30 um. This cuts its overlap tunnelling to about 0.8 nA at
  0.3 V (DC deck, ss_hot), but its larger drop makes the up current smaller than the down current
  (about -19 uA of net current with ref and fb aligned at ss_hot).

| Corner | Leakage at vctrl 0.3 V | 0.6 V | 0.9 V | Source |
|---|---|---|---|---|
| tt | 0.005 nA | 0.001 nA | -0.002 nA | schematic, pfdcp block testbench |
| ss_hot | 0.81 nA | 0.53 nA | 0.24 nA | schematic, pfdcp block testbench |
| slow-cold | 0.0006 nA | 0.0001 nA | -0.0002 nA | schematic, pfdcp block testbench |
| fast-hot-low | 1.03 nA | 0.63 nA | -0.04 nA | schematic, pfdcp block testbench |

| Corner | Pump current, fb 1 ns late | fb 1 ns early | ref and fb aligned | Source |
|---|---|---|---|---|
| tt | 121 uA | -130 uA | -1.3 uA | schematic, pfdcp block testbench |
| ss_hot | 103 uA | -159 uA | -18.8 uA | schematic, pfdcp block testbench |
| slow-cold | 69 uA | -83 uA | -3.2 uA | schematic, pfdcp block testbench |
| fast-hot-low | 167 uA | -213 uA | -13.6 uA | schematic, pfdcp block testbench |

With the 30 um up switch the currents at ss_hot were 129 uA and -147 uA.
