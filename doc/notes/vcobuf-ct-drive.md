# vcobuf: centre-tap drive headroom

## What failed

The first vcobuf was a tail-fed NMOS pair on the oscillator tank with one cascoded drain into ct through a MIM and a self-biased PMOS current source as the drain load. It never made the divider divide. The drain node swung from about 0.1 V to 1.1 V, which pushed the cascode and the input device into triode at the current peak, so the tail sat at 0.07 V with about 2 mA flowing instead of 4.5 mA. ct reached only 0.3 to 0.4 V peak.

## Cause

With the divider running, ct is held near 0.6 to 0.7 V peak by the pair itself: the pair conducts on every positive ct peak and the drain junctions clamp the negative ones. In the same runs with an ideal current drive, the divider needed about 4 to 5 mA peak at 7.5 GHz into ct (1 to 1.8 mW). One side of a switched pair gives at most 0.64 of its tail current at the fundamental, and a 1.2 V supply with a PMOS load leaves about 0.4 V peak of swing at the drain. Neither is enough.

## Fix

The buffer is now single-ended and class AB, so its full current goes to ct:

- M8 takes inp through a 600 fF MIM, with its gate biased at about 0.85 V. Its source is held by a 2.4 pF MIM and fed by the 4.5 mA tail (90:1 from ib), so the DC current is set by ib whatever the drive does.
- M10, the PMOS load, also takes inp through a MIM. It pushes current into x in the half cycle when M8 is off and reuses the tail current. Its gate is biased from x through 21 kOhm, so its mean current always equals the tail.
- C5 (16 x 16 um) in series and the ct coil (lct = 0.8 nH) form an L match, so ct swings more than x.
- The inn side carries the same MIMs and gate loads on dummy devices, so both halves of the oscillator tank see the same load.

ct is then 0.62 V peak at tt with 4.2 mA from vdd (divider bench, schematic, tt run of the bench).

## Remaining hazard

M10 is not cascoded. Its gate-drain capacitance couples x, and through C5 also ct, back to inp. With en = 0, ct still shows about 0.15 V peak at 7.5 GHz fed from inp this way, and the divider stays off. The reverse path from ct to the oscillator tank is through the same capacitance. Check it in the vco bench with vcobuf and the divider attached before the oscillator is closed in the loop. C8, a MIM from x to the dummy PMOS's gate, now makes that charge common to both tank sides (see Oscillator: pull of the state changes after hand-off).
