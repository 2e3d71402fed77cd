# Bias: ladder references track the supply

## Design

vmid, vlo and vhi are taps on one rppd ladder of about 4 kOhm between two enable switches, split 7:5:5:7. The ladder draws about 0.3 mA, which keeps its Thevenin resistance near 1 kOhm so that the hold switch can charge the 60 pF filter capacitor within a few microseconds.

## What is not met

A resistive ladder sets vlo and vhi as fractions of vdd, so they move with the supply. The measured values are 0.352 V and vdd - 0.352 V at tt, 0.335 V and vdd - 0.336 V at ss_hot, and 0.369 V and vdd - 0.368 V at ff_cold (schematic, benches/blocks/bias.sp). vlo is therefore 15 mV below and 19 mV above 0.35 V at the supply corners. This is inside the 0.3 V margin of the control range and is accepted for the first cut.

## Filter charging

When the hold switch connects a discharged filter to vmid, vmid dips by 150 mV at tt and vctrl reaches 99 % of vmid after 1.8 us at tt, 2.7 us at ss_hot and 1.2 us at ff_cold (schematic, benches/blocks/bias.sp). The ladder's own 1 kOhm is about a sixth of the series resistance in that path. The rest is the 2.7 kOhm filter resistor and the lpf hold switch, which is about 2.8 kOhm at mid-rail as inferred from the settling time. vlo and vhi share the ladder, so they dip by a similar fraction while the filter charges.
