# Device count of the blocks that do no work in lock

The CPU time of a whole transistor loop follows its device count (see the note on the loop's CPU
time), and the dividers, pfd, vwin and the hold switches run in every loop run although they do no
work in lock. The dividers (cmldiv2, divmux, tspc15 and tspc8) still toggle in lock, so their
devices cost CPU at every time point; the pfd, vwin and hold switches mostly sit still. Their MOS devices were cut as follows, counted through the hierarchy of the built
netlists by `lepod.deck.device_counts`, kit cells included.

| Block | Before | After | Change |
|---|---|---|---|
| pfd | 84 | 32 | two dynamic flip-flops instead of two kit flip-flops |
| tspc15 | 84 | 61 | divide-by-3 then divide-by-5 instead of an 8-stage ring |
| vwin | 52 | 49 | one comparator instead of two, with its two result latches |
| lpf | 28 | 8 | one-hot hold lines, no decode, single switches at vlo and vhi |
| divmux | 23 | 17 | two inverters drive the lighter tspc15 clock |
| cmldiv2 | 17 | 16 | no series enable switch |
| cp | 23 | 25 | two keepers against off leakage |
| tspc8 | 37 | 37 | |
| bias | 22 | 22 | |
| The whole deck | 549 | 446 | |

Only two flip-flops of tspc15 now run at the full divmux rate instead of eight, so divmux and
tspc15 take 1.01 mW at tt instead of 2.6 mW (schematic, fbdiv block testbench, 7.5 GHz in).
