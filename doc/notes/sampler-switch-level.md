# Sampler switch level

## What failed

Transmission gates straight on the tank did not give a usable sampler. At the 0.6 V tank level both devices of a
gate are close to threshold (the NMOS also carries body effect), so a gate of 4 um NMOS and 8 um PMOS measures
about 1.2 kOhm. Widening it to 24 um and 24 um still left the track pole near 9 GHz, and the tank then saw about
108 fF and 1.6 mS per side, mostly junction capacitance and the loss of a series RC near its corner. These figures
come from the schematic, in an ac run of the switch pair alone at tt.

## Cause

A 1.2 V supply leaves no overdrive for either device at mid-rail. A wider switch lowers the resistance but adds
junction capacitance on both sides in the same proportion, so the track pole stops improving while the tank load
keeps growing.

## Fix

The switch side is moved to 0.2 V. Each tank side couples through a 150 fF MIM (`Ccouplep`, `Ccouplen`) to a node
biased at vdd/6 through 20 kOhm, and plain NMOS switches of 8 um sample from that node with 1 V of gate drive. The
main and dummy switches share the coupling node, so the node always sees exactly one hold capacitor. The price is
an attenuation of the sampled swing to about 0.76 and a gmcell input level of 0.2 V, which the gmcell PMOS pair
takes with headroom to spare.

| Figure (schematic, pd block bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| track pole | 29.9 GHz | 20.5 GHz | 38.8 GHz |
| tank load, clks = 1 | 41.5 fF, 0.36 mS | 41.9 fF, 0.49 mS | 40.2 fF, 0.28 mS |
| tank load, clks = 0 | 41.2 fF, 0.33 mS | 42.4 fF, 0.48 mS | 39.2 fF, 0.24 mS |
| difference | 0.22 fF | -0.56 fF | 1.01 fF |

The dummy capacitors (`Cdummyp`, `Cdummyn`) are larger than the hold capacitors by the gmcell input capacitance, so
the difference stays under 0.5 fF at tt. It is not met at the corners (-0.56 fF at ss_hot and 1.01 fF at
ff_cold), probably because the gate capacitance of the gmcell pair and the MIM move differently with the corner. A
gate-capacitance replica on the dummy side would track it. If the gmcell input pair changes size, you must retune
the dummy capacitors with the same bench.
