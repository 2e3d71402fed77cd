# spdiv: start-up margin at the slow corners

## What failed

With its gates tied straight across (55 um pair, 1.5 nH coil), spdiv conducted only on the positive ct peaks above threshold. At ss_hot the trim scan found two codes dividing at 7.5 GHz with about 0.05 V of swing, and the lowest divided input was 7.5 GHz at fast-hot-low. Driven by the oscillator's buffer from a source fitted to the real oscillator, no candidate with a direct gate connection kept a start-up margin of 1.5 at both ss_hot and slow-cold.

## Cause

The pair needs an average gm of 2RC/L per device to start, which is 5.7 mS on a 1.5 nH, Q 10 coil. With the gates at the drains' DC level (0 V), a device conducts only while ct rises above threshold, so the conduction angle collapses where the threshold is high (slow-cold) and where the buffer's current is low (the bias block gives 0.6 of its tt current at slow-cold). A wider pair loads ct harder and lowers the swing it needs to exceed threshold. Candidate runs at tt and slow-cold (schematic candidates, divider bench arrangement) showed the trade:

| Candidate | Corner | Divides at 7.5 GHz | ct peak (V) | Margin |
|---|---|---|---|---|
| 70 um, gates at 0 V, 2.4 nH | tt | yes | 0.58 | at least 2 |
| 70 um, gates at 0 V, 2.4 nH | slow-cold | no | 0.62 | below 1 |
| 40 um, gates at vlo, 2.4 nH | slow-cold | yes | 0.46 | below 1.5 |
| 40 um, gates at vlo, 3.2 nH | slow-cold | yes | 0.42 | at least 2 |
| 26 um, gates at vlo, 3.2 nH | slow-cold | no | 0.51 | below 1.5 |

## Fix

The pair is cross-coupled through MIMs (18 x 18 um, about five times the gate), and each gate is biased through 8 kOhm from vlo (0.3 V), below threshold at every corner. Because dp, dn and ct sit at 0 V DC through the coils, no DC current flows and the pair still takes all its power from ct. The gate bias lets a device conduct from about 0.3 V of ct swing less than before.

The divider coil is 3.2 nH, so the tank's parallel resistance rises from about 350 Ohm to about 670 Ohm and the pair needs about half the gm. C1 and the trim units are scaled to the smaller tank capacitance (see the note on trim step and centring). The ct coil is 1.0 nH, which gave the highest ct swing of 0.6 to 1.3 nH at tt.

The margin is measured in the divider bench. The bench finds the tank's parallel resistance Rp from an AC run at the chosen code, then adds a resistor across dp-dn that raises the tank's conductance by the factors 1.5, 2 and 3. The largest factor at which the divider still starts from a 0.1 V kick and divides is printed as startup_margin.

## Remaining limit

ct stays below the plan's 0.6 V peak (about 0.42 to 0.49 V), because the pair itself clamps ct. With the gate bias, the swing that the pair needs is lower by the bias, so the margin at the real ct swing is the figure that matters. See the note on the ct swing.
