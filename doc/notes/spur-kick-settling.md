# Spur bench: the tank still moving in the kick window

## What failed

The first kick run of the rebuilt spur bench at tt drifted by 0.527 MHz over the first 10 ns of
its window, against the bench's 0.5 MHz, and stopped there. Its window started at 65 ns, with
the reference running from 1 ns, the gm cell off and vctrl fixed at 0.5681 V (`signoff sim
signoff/lepod.toml spur --corner tt --out /tmp/runs/spur/tt1`, schematic, 1 ps step). The same
window ran 4.07 MHz above 7.5 GHz, although the short presets had put the tank within 0.01 MHz of
7.5 GHz over 12.5 to 20.5 ns.

The tank's mean frequency over 8 ns in that run shows the move, in MHz from 7.5 GHz.

| Centre of the 8 ns | 13 ns | 25 ns | 41 ns | 57 ns | 73 ns | 85 ns |
|---|---|---|---|---|---|---|
| tt, vctrl 0.5681 V | 0.00 | +0.33 | +1.69 | +2.94 | +3.87 | +4.50 |

## Cause

The varactor gate bias vgate settles slowly. A run of the same deck without the ripple, saving
the slow nodes (110 ns, tt, 1 ps step, run /tmp/runs/spur/diag), read vgate falling from 1.0104 V
at 5 ns to 0.9884 V at 89 ns, still by 1.7 mV over the last 16 ns, which is a time constant of
about 40 ns. Its 4.1 mV from 57 to 89 ns at about 400 MHz/V gives 1.6 MHz of the tank's 1.8 MHz
over that time. After 41 ns vctrl, vtune, the tail, the bias block's outputs, vcobuf's gates and
spdiv's gates each moved by less than 0.2 mV. The hold nodes moved by tens of mV, but they follow
the sampled phase, which walks while the open tank runs off 7.5 GHz.

The short presets end at 21 ns, so they cannot see the move still to come. At ff_cold the kick
window of a later development run started at 97 ns and drifted by only -0.04 MHz over 10 ns, but
it ran 7.32 MHz above 7.5 GHz for the same reason (run /tmp/runs/spur/ff1). Off 7.5 GHz the
sampling edge walks through the tank's cycle, by 3.9 ps a reference cycle at ff_cold.

## Fix

The kick window starts at 97 ns (24 reference cycles). The short presets are gone. An aim run of
the same deck at the same step goes on to the window's first two reference cycles at the band's
7.5 GHz point, and the fixed vctrl is stepped from its reading with the band's gain. The two
settled windows also give the local gain. The aim and kick runs use a 2 ps step to keep the
bench's CPU down. At ss_hot the kick's sidebands at 2 ps lay within 0.45 dB of those at 1 ps,
with the window 0.6 to 0.8 MHz from 7.5 GHz (development runs /tmp/runs/spur/ss1 and ss2,
schematic).

## Attempts

1. A coarse run at a 4 ps step from the second short preset's vctrl to the window read the move
   still to come (+8.11 MHz at ff_cold), and the kick window then ran 0.28 MHz from 7.5 GHz
   with a drift of 0.25 MHz over 10 ns (run /tmp/runs/spur/ff2). The coarse run took 206 s of
   CPU against about 230 s at 2 ps, because the reference's edges hold the step down, so a run
   at the kick's own step replaced both it and the presets.

The circuit repair, a varactor gate bias that settles within a few ns, stays open as the
oscillator's settling item.
