# Oscillator pulled by the gm cell's enable

## What failed

The whole loop at tt started 1.2 ps from its lock point where the bench had aimed for about 11 ps,
and the two runs' transistor run started 3.2 ps away where 6 ps was aimed. Both were placed from
an open-loop run with the gm cell disabled.

## Cause

Before the first ref edge the two decks differ only in en_gm, and the oscillator ran at
7.50087 GHz with the gm cell disabled and 7.49925 GHz with it enabled, at the same vctrl
(0.5664 V, mean 0.5689 V over 8 to 12 ns in both) and the same band (loop bench at tt, open-loop
and transistor runs). The 1.6 MHz moved the crossings by 2.6 ps over 11 ns and by about 12 ps
over 60 ns. vctrl does not move, so the pull comes through the shared bias lines or the supply
current, which is likely but not yet traced. It happens at hand-off, when the gm cell is
enabled, and is more than the 0.15 MHz that a state change after frequency lock may cost and
more than the detector holds.

## Fix

In the bench: every open-loop run uses the closed run's own deck, gm cell enabled, because no
gate pulse occurs before the first ref edge. In the circuit: open, listed as gmcell_enable_pull.
