# Divider at the corners and crossings

Every figure below comes from the schematic netlists (kit junction areas, estimated wire loads, no layout) in the divider and duty benches (`lepod.dividerbench`), one run at each corner. The drive is fitted to the real oscillator at band 8 and vmid in the same run (see the note on the divider and centre-tap buffer). The crossings use hand-written headers: slow-cold is ss, -40 C, 1.14 V with res, cap and hbt at wcs, and fast-hot-low is ff, 125 C, 1.14 V with res, cap and hbt at bcs. The tables before the section on the fixed tank MIM come from C1 at 20 x 12 um, on the netlists of their time.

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

Code 7, at the other end of the dividing codes, divides there from 6.744 to 7.767 GHz, 117 MHz clear on both sides, so the bank itself reaches far enough. Two changes would mend it. A gate bias that stays below threshold at 125 C on the fast corner (about 0.2 V, a tap that the bias block does not have) restores the tank. A trim search that keeps a code farther from a non-dividing edge when each code locks over many steps, as this divider does (about plus or minus 10 %, four steps each way), keeps 7.5 GHz near the middle of the kept code's range.

Neither is made. The bank is lowered instead (next section).

## Fixed tank MIM at 20 x 13.2 um

C1 is now 20 x 13.2 um, which lowers every code by about one step. Every code then divides at fast-hot-low, and the logic keeps code 4, in the middle of the bank. At a bank-end corner the set of dividing codes loses its top code and the kept code moves down by one, so the kept code's range stays about where it was. The runs below are from today's netlists (schematic). Those with edges are whole divider benches; the others ran only the bench's trim scan and start-up margin, by hand.

| Corner | C1 (um) | Oscillator (GHz, V a side) | Codes dividing at 7.5 GHz | Kept code | Low edge (GHz) | High edge (GHz) | Start-up margin | Tank (Ohm) |
|---|---|---|---|---|---|---|---|---|
| fast-hot-low | 20 x 12 | 7.414, 0.514 | 1 to 7 | 2 | | | 1 | 584 |
| slow-cold | 20 x 12 | 7.634, 0.209 | 1 to 3 | 2 | | | 1 | 678 |
| tt | 20 x 13.2 | 7.542, 0.455 | 0 to 6 | 5 | | | 1.5 | 580 |
| ss_hot | 20 x 13.2 | 7.611, 0.437 | 0 to 3 | 2 | 6.785 | 7.787 | 1.5 | 618 |
| ff_cold | 20 x 13.2 | 7.467, 0.468 | 0 to 7 | 3 | | | 2 | 699 |
| slow-cold | 20 x 13.2 | 7.631, 0.206 | 0 to 2 | 1 | | | 1.5 | 688 |
| fast-hot-low | 20 x 13.2 | 7.412, 0.514 | 0 to 7 | 4 | 6.858 | 8.171 | 1.5 | 511 |

The ss_hot row is `signoff sim signoff/lepod.toml divider --corner ss_hot` (range margin 137 MHz, ct 0.459 V peak, vcobuf 3.53 mA, lowest off plate 0.228 V). The fast-hot-low row with edges is the divider bench with the crossing's header. The ff_cold run, and a fast-hot-low scan run with the same figures, kept code 3 when every code divided, before the bench's rule was made to keep code 4 as the logic does. Code 4 was not run alone at ff_cold. At slow-cold the oscillator now gives 0.21 V a side instead of 0.32 V, so the dividing set there is narrower than in the first table, and with C1 at 20 x 12 um the margin was already below 1.5.

## Attempts

1. Fast-hot-low (divider_fast_hot_low): C1 from 20 x 12 to 20 x 13.2 um, so that every code divides at 7.5 GHz and the logic keeps a middle code. The divider bench with the crossing's header kept code 4, which divides from 6.858 to 8.171 GHz (range margin 492 MHz, against 20 MHz before) with a start-up margin of 1.5 (failed at 2), ct 0.434 V peak and the tank at 511 Ohm (schematic). Met.
