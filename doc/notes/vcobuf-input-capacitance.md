# vcobuf: input capacitance on the oscillator tank

## What failed

With the class-AB vcobuf (M8 120 um NMOS and M10 240 um PMOS, both coupled from inp through 600 fF MIMs) on the oscillator tank, the closed loop runs about 500 MHz (7 %) low in every band and cannot reach 7.5 GHz. vcobuf presents several hundred fF on tp, and the oscillator was designed for 15 fF per side. The load on tp and tn must come down to about 60 fF per side and be equal on both sides.

The schematic has not been changed yet. No candidate below meets both the input capacitance and the 0.6 V peak at ct.

## Cause

The divider needs real power at ct, and that power must come through gates that are small. With an ideal sine voltage at ct (tt, code 3, divider, ct coil and outbuf attached), 0.5 V peak takes 0.5 mW and the divider does not start, 0.6 V peak takes 0.95 mW and it only just starts, and 0.7 V peak takes 2.6 mW and it divides firmly. With no division the ct node alone is about 300 Ohm at resonance (ct coil 0.8 nH, resonated by about 250 fF added at ct). So vcobuf must deliver about 3.5 mA at 7.5 GHz into ct while the divider runs.

A gate of about 60 fF is a sg13_lv_pmos of 40 to 48 um or a sg13_lv_nmos of about 40 um, driven by the 0.45 V peak that each tank side gives. Two limits then apply:

- An NMOS output must reach ct through a MIM, because the ct coil holds ct at 0 V DC. The drain node then needs a pull-up and, at 1.2 V, swings only about 0.3 to 0.45 V peak, which with a 5 mA tail gives at most 0.7 mW. This is the failure of the first vcobuf (see the note on centre-tap drive headroom).
- A PMOS output can be DC-coupled into ct, with the ct coil as the DC return, so ct swings freely about 0 V. But tail, pair and cascode must then fit in the 0.55 V between the positive ct peak and vdd. A tail-fed steering pair loses its tail to triode, and the tail current falls from 4.5 mA to 3 to 3.5 mA.

## Candidates run

All figures below come from candidate netlists written as SPICE subcircuits, not from the schematic. Each was run in the divider block bench arrangement at tt (7.5 GHz drive, 0.9 V peak differential through 25 Ohm per side, code 3, 14.4 ns, judged over the last 3.2 ns). The input capacitance is the quadrature part of the fundamental input current over the fundamental of the pin voltage.

| Candidate | Cin inp / inn (fF) | ct peak (V) | vcobuf (mA) | Divides |
|---|---|---|---|---|
| PMOS steering pair 40 um, 4.5 mA tail, cascode into ct, 250 fF at ct | 54 / 53 | 0.37 | 2.9 | no |
| Same, pair 56 um, 220 fF at ct | 72 / 70 | 0.33 | 3.7 | no |
| Pseudo-differential PMOS 44 um, sources at vdd, replica bias, cascode into ct, 240 fF at ct | 59 / 57 | 0.50 | 4.0 | no |
| Same, 64 um with 150 fF coupling MIMs | 62 / 60 | 0.51 | 4.4 | no |
| Same, 80 um with 216 fF coupling MIMs | 81 / 77 | 0.55 | 4.9 | no |
| Pseudo-differential 44 um with the ct coil at 1.2 nH | 60 / 58 | 0.52 | 3.9 | no |

The pseudo-differential PMOS keeps the two inputs equal to within 2 to 4 fF, because the inn device is a copy of the inp device whose cascode drains to vss. Its ct swing saturates near 0.5 V as the width grows, because the coupling MIM has to shrink to hold the input capacitance, and the gate swing falls with it. A larger ct coil does not help, so the loss at ct is not mainly the coil.

## Next steps

The remaining routes all cost elsewhere, and each must be checked in the divider bench and in the vco bench with vcobuf attached:

- Lower the divider's start-up threshold, so that about 0.5 V peak at ct divides (a wider spdiv pair or a positive vct), and accept the smaller ct swing.
- Retune the oscillator for a larger vcobuf load (for example 100 fF per side) instead of 15 fF.
- Take more than 5 mA in vcobuf, which the power budget does not hold.

Until one of these is decided, the present class-AB vcobuf stays in the schematic, and the oscillator bench must carry its real input capacitance.
