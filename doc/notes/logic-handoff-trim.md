# Trim search before hand-off and the helper's wait

## Cause

The cold start around the plant stopped about 5 µs into lock qualification, so its lock time never
saw the trim search, which came after qualification and stepped the code while the divider ran. Each
step pulls the oscillator while the sampling loop holds it. With the pulls that the model bench now
measures at tt (run /work/scratch/handoff/model_tt, schematic), the sequence of the previous logic
around the same plant, run on to the end of its trim search, locked at 71.8 µs (hand-off at 22.8 µs,
last state change at 75.0 µs). The pulls are large. Disabling vcobuf moves the tank by +168.7, +161.4
and +164.3 MHz at tt, ss_hot and ff_cold, because its input capacitance leaves the tank, and the trim
codes move it by up to +5.5 MHz at tt and +6.5 MHz at ff_cold against code 3.

The same search could keep a code that holds division but cannot start it, because the divider was
never stopped between codes.

The helper handed off once the count difference had held for 1 µs after at least 1 µs. The count
resolves only about 1.6 % of a cnt period a µs, so it cannot judge the helper's settling. Around the
plant with a 180 MHz/V oscillator (case logic_handoff_slow), the previous logic handed off 2.74 MHz off
lock, four times the tt hold-in of 0.66 MHz.

## Fix

The trim search now runs right after the band search, with vctrl held at vmid and no loop closed, so
the pulls of the search move no phase that a loop holds. Before each code, en_buf stops the divider
for 8 reference cycles, and the code counts only if the divider starts on it. The kept code is
started once more and must count again. The Kvco windows and the helper then count on cmldiv2 with
the kept code running, and the hand-off sets sel = 1. No state change follows the hand-off in a
normal start.

The helper's wait before hand-off is sized per class of the Kvco count from the plant at the slowest
helper (ff_cold filter, 480 µA pump), to 0.2 MHz of lock plus 18 to 40 % (the logic guide, section
Hand-off).

The plant reads the gm cell's charge from the detector table that the model bench measures at the
corner, with the table's end values as its limit, and applies the pull of vcobuf, of each trim code,
of sel and the gm cell's start charge from the same run. The cold start runs until the trim search is
over and the phase has settled for 5 µs after the last state change, and it counts lock time to the
start of the last stretch within 1 ps of the settled phase.

## Two failures on the way

The first new search judged a code on the count that the difference detector still held from before
its restart, because the held count lags the restart by a cycle. The new logic bench case
trim_hold_only (codes 0, 1, 6 and 7 hold division but do not start) read code 0 as dividing. The
judgement now waits two cycles, which lengthened the search from about 2.2 to 3 µs and moved the tt
cold start from 25.62 µs (model bench run /work/scratch/handoff/model2_tt of a79224e) to 26.49 µs.

A band step taken in the vwin state costs a second helper wait. The case band_step (200 MHz/V, band
8 at 7.5 GHz + 0.35 %) then locked at 30.38 µs. The logic now places the lock point from the two Kvco
sums and steps the band before the helper starts, so the helper settles once. The case locks at 26.9
to 27.5 µs.

## Result

The cold starts below are the RTL of the final logic in Icarus around the plant, on the parameters
that the model bench measured at the corner (schematic). The model bench runs themselves ran the
logic of a79224e, with the search's judgement fault above, and read 25.62, 25.72 and 25.81 µs.

| Corner | lock_time_us | Hand-off | Error at hand-off | Parameters from |
|---|---|---|---|---|
| tt | 26.49 µs | 26.35 µs | −0.0035 MHz | /work/scratch/handoff/model2_tt |
| ss_hot | 26.30 µs | 25.99 µs | 0.0000 MHz | /work/scratch/handoff/model2_ss_hot |
| ff_cold | 26.96 µs | 26.51 µs | −0.0022 MHz | /work/scratch/handoff/model2_ff_cold |

The logic bench cases handoff_slow and handoff_fast (180 and 480 MHz/V, detector table within 10 %
of linear to 5 ps, Icarus and Verilator) hand off within 0.012 MHz of lock and lock at 27.5 and
26.2 µs.

Over seeds 2 to 6 the tt parameters gave 25.16 to 25.94 µs with the logic of a79224e. A start charge
of −50 fC or +50 fC in place of the measured −3.3 fC moved the tt lock time by less than 0.03 µs.

The start charge of the model bench (the gm cell behind the sampler on an ideal 7.5 GHz sine at the
code's charge zero) is −3.1 to −3.8 fC at tt, −0.9 to −1.9 fC at ss_hot and −1.4 fC at gm 0 at
ff_cold, smaller than the −20.8 fC
that the loop bench reads in its transistor runs over three cycles, phase-dependent part included.
The plant moves the frequency at once at each state change, while the tank settles over tens of ns
after vcobuf restarts. Both act before the hand-off or are covered by the sensitivity above. The
search judges each code at vmid, up to one band step from 7.5 GHz, where the model bench judges it
at 7.5 GHz.
