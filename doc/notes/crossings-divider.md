# Divider at the corners and crossings

Every figure below comes from the schematic netlists (kit junction areas, estimated wire loads, no layout) in the divider and duty benches (`lepod.dividerbench`), one run at each corner. The drive is fitted to the real oscillator at band 8 and vmid in the same run (see the note on the divider and centre-tap buffer). The crossings use hand-written headers: slow-cold is ss, -40 C, 1.14 V with res, cap and hbt at wcs, and fast-hot-low is ff, 125 C, 1.14 V with res, cap and hbt at bcs.

## Kept code

| Corner | Oscillator (GHz, V a side) | Codes dividing at 7.5 GHz | Kept code | Low edge (GHz) | High edge (GHz) | Range margin (MHz) | Start-up margin |
|---|---|---|---|---|---|---|---|
| tt | 7.550, 0.488 | 0 to 7 | 3 | 6.797 | 8.398 | 553 | 2 |
| ss_hot | 7.626, 0.449 | 0 to 4 | 3 | 6.790 | 7.893 | 243 | 1.5 |
| ff_cold | 7.472, 0.508 | 0 to 7 | 3 | 6.929 | 8.864 | 421 | 2 |
| slow-cold | 7.730, 0.323 | 0 to 4 | 3 | 6.885 | 7.848 | 198 | 2 |
| fast-hot-low | 7.386, 0.518 | 1 to 7 | 2 | 7.330 | 8.843 | 20 | 1 |

`signoff sim signoff/lepod.toml divider --corner tt` printed the same tt figures and judged divider_low and divider_high met on the schematic. The start-up margin is the largest of 1.5, 2 and 3 at which the divider still starts and divides at 7.5 GHz with that multiple of the tank's own conductance; 1 means that it failed at 1.5.

| Corner | ct peak (V) | vcobuf (mA) | Lowest off-plate voltage (V) | Tank resistance (Ohm) |
|---|---|---|---|---|
| tt | 0.478 | 4.18 | 0.182 | 648 |
| ss_hot | 0.437 | 3.56 | 0.190 | 589 |
| ff_cold | 0.437 | 4.42 | 0.265 | 656 |
| slow-cold | 0.414 | 2.70 | 0.198 | 640 |
| fast-hot-low | 0.398 | 5.24 | 0.281 | 453 |

## Duty and swing at the serializer input

| Corner | Kept code | Duty (%) | Swing (mVpp) |
|---|---|---|---|
| tt | 3 | 49.98 | 810 |
| ss_hot | 3 | 49.99 | 716 |
| ff_cold | 3 | 49.98 | 735 |
| slow-cold | 3 | 49.98 | 529 |
| fast-hot-low | 2 | 49.96 | 489 |

With mismatch on (tt, fixed seeds 1 to 16 of the duty row's 20 samples, one run each), every sample kept code 3, the duty ran from 49.11 to 50.60 % and the swing from 763 to 868 mVpp. The threshold offsets that the bench prints (up to 9 mV on the spdiv pair and 10 mV on outbuf's input pair) confirm that each sample ran with its own mismatch.

## Trim forced to its ends

A forced code is run alone. When it does not divide at 7.5 GHz, its edges are bisected from twice its tank resonance.

| Crossing | Code | Divides at 7.5 GHz | Low edge (GHz) | High edge (GHz) | Tank resistance (Ohm) |
|---|---|---|---|---|---|
| slow-cold | 0 | yes | 7.433 | 8.486 | 787 |
| slow-cold | 7 | no | 6.357 | 7.148 | 517 |
| fast-hot-low | 0 | no | 7.635 | 9.386 | 491 |
| fast-hot-low | 7 | yes | 6.744 | 7.767 | 386 |

The end codes move the locking range by about 16 % at both crossings, and the narrowest range of an end code (code 7 at slow-cold, 6.357 to 7.148 GHz) still spans about plus or minus 5.9 % about its centre. Off plates stayed at 0.197 V or more at slow-cold and 0.372 V or more at fast-hot-low with code 0, where every switch is off.

## Fast-hot-low

fast-hot-low is the weakest case. The tank sits about 4 % above tt (bcs capacitors), so code 0 no longer divides at 7.5 GHz and the logic's bank-end rule keeps code 2, two steps inside that edge. 7.5 GHz then lies near that code's lower edge (7.330 GHz), and the divider starts there with a margin between 1 and 1.5. The tank's parallel resistance also falls to 453 Ohm, against 648 Ohm at tt, because vlo (0.285 V at 1.14 V) comes close to the threshold at 125 C on the fast corner, and the pair's channel, at 0 V across it, loads the tank. In a candidate run with the gates at an ideal 0.2 V, the tank rose to 729 Ohm at code 2, but the margin at 7.5 GHz stayed below 1.5, so the code's position in its range is the larger part.

Code 7, at the other end of the dividing codes, divides there from 6.744 to 7.767 GHz, 117 MHz clear on both sides, so the bank itself reaches far enough. Two changes would mend it, and neither is made yet. A gate bias that stays below threshold at 125 C on the fast corner (about 0.2 V, a tap that the bias block does not have) restores the tank. A trim search that keeps a code farther from a non-dividing edge when each code locks over many steps, as this divider does (about plus or minus 10 %, four steps each way), keeps 7.5 GHz near the middle of the kept code's range.
