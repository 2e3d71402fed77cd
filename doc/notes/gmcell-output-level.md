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

Short runs of the same settling deck (28 ns, the same phase, held input about -0.26 V at ss_hot
and -0.41 V at ff_cold) gave these charges over each pair of reference cycles:

| Corner | vctrl 0.372 or 0.469 V | vctrl 0.6 V |
|---|---|---|
| ss_hot | +5.9 fC | -6.4 fC |
| ff_cold | +8.4 fC | -0.9 fC |

## Cause

The gm cell parked its output drains near vdd/2 between pulses and connected them to vctrl for
each pulse, so at a low vctrl every pulse first shared the parked charge of both drains onto
vctrl, with the same sign from both. The charge grew with the distance of vctrl from the parking
level, and at 0.37 to 0.47 V it outweighed the signal.

## Fix

The degenerated gm cell has no parked node. Its outputs are low-voltage cascode mirrors whose
cascode drains stay on vctrl, and each output is switched at the source of its lower device,
so the nodes that switch never touch vctrl. A 42 fF MIM on the sink's switch node (Cbalance)
matches the sink's turn-off charge to the source's.

With DC held inputs and a 0.4 ns pulse, the charge at zero held input stayed within -0.4 to
+0.8 fC at tt, -2.5 to -3.8 fC at ss_hot and +0.9 to +1.9 fC at ff_cold over vctrl 0.3, 0.6 and
vdd - 0.3 V (transient of the gm cell alone, schematic, ideal ib at each corner's bias current).

On the real oscillator, sampler, pulser and bias, the charge at zero held input no longer
changes sign with vctrl, so a lock point exists at every vctrl:

| Corner (pd bench, schematic, code 1) | vctrl 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| tt | -6.9 fC | -7.6 fC | -7.1 fC |
| ss_hot | -11.0 fC | -9.9 fC | -4.0 fC |
| ff_cold | -5.4 fC | -6.0 fC | -6.1 fC |
| slow-cold | -4.9 fC | -5.5 fC | -5.0 fC |
| fast-hot-low | -15.0 fC | -10.8 fC | -2.5 fC |

The charge is not zero, though, and at the hot corners it still moves with vctrl by 7 to 12 fC,
without changing sign. It comes from the outputs' switching dynamics and leakage, which the note
on the gm cell's offset on the real oscillator describes. The gm cell's part of the failure is
therefore mended at tt, ff_cold and slow-cold and only partly at ss_hot and fast-hot-low.
