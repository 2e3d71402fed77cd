# Whole-loop run over its CPU budget

The plan expected about 22 minutes of one core for a whole transistor loop of about 100
reference cycles. The loop bench measures 38 to 41 s of CPU per reference cycle (20 ns slice at
each corner, schematic), so the 61 to 92 cycles that the loop estimate asks for project to 51 to
67 minutes, and the open-loop runs that set the preset add 20 to 40 minutes more.

Cause: the deck holds about 550 PSP transistors and some 60 rppd resistors, each an OSDI model
evaluated at every Newton iteration, at a 2.6 ps step limit for 50 steps a cycle. A profile of
4 ns open-loop runs at tt (every leaf on transistors, 8.1 ms an iteration) put about 1.1 ms an
iteration in the tank blocks (vco, vcobuf, spdiv, outbuf), 2.8 ms in the detector chain and bias
(sampler, gm cell, pulser, lpf, bias) and about 4 ms in the feedback dividers, pfd, cp and vwin,
which toggle at up to 3.75 GHz in every cycle although the pump is off in lock.

Measured again, the same deck costs 16.5 to 20.6 s of CPU per reference cycle over 20 ns of
reference that starts at 12 ns, with three to six other simulations on the machine, and 26 to 31 s
over the old slice that starts at 6 ns while three corners ran together. The CPU per cycle follows
the load on the machine by nearly a factor of 2, so a choice made by a measured time would change
from machine to machine.

Fix: none in the circuits yet. The loop bench takes the specification's two runs at every corner
instead of choosing by a measured time: a settling run of 334 MOS with the oscillator and dividers
as stand-ins (475 to 682 s of CPU for 91 cycles at tt) and ten cycles on the whole deck (about
260 s). `make loop` still runs the whole loop at tt. Fewer devices in the dividers, pfd, pulser
and vwin (299 of the 549) would cut the cost most.
