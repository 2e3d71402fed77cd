# spdiv: trim switches over the gate rating

## What failed

The divider bench at ff_cold printed trim_stress_v = 1.934 V (1.844 V at tt and 1.706 V at ss_hot), above the 1.65 V that the kit allows on the gate of its lv devices (SG13G2 Process Specification, sections 2.1 and 2.2). The rows were met: lock_low_ghz 7.347, lock_high_ghz 7.663, trim code 4, ct_peak_v 0.604, startup_margin 3, trim_plate_min_v 0.116 V, junction_peak_ua 51.7 (run /work/scratch/trimstress/ref_divider_ff_cold, schematic).

## Cause

Most of the swing on dp and dn is common to both sides. At the 7.5 GHz point at ff_cold the common part ((dp + dn) / 2) ran from -0.83 to +0.56 V at twice the output frequency, and the differential half ((dp - dn) / 2) only reached 0.39 V peak. Every plate follows this common swing through its MIM, and the switch gates were tied to the trim pins, so they sat at AC ground.

| Bit state | Gate | Plates | Worst gate voltage |
|---|---|---|---|
| on (bit 2 at code 4) | 1.26 V | -0.67 to +0.49 V | 1.93 V to the plate at its trough |
| off (bits 0 and 1) | 0 V | 0.15 to 1.78 V | 1.78 V to the plate at its crest |

The worst case is the on switch, not the off one. A lower off-plate level cannot help it, and it would leave the off plates only about 20 mV of room, because their span of 1.63 V nearly fills the 1.65 V between 0 V (where the bench judges an off switch as still off) and the rating. Two switches in series share the drain-to-source voltage but not the gate-to-plate voltage, which is what exceeds the rating here. Thick-oxide switches would need several times the width for the same on-resistance, which would add off capacitance and shrink the trim span.

## Fix

Each switch gate is now fed from its trim pin through a 40 um rppd resistor (about 20 kOhm, like the plate resistors). At 7.5 GHz the gate's capacitance to its plates has a far lower impedance than the resistor, so the gate follows the common swing of its plates. An on switch keeps its full gate drive over the cycle, and the oxide of every switch sees the differential half and a share of the common swing instead of the whole common swing. The differential trim capacitance is unchanged, because the gate lies on the symmetry line of each bit. The divider bench now finds the trim switches by their plates, so it reads the voltage on the gate itself.

| Figure | ff_cold before | ff_cold | tt before | tt | ss_hot before | ss_hot |
|---|---|---|---|---|---|---|
| trim_code | 4 | 4 | 4 | 4 | 3 | 3 |
| trim_stress_v | 1.934 | 1.451 | 1.844 | 1.386 | 1.706 | 1.235 |
| trim_plate_min_v | 0.116 | 0.045 | 0.069 | 0.024 | 0.118 | 0.082 |
| pair_stress_v | 1.150 | 1.180 | 1.141 | 1.164 | 1.090 | 1.104 |
| lock_low_ghz | 7.347 | 7.348 | 7.340 | 7.340 | 7.338 | 7.338 |
| lock_high_ghz | 7.663 | 7.667 | 7.667 | 7.667 | 7.661 | 7.660 |
| range_margin_mhz | 2.7 | 2.5 | 10.4 | 10.4 | 10.6 | 10.4 |
| ct_peak_v | 0.604 | 0.687 | 0.528 | 0.617 | 0.495 | 0.554 |
| startup_margin | 3 | 3 | 2 | 3 | 1.5 | 1.5 |
| junction_peak_ua | 51.7 | 612.6 | 52.3 | 696.6 | 244.2 | 611.1 |

The figures come from the divider bench on the schematic netlists, in runs /work/scratch/trimstress/ref_divider_<corner> (before) and /work/scratch/trimstress/gate_<corner>, by hand on b540c4f. The runs marked before use the netlists of the bank with its gates tied to the trim pins. At ff_cold the off gates moved between -0.64 and +0.44 V and the on gate between 0.46 and 1.80 V (run /work/scratch/trimstress/gate_ff_cold, 7.5 GHz point). Measured from the lower plate, an off switch's gate stayed between -0.82 and -0.59 V over the cycle at every corner, so the off switches stay off with more room than before, when it reached -0.15 V. An on switch's gate stayed between 1.07 and 1.29 V above its lower plate, so its on-resistance no longer moves with the common swing.

## Side effects

The gates no longer load the common swing, so ct and the common swing on dp and dn grew (ct_peak_v 0.604 to 0.687 V at ff_cold). dp now reaches -0.95 V at ff_cold (-0.89 V before), and the pair's drain junctions (M1 and M2) carry most of junction_peak_ua, which rose from 52 to 697 uA at tt, from 52 to 613 uA at ff_cold and from 244 to 611 uA at ss_hot. The pair's junctions already clamp the negative peaks of ct, so the larger drive is spent there. This current is printed but not limited, and it injects into the substrate beside the oscillator, so the substrate tie around the pair matters more in the layout. Taking it down means limiting the common drive into ct, which is not done here.

The off plates follow the larger swing, so trim_plate_min_v fell to 0.045 V at ff_cold and 0.024 V at tt. It is still above 0 V, where the bench judges it. The switch itself is further from conducting than before, because its gate now falls with the plates.
