# Spur bench does not hold lock at ss_hot and ff_cold

## What failed

At ss_hot and ff_cold the spur bench's lock run counted 30 oscillator cycles in every reference
cycle of both windows, but the mean frequency over the clean window was 8.69 MHz low (ss_hot)
and 8.56 MHz high (ff_cold). At ff_cold the tank ran 6.5 MHz fast in the first reference cycle
and 11.9 MHz fast by the eighteenth, while vctrl stayed between 0.438 V and 0.445 V. The phase
moved by about 4 ps each cycle and slipped one period between cycles 4 and 5, before the clean
window. The runs are `signoff sim signoff/lepod.toml spur --corner ss_hot` and `--corner ff_cold`
(schematic, 1 ps step, presets within 0.15 MHz over the 4 ns before the first ref edge). Their
spur figures (-62.6 and -57.7 dBc) describe a drifting tank, not a locked one.

## Cause

The presets read the tank before the reference starts. Once it starts, the tank moves by several
MHz, and it keeps drifting over the tens of nanoseconds that the oscillator takes to settle. Both
moves exceed the detector's hold-in of about 1 MHz, and the filter hardly answers, so the phase
slews. Likely contributors are the oscillator's slow settling at a fixed vctrl and the
dummy sampler's imbalance at the fast and slow corners (1.01 fF at ff_cold against 0.5 fF).
The gm cell's output stage near 0.4 V may add to it at ff_cold.

## Fix

The bench now fails when a window's mean frequency lies more than 2 MHz from 7.5 GHz, because
the counts alone passed these runs. The circuit repairs are open: the oscillator must settle
within 0.5 MHz 10 ns after start, and the dummy must balance the tank load at every corner. Once
they are in, the spur bench needs no change to start in lock at those corners.

The rebuilt bench no longer locks the transistor tank (see Spur bench: reference spur in lock).
Its loop locks to the oscillator's stand-in fitted at the corner, and the sampler's kick is read
on the settled transistor tank with the loop open, so the tank's drift and the dummy's imbalance
enter the kick's sideband rather than the lock.
