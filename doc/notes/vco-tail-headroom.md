# Oscillator: tail mirror out of headroom

## What failed

The first core used a 20 um NMOS pair, a 40 um PMOS pair and a 200 um by 0.5 um tail at 100:1 from a 2 um diode. In oscillation at tt the tail node sat at 45 mV and the core drew 1.7 mA instead of 5 mA (trial netlist of the vco core with ideal bit inverters, transient at tt).

## Cause

The NMOS pair, the PMOS pair and the tail share 1.2 V. A minimum-length sg13_lv_nmos carries only about 6 uA/um at 0.5 V of gate-source voltage and a sg13_lv_pmos about 13 uA/um at 0.6 V (same trial, DC sweep at tt), so small pairs need most of the supply and leave the tail in deep triode. The current is then set by the pairs and not by ib.

## Fix

The NMOS pair was widened to 200 um and the PMOS pair to 160 um, and the tail became 800 um by 0.5 um (200 fingers) from an 8 um diode, still 100:1. At tt in band 7 with vctrl at 0.6 V the tail node now averages 0.18 V with a minimum of 0.13 V, and the core draws 4.2 mA of its 5 mA ratio (schematic, single transient of the vco bench circuit at tt). The amplitude is about 1.03 V peak differential with the tank common mode at 0.66 V (schematic, vco bench at tt).

The tail is still near the edge of saturation, so the current follows the pairs across corners (3.8 mA at ss_hot, 4.6 mA at ff_cold, schematic, vco bench). The swing is close to the supply limit, so a wider tail would add little amplitude. A wider PMOS pair raises the common mode and takes headroom from the tail, so keep the PMOS pair below the NMOS pair in width.

The pairs were later narrowed to 168 um (NMOS) and 136 um (PMOS) to take capacitance off the tank (see Oscillator: re-centred on its real loads). The ratio of the widths is kept, and the core still draws 4.25 mA at tt with the tank common mode at 0.66 V (schematic, vco bench at tt).
