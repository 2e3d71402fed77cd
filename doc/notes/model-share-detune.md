# Model bench: sampled phase too slow in the share run

## What failed

In CI's signoff run of commit d2a7192 the model bench stopped at ss_hot with "the sampled phase
turned by only 2.56 rad over the trim dwells", so none of its rows had a value there. The share
run steps the trim code once a reference cycle with the oscillator set 25 MHz above 7.5 GHz, which
should turn the sampled phase by about 4.4 rad over its eight dwells. At ss_hot the model bench
chose band 7 (7.5045 GHz at vmid) and set vctrl 0.626 V from the sweep's parabola.

## Cause

The sweep runs at a fixed trim code, while the share run steps the code with the divider running.
Each step pulls the tank by several MHz, so the mean offset was about 15 MHz instead of 25. The
merge that made each trim code start on its own and neutralized vcobuf moved these pulls, and the
share run had no margin left.

## Fix

The model bench's share run now sits 50 MHz from 7.5 GHz, about 1.26 rad a dwell. A run by hand at
ss_hot (model bench with band 7 alone, schematic) read a share of 0.532 with its zero at 38.6 deg,
against 0.540 and 40.8 deg from the loop bench's 25 MHz run at ss_hot in the same CI run. The loop
bench keeps 25 MHz, where its runs turned far enough at every corner.
