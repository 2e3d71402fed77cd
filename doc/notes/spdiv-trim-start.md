# spdiv: trim codes that hold division but do not start

## What failed

In the loop bench's transistor run at ss_hot, spdiv gave 30 cycles in each reference cycle at trim 5, so it followed its drive and did not divide. The loop bench's trim run had counted codes 0 to 6 as dividing and kept code 5 by the logic's rule, while the divider bench at ss_hot found codes 0 to 4 dividing and kept code 3.

## Cause

The trim run stepped the code every 4 ns in one transient with the divider running, and judged each code over the last 2 ns of its dwell. The pair holds division well past the codes from which it starts, because a large swing powers it and a small one does not. Once it divided at code 4, it went on dividing at codes 5 and 6. Started on its own from the same small kick, each of those codes dies away. The transistor run and the divider bench both start the divider from a kick at the kept code, so code 5 never started there.

| Code | Stepped run: tank cycles a divider cycle, half swing (V) | Own start: judgement, swing (Vpp) |
|---|---|---|
| 3 | 2.00, 0.575 | divides, 1.08 |
| 4 | 2.00, 0.585 | divides, 0.86 |
| 5 | 2.00, 0.542 | swing below 0.4 V, 0.06 to 0.10 |
| 6 | 2.00, 0.432 | follows the drive, 0.003 |
| 7 | 2.17, 0.090 | follows the drive, 0.001 |

Both columns come from the model bench's block decks at ss_hot (band 8 near 7.5 GHz, schematic, by hand), before the fixed tank MIM was enlarged.

## Fix

Each code now runs in its own transient from an operating point, with the divider kicked at its start as in the loop's decks. A code divides when the divider bench's judgement passes from 6 to 12 ns, with the tank's own frequency as the drive. The stepped run is kept for the sampler's share of the swing alone. With this measurement the trim run at ss_hot found codes 0 to 4 and kept code 3, as the divider bench does (block decks at ss_hot by hand, schematic, before the MIM change). It costs about 430 s of CPU at ss_hot, against 106 s for the stepped run.

With the fixed tank MIM at 20 x 13.2 um, `signoff sim signoff/lepod.toml loop --corner ss_hot` found codes 0 to 3 dividing and kept code 2, the code that the divider bench keeps there. In the transistor run spdiv gave 15 cycles in every reference cycle, with ct at 0.459 V peak and vcobuf at 3.55 mA, and the loop locked (schematic).

The logic's trim search also steps the code under a running divider, so on silicon it can count a code that holds but does not start, and the divider will not restart at that code after the search. The logic is not changed here.
