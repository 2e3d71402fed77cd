# Top level: pump nets joined to the divider

## What failed

In the top level the phase-frequency detector's outputs and the pump's inputs were named up and
dn, and dn is also the divider's negative side (div coil, spdiv and outbuf). The detector's
output stage therefore loaded one side of the divider in every whole-deck run, and with the
detector enabled it would drive the divider's node while the pump saw the 3.75 GHz swing on its
dn input. The spur bench, which drops the detector and ties its outputs low, grounded the
divider's dn outright: dp swung 0.23 V peak to peak without dividing, ct 0.25 V against 0.90 V
with dn free, and the tank ran about 13 MHz fast (80 ns open-loop runs at tt without a
reference, spur bench branch).

## Cause

A net name reused in the hand-written top level. The divider's nets came first and the helper's
nets were named after the detector's ports.

## Fix

The detector and the pump share nets of their own, pump_up and pump_dn, and the spur bench ties
those. A netlist test checks that each pump net joins the detector and the pump alone.
Runs of the loop and power benches before this change had the detector's output stage on the
divider's dn.
