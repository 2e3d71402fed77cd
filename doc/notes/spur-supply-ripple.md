# Supply ripple spur

## What failed

With 10 mV (peak) of 250 MHz ripple on vdd and vddbuf, the oscillator's phase carries a
sideband of -42.3 dBc at 3.75 GHz from the ripple alone (ripple_own_dbc), and -41.3 dBc when
it adds in phase to the reference spur of the same run (spur_ripple_dbc; -60.3 dBc without
ripple). The reference spur row allows -42 dBc. The figures come from the spur bench in
`signoff sim signoff/lepod.toml spur --corner tt` (schematic, 1 ps step, loop locked, the
ripple window of 4 reference cycles after 15 cycles in lock).

## Cause

The ripple sideband is a frequency modulation of about 7.6 MHz peak, so the oscillator pushes by
about 0.76 GHz/V at 250 MHz, close to the -0.7 GHz/V found at DC. The loop cannot correct at
250 MHz, and every block shares vdd.

## Fix

Open. The oscillator needs less pushing: more tail headroom, or a supply-independent reference
for the varactor and the tail. The rebuilt spur bench adds the ripple's own sideband, read on the
settled transistor tank and in the locked loop, to both parts of the reference spur in their
worst phase (see Spur bench: reference spur in lock).

| Corner | Ripple's own sideband | Added to the reference spur | Run |
|---|---|---|---|
| tt | -43.74 dBc | -42.36 dBc | /tmp/runs/spur/tt4 |
| ss_hot | -43.96 dBc | -41.96 dBc (miss) | /tmp/runs/spur/ss4 |
| ff_cold | -44.10 dBc | -43.14 dBc | /tmp/runs/spur/ff3 |

The runs are `signoff sim signoff/lepod.toml spur --corner X` (schematic, 2 ps step). In each the
kick part's own ripple sideband is within 0.09 dB of the total, and the loop's is below
-84 dBc.
