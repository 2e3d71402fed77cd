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

With the 10 um switch the up current fell 35 % below the down current at ss_hot (103 uA against
-159 uA with fb 1 ns late and early, schematic, pfdcp block testbench at ss_hot). With the 30 um
up switch the currents there were 129 uA and -147 uA.

## Up and down currents

Three effects made the up current smaller, and each has its own fix. None of them adds a device
on vctrl, so the off leakage in the table above is unchanged.

- Msource works at a drain-source voltage of about 0.2 to 0.3 V, while its diode Mpdiode sat at
  its full Vsg of about 0.6 V, so channel-length modulation left Msource 7 to 11 % short. The gate
  of Mpdiode now sits below Mpreplica, a 1 um copy of Mupswitch that carries a tenth of its
  current. Both mirror devices then see the same drain voltage when vctrl is near pbias, about
  0.6 V, which is where the loop works.
- Mreference, which feeds Mpdiode, sat 0.14 V lower than Msink because of the drop across the
  2 um Mreferenceen. Mreferenceen is 8 um wide, so Mreference sees about the drain voltage of
  Msink.
- Between pulses Msource pulled its drain to vdd and Msink pulled its drain to vss, and each
  node shared its charge with vctrl when its switch closed. The pump now steers its current
  while idle. Mupdump passes the source current into a diode-connected NMOS (Mupdumpload), and
  Mdndump feeds the sink from a diode-connected PMOS (Mdndumpload), so both drains stay near
  their level in a pulse. This costs 1 mA from vdd while en is high, which is only during the
  frequency-locked helper.
- The up switch opened about 80 ps before the down switch, because the down switch has an
  inverter more in its drive. The pull-up of the up NAND is 0.25 um wide and the down inverter
  is 4 um and 3 um wide, so both switches open together.

| Corner | Pump current, fb 1 ns late | fb 1 ns early | Up over down | ref and fb aligned |
|---|---|---|---|---|
| tt | 130.7 uA | -123.5 uA | 1.06 | 3.1 uA |
| ss_hot | 137.6 uA | -135.0 uA | 1.02 | 3.5 uA |
| ff_cold | 130.7 uA | -124.0 uA | 1.05 | 1.6 uA |
| slow-cold | 77.6 uA | -77.8 uA | 1.00 | 0.3 uA |
| fast-hot-low | 201.3 uA | -189.6 uA | 1.06 | 6.9 uA |

Source: schematic, pfdcp block testbench at each corner. The pump current follows the offset
linearly from 0.1 to 2 ns at every corner (247 to 268 uA at 2 ns at tt, ss_hot and ff_cold). The off
leakage is unchanged (0.81, 0.53 and 0.24 nA at ss_hot, 1.03 nA at 0.3 V at fast-hot-low).

The loop bench at tt with this pump and the 16 um vmid switch in the filter locks, with an
agreement of 23.5 % between the settling run and the model, as before, and 42.3 s of CPU per
reference cycle on the whole deck of 451 MOS devices while the machine ran about seven other
simulations (schematic, loop bench at tt).

Before these changes the figures were as follows (schematic, pfdcp block testbench).

| Corner | Pump current, fb 1 ns late | fb 1 ns early | ref and fb aligned |
|---|---|---|---|
| tt | 121 uA | -130 uA | -1.3 uA |
| ss_hot | 103 uA | -159 uA | -18.8 uA |
| slow-cold | 69 uA | -83 uA | -3.2 uA |
| fast-hot-low | 167 uA | -213 uA | -13.6 uA |

## Attempts

1. Replica switch under Mpdiode and an 8 um Mreferenceen, without steering. The DC up current
   came within 3 % of the down current at vctrl 0.6 V, but the currents with fb 1 ns late and
   early were 128 and -148 uA at ss_hot and 144 and -120 uA at ff_cold, because the charge
   shared at each switch edge does not follow the corner (schematic, pfdcp block testbench at
   ss_hot and ff_cold).
2. Current steering added. The offsets moved the same way at every corner, to -15.4 uA with ref
   and fb aligned at ss_hot and -6.7 uA at ff_cold, which traced to the up switch opening early
   (schematic, pfdcp block testbench at ss_hot and ff_cold). An always-on transmission gate
   after the up NAND made it worse (-22.4 uA at ss_hot), and a faster down inverter alone gave
   -14.1 uA (same testbench).
3. A weaker up NAND pull-up, 0.4 um and then 0.25 um. The 0.25 um pull-up meets the match at
   every corner (table above). With 0.4 um the currents at ss_hot were 129 and -143 uA (same
   testbench).
