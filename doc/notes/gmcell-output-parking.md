# gmcell output parking

## What failed

The first gmcell parked its output mirrors on the rails between pulses (`pout` to vss, `nout` to vdd). Every pulse
then swung both drains by about 0.6 V onto vctrl, and the two charges did not cancel. The held vctrl saw spikes of
about 78 uA at the pulse start and 55 uA at its end, worth a few fC per cycle, the same size as the signal charge
of a few ps of phase error. The figures come from the schematic, in the pd block bench at tt with that version.

## Cause

The drain capacitances of `pout` and `nout` differ, and the rails are far from the vctrl level. The first attempt
to park both nodes on a self-biased node through single NMOS and PMOS switches failed in the same way, because at
mid-rail those switches did not conduct the mirror currents, and the nodes drifted to 0.75 V and 0.02 V.

## Fix

Both drains now park on `park`, a node held near vdd/2 by a shorted inverter with long channels (`Mparkp`,
`Mparkn`), through full transmission gates. The pass gates to vctrl use equal NMOS and PMOS widths so that their
gate charges cancel. With dc inputs of plus and minus 0.1 V the charge per cycle became nearly symmetric, and the
charge at zero input fell to about 0.2 fC (schematic, gmcell driven from dc sources at tt). The remaining
injection only moves the lock point by a fraction of a ps.

## Later change

Parking on a node near vdd/2 still shared charge with vctrl whenever vctrl sat away from vdd/2, as described in
the note on the gm cell at a low vctrl. The degenerated gm cell has no parked nodes. Its output mirrors are
cascoded and switched at their sources, so the drains that face vctrl stay on the cascodes and no node is
connected to vctrl at a level of its own.
