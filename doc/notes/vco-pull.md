# Oscillator: pull of the state changes after hand-off

The vco bench measures each state change that the logic makes after hand-off as the difference between two 30 ns runs of the same deck at the band and vctrl that give 7.5 GHz, over their last 6 ns. Every figure below is from the schematic, vco bench at the corner named, with the real bias block.

| State change | tt | ss_hot | ff_cold | Allowed |
|---|---|---|---|---|
| divider stops (trim 3 to 7 at tt, 7 to 0 at ff_cold) | -9.55 MHz | not measured | +5.65 MHz | 0.15 MHz |
| gm cell enabled | -2.00 MHz | -1.86 MHz | -2.10 MHz | 0.15 MHz |
| sel 0 to 1 | +0.117 MHz | +0.015 MHz | +0.138 MHz | 0.15 MHz |

cmldiv2 stays on in every run, as the plan requires.

## Divider stopping

When the divider stops dividing, the centre tap's load on vcobuf changes. The likely path back to the tank is the gate-drain capacitance of the buffer's uncascoded PMOS (the hazard named in vcobuf: centre-tap drive headroom), which has not been traced. The pull is 40 to 60 times what a state change may cost, so the trim search as planned would throw the loop out of lock. The fix belongs to vcobuf's reverse isolation. At ss_hot the divider does not divide at trim 2 (0.01 V between dp and dn), so there is no dividing state to compare and the bench fails there.

## gm cell enable

The pull of about 2 MHz appears with vctrl held by an ideal source and an ideal supply, so it comes through the bias block, whose mirror line feeds the gm cell and the oscillator's tail alike. Which device carries it has not been traced.

## sel

The sel change moves the oscillator by up to 0.138 MHz (ff_cold), inside the 0.15 MHz allowed with little margin.
