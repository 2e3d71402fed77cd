# Cold-start restart from a repeated feedback edge

After the Kvco windows were lengthened, the cold start of the logic around the loop plant on the
model bench's ff_cold parameters locked in 46.35 µs against the 30 µs lock-time row (model bench in
CI, lepod.coldstart on its parameter file), with one restart, band 8 and gm 1. It read 15.9 µs before.

## Cause

The restart came from the qualify state, and the logic judged correctly. The first pass chose band 9,
read D = 667 for the plant's 324 MHz/V (gm 1) and released the helper from vhi at 21.5 µs. The helper had settled to
vctrl = 0.596 V when, at 22.35 µs, the plant announced feedback edge 5350 in one period and again in
the next. The plant predicts the feedback edges of a period at the frequency of its start, and a
frequency that falls within the period leaves the true chain short of an edge announced near the
period's end, so the next period found the same edge again. The PFD took the repeated edge as a
feedback edge ahead of ref, a second one followed, and the pump drove vctrl to 0 V. The flock state
still ended at its 1 µs minimum, because the count difference holds through so short a slip, and vwin
read vctrl near 0.55 V, inside the window. The sampling loop took over at 0.40 V, 61 MHz below 7.5 GHz
at band 9, could not pull in, and the detector tripped 1.6 µs later. The second pass chose band 8 and
locked. The longer Kvco windows only moved the hand-off to a phase at which the repeat happened.

A real PFD never sees one divider edge twice, so the plant was wrong and not the logic.

## Fix

The plant now keeps the index of the next feedback edge and announces each index exactly once. An
edge that the true chain passed without an announcement goes out with the next ref edge, as before.
The plant test replays helper releases from vhi and checks that the announced edges never differ from
the edges the chain passed by more than one (band 7 from 54.2 cycles failed with the former plant).
No window, time-out, threshold or count of the logic was changed.

| Parameters (model bench) | Lock time before | Lock time after | Band, gm | Restarts |
|---|---|---|---|---|
| ff_cold | 46.35 µs | 23.05 µs | 9, 1 | 0 |
| tt | 23.26 µs | 23.26 µs | 7, 1 | 0 |

Both figures come from lepod.coldstart (model plant around the RTL in Icarus) on the parameter files
that the model bench wrote in CI, in /tmp/runs/restart. The logic bench passes every case in Icarus
and Verilator, and logic_nominal locks in 23.36 µs.
