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

Fix: none in the circuits yet. The loop bench applies the specification's rule, so a corner whose
whole run would exceed 30 minutes of one core shows no lock until the two-run scheme is built;
`make loop` still runs the whole loop at tt. Fewer devices in the dividers, pfd and vwin (the
pfd alone holds two kit flip-flops of 34 transistors each) would cut the cost most.
