# Oscillator runs that judge no row

## Why they moved

The vco bench's settling, pull, held-filter and drift runs took about a third of its CPU in every CI run, and no row reads their figures. They now run in `make vco-extra`, which runs `python3 -m lepod.vcobench --extra` at tt, ss_hot and ff_cold, two corners at a time, and logs each corner in `build/vco_extra/CORNER.log`. The signoff bench keeps the band sweep, Kvco and pushing.

## What the target does

Each corner first repeats the signoff bench: the sweep of every band at trim code 4, then Kvco and pushing at the band and vctrl that give 7.5 GHz. It then chooses the trim code as the logic does after its band search. Each code starts on its own at that band and vctrl in the model bench's trim run, and the logic's rule keeps one of the codes that divide. Settling, the gm cell and sel pulls, the held filter and the drift runs use that code. The divider is stopped at the code farthest from it among those that did not start, and where every code starts, the pull of a stopped divider is not measured.

## Results

All figures come from the schematic, in the `make vco-extra` run of 49202da.

| Figure | tt | ss_hot | ff_cold | Allowed |
|---|---|---|---|---|
| Band and vctrl at 7.5 GHz | 8, 0.598 V | 7, 0.594 V | 9, 0.660 V | |
| Dividing trim codes, code kept | 0 to 5, 4 | 0 to 3, 2 | 0 to 7, 4 | |
| Error 10 ns after start | 2.33 MHz (miss) | 0.27 MHz | 3.61 MHz (miss) | 0.5 MHz |
| Divider ratio in the settling run | 0.511 | 0.489 | 0.511 | 0.5 |
| Pull of a stopped divider | +0.085 MHz (code 7) | -0.020 MHz (code 7) | not measured | 0.15 MHz |
| Pull of the gm cell's enable | -0.0001 MHz | 0.0000 MHz | +0.017 MHz | 0.15 MHz |
| Pull of sel | +0.025 MHz | +0.047 MHz | +0.061 MHz | 0.15 MHz |
| Ripple on vctrl, on vtune (filter held) | 0.40 mV, 78.4 mV | 0.35 mV, 64.5 mV | 0.36 mV, 82.4 mV | |
| Drift of the band, -40 to 125 C | -115.0 MHz | -86.2 MHz | -126.3 MHz | |
| vwin thresholds from the drift | 0.556, 0.543 V | 0.431, 0.572 V | 0.630, 0.543 V | |
| Window margin | -78.5 MHz (miss) | -36.7 MHz (miss) | -84.2 MHz (miss) | at least 0 |
| CPU | 520 s | 510 s | 542 s | |

The settling and drift misses are the open failures described in Oscillator: slow settling after start-up and Oscillator: temperature drift from the bias current. At ff_cold every trim code starts the divider, so no code that the trim search can set stops it.

## Against the earlier runs

Before the move the bench ran these figures at the trim codes of a table (3 at tt, 2 at ss_hot, 7 at ff_cold). At ss_hot the chosen code is again 2, and the figures agree within 0.1 MHz of the runs before. At tt the code is now 4, and the stopped divider pulls by +0.085 MHz instead of +0.763 MHz, while settling (2.32 MHz) and drift (-114.2 MHz) hardly move (`signoff sim signoff/lepod.toml vco` of d2839b9). At ff_cold CI's run of 254bf80 gave 3.70 MHz of settling error, -128 MHz of drift and a window margin of -87 MHz at code 7.
