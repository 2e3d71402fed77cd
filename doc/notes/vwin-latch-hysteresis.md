# Window comparator: hysteresis from the output latch

## What failed

The first cut drove the output SR latches straight from the StrongARM outputs. The high comparator then switched at 0.864 V on a rising vctrl and at 0.824 V on a falling one, 40 mV of hysteresis (schematic prototype netlist at tt, before the fix). The first wiring of the low latch also read the wrong latch node, so low was asserted above vlo instead of below it.

## Cause

A latch gate's input capacitance depends on the state of its output through the Miller effect. The comparator's two outputs therefore saw unequal loads that followed the last decision, which moved the threshold toward the previous result.

## Fix

Each comparator output now drives a minimum inverter, and the inverters drive the latch (NOR latch for the NMOS comparator, NAND latch for the PMOS comparator). low is taken from lowstateb through an inverter. The hysteresis is now 1.9 mV at tt and at most 5.5 mV at ff_cold, which is mostly the 3.2 mV step of the test ramp per clock (schematic, benches/blocks/vwin.sp at tt and ff_cold).
