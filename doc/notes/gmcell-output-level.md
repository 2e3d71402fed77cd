# gm cell at a low vctrl

## What failed

The loop bench's settling runs at ss_hot and ff_cold did not lock. The phase error ran through a
whole oscillator period (ss_hot from 23 ps to 88 ps, then around to 25 ps in 116 cycles; ff_cold
from 6 ps to 51 ps and around in 84 cycles), while the filter's C1 node rose in every cycle
(7.7 mV over 84 cycles at ff_cold). The detector added charge of one sign at every phase, so no
lock point existed. The runs had the sampler, gm cell, pulser, filter, vwin, pfd, cp and bias on
transistors and the oscillator and dividers as stand-ins fitted at each corner (settling runs of
the two-run scheme, gm code 0, lock points at vctrl 0.372 V and 0.469 V). At tt, where the lock
point lies at 0.564 V, the same run locked.

## Cause

The detector's charge depends on vctrl, not on the corner. Short runs of the same settling deck
(28 ns, the same phase, held input about -0.26 V at ss_hot and -0.41 V at ff_cold) gave these
charges over each pair of reference cycles:

| Corner | vctrl 0.372 or 0.469 V | vctrl 0.6 V |
|---|---|---|
| ss_hot | +5.9 fC | -6.4 fC |
| ff_cold | +8.4 fC | -0.9 fC |

At 0.6 V the sign is the one that the phase asks for, as at tt. The gm cell parks its output
drains near vdd/2 between pulses (see the note on output parking), so at a low vctrl each pulse
first shares that charge onto vctrl, which is likely the positive charge seen here. It is not yet
confirmed by a change to the parking.

## Fix

Open. The gm cell needs an output that holds its balance from 0.3 V to vdd - 0.3 V, for example
drains parked at a copy of vctrl. Until then the lock row stays pending at ss_hot and ff_cold.
