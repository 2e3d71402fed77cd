# vctrl load switched at half the reference rate

## What failed

The first judgement of the transistor run in the loop bench took the charge that each reference
cycle left on the filter. Half of the cycles read a wrong sign, although the loop corrected the
phase (tt, 10 transistor cycles started 3.2 ps from the lock point).

## Cause

With the gm cell disabled, the filter's charge (60 pF times the C1 node plus 3 pF times vctrl,
each averaged over 1 ns before each reference edge) still moved by +4.7, -4.3, +4.3, -4.3 fC at
tt, +6.7 and -6.4 fC at ss_hot and +10.0 and -8.9 fC at ff_cold in alternate cycles, with a net
below 1 fC over each pair (settling deck with the gm cell off, 30 ns). vwin samples vctrl on
clk125, ref divided by 2, so its input load changes every other reference cycle. The gm cell
adds about 2 fC a cycle 4 ps from lock, so single cycles cannot show its sign.

## Fix

The bench takes the charge over each pair of reference cycles, one clk125 period, against the
mean phase error at their start, and averages over 8 oscillator periods. The same transistor run
then showed the right sign in every pair judged. The circuit still moves vctrl by about 1.4 mV
at 125 MHz, which is a spur term; the vwin repair with one comparator is open.
