# Window comparator: kickback offset on the references

## What failed

With vctrl, vlo and vhi each driven through 1 kOhm and no capacitance, the low threshold sat 12 mV above vlo and the high threshold 8 mV below vhi (schematic prototype netlist at tt, before the fix).

## Cause

vctrl feeds the gates of both comparators, so it collects the kickback of both at each clock edge, while vlo and vhi each see one. The unequal disturbance at the decision instant appears as an offset.

## Fix

The testbench now loads vctrl with the filter's 3 pF C2, which sits directly on vctrl in the lpf, and the bias block places 1 pF of MIM on vmid, vlo and vhi. The offsets drop to 4.8 mV (low) and -2.5 mV (high) at tt, and stay within 7.2 mV at ss_hot and ff_cold (schematic, benches/blocks/vwin.sp).
