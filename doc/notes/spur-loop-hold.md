# Spur bench: loop does not hold its phase

## What failed

On the joined blocks the spur bench stopped at every corner because its clean window ran several
MHz from 7.5 GHz: 4.98 MHz at tt (`signoff sim signoff/lepod.toml spur --corner tt` on the main
branch, schematic, 1 ps step, 690 s of ngspice CPU). Its loop never came near lock.

## Cause

Four differences from the loop bench's whole deck, each found in the spur bench's own runs.

| Difference | Evidence (tt, schematic) |
|---|---|
| The deck tied net dn low with the dropped phase-frequency detector's outputs. In lepod_core, dn is also the divider's negative side, so the divider sat grounded on one side. | dn held at 0 V, dp swung 0.23 V pp and did not divide, ct swung 0.25 V pp against 0.90 V pp with dn free; the tank ran about 13 MHz faster (80 ns open-loop runs at a 2 ps step, no reference). |
| The reference started at 12 ns, while the tank at a fixed vctrl still speeds up by about 0.1 MHz a ns. | Open-loop runs with and without dn tied both rose by about 5.7 MHz from 12 to 76 ns; the rate was 0.1 MHz a ns at 20 to 40 ns and 0.06 MHz a ns at 70 ns. The saturated gm cell slewed the tank by about 0.1 MHz a ns. |
| The presets read the tank before the reference starts, but the sampler and pulser speed it up when it starts. | +2.10 MHz at tt, read with the gm cell off (pull run of the mended bench). In the failing run the tank went from +0.6 to +3.7 MHz at the first ref edge. |
| The first sampling edge was placed 6 ps after the lock crossing (the loop bench's stand-in lag), while the transistor detector's charge zero lies 12.6 ps after it at tt with gm code 0 (loop bench's detector run). | In the mended run below the sampling edge started 6.3 ps after the lock crossing and the loop raised vctrl by 4 mV (about +1.5 MHz) while the tank already ran fast. It turned only when the edge passed 10 to 12 ps, by then 3.1 MHz fast, and the gm cell then worked the offset off at about 0.05 MHz a ns. |

The gm code (1 against the loop bench's 0 at tt) and the trim code (3 against 4) did not cause the
offset: both codes divide at tt, and gm code 1 slews faster than code 0.

The loop bench's ten-cycle transistor run is not held to a frequency window. At tt its phase
moved from 5.9 to 18.1 ps off the lock point over ten cycles, about 2.3 MHz of mean offset, which
would fail this bench's 2 MHz test too.

## Fix

The net clash is mended in the top level, where the detector and the pump now share nets of their
own (pump_up, pump_dn), and the spur bench ties those when it drops the detector (see
top-pump-net-clash.md). The later start, the pull run and the aimed presets of attempt 2 are not
in the bench: they tripled its CPU (2218 s at tt against 690 s) and it still failed, so the bench
keeps its 12 ns start and the row stays pending. What is left is the tank's own drift at a fixed
vctrl (loop_settling_drift), the reference's pull when it starts, and a first sampling edge placed
from the stand-in's lag rather than the detector's lock point at the corner.

The bench has since been rebuilt in two parts (see Spur bench: reference spur in lock). Its
loop runs on the oscillator's stand-in fitted at the corner with the reference running, starts
on the detector's lock point at the gm code chosen at the corner, and is judged locked before its
sidebands are read. The tank's own drift and the reference's pull are met in a separate kick run
on the transistor tank, whose window starts after vgate has settled.

## Attempts

1. The detector kept in the deck with fb tied low: the sign-off netlist of the spur bench holds no
   pfd subcircuit, so ngspice stopped on the first run (run /tmp/runs/spurfix/tt1, overwritten).
2. dn left to the divider (branch of the bench, not merged), reference at 48 ns, preset aimed at 7.5 GHz less the pull
   (`signoff sim signoff/lepod.toml spur --corner tt --out /tmp/runs/spurfix/tt1`, schematic,
   1 ps step): band 7, Kvco 417.7 MHz/V, pull +2.10 MHz, three presets to 7.49789 GHz at
   0.6928 V, divider dividing. The tank ran +0.29 MHz in the first reference cycle, rose to
   +3.1 MHz by the eighth as above and fell to +1.07 MHz by the nineteenth. The clean window ran
   2.78 MHz from 7.5 GHz, so the bench failed. ngspice CPU 2218 s (band runs 86 s, pull run
   115 s, presets 359, 359 and 369 s, lock run about 930 s).
