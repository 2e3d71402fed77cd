# spdiv: trim codes restarted at the slow-cold crossing

## What the bench does

The divcold bench (`python3 -m lepod.dividerbench restart`) runs the transistor oscillator with vcobuf, spdiv, outbuf, the sampler, the gm cell and cmldiv2 as its loads. You run it with `signoff sim signoff/lepod.toml divcold --corner ss_hot`, which gives it ss_hot's process, supply and passives at -40 C, the slow-cold crossing.

It first picks the band as the logic's band search does, the highest band whose frequency at vmid is at or below 7.5 GHz. Bands 4, 8 and 12 are run at vmid, a parabola through them predicts the rest, and the chosen band and the one above it are run until both are measured. vctrl then stays at vmid.

In one transient the oscillator settles for 100 ns at trim 4, the code that the logic holds through its band search. Each code from 0 to 7 then follows in turn. vcobuf's enable goes low for 32 ns, the code changes halfway through, and the code runs for 128 ns after the enable returns. The bench reads the output and the oscillator from 64 to 128 ns after the return, and the logic's count of the trim search (`lepod.trimjudge`) decides the kept code from each code's error against 3.75 GHz. A code whose output has a gap or a cycle below 0.4 V in that window is silent.

The kept code is then restarted the same way on a settled oscillator just beyond both row frequencies, between 7.32 and 7.35 GHz and between 7.65 and 7.68 GHz, and judged for exact division from 64 to 128 ns after the return. A point that does not divide prints the centre frequency as its lock figure, so that its row fails on a number.

One transient of all eight codes took 1699 s of CPU. Eight decks of one code each, with their own settling, would take about 2800 s, since each 260 ns restart run took 329 to 378 s.

## Codes at the centre

| Code | Output (GHz) | Ratio to half the oscillator | Error against 3.75 GHz | Start after the return (ns) | Oscillator (GHz) |
|---|---|---|---|---|---|
| 0 | 3.7515 | 1.00000 | +0.16 % | 34.7 | 7.5123 |
| 1 | 3.7512 | 1.00000 | +0.16 % | 34.7 | 7.5118 |
| 2 | 3.7508 | 1.00000 | +0.15 % | 36.5 | 7.5110 |
| 3 | 3.7508 | 1.00001 | +0.15 % | 44.3 | 7.5109 |
| 4 | silent | | | 109.0 | 7.5115 |
| 5 | silent | | | none | 7.5114 |
| 6 | silent | | | none | 7.5114 |
| 7 | silent | | | none | 7.5114 |

The search read band 4 at 7.4576 GHz and band 5 at 7.5074 GHz, so band 4 was used. The settled oscillator ran 53 MHz above the search's reading. Before each return the divider's differential output was below 0.11 mV, so every code started from a stopped divider.

## Rows

| Kept code | Low point (GHz) | Divides | High point (GHz) | Divides | CPU (s) |
|---|---|---|---|---|---|
| 2, by the logic's count | 7.3416 | yes | 7.6709 | yes | 3480 |
| 3, set by hand | 7.3417 | yes | 7.6700 | no | 1821 for the points |

With code 2 kept, both rows are met (lock_low_ghz 7.34157, lock_high_ghz 7.67094). Code 3 divides at the low point but not at the high one. Its output starts 80 ns after the return and runs unlocked at 3.7325 GHz, 0.975 of half the oscillator.

## Codes 4 and 5 after the window

Codes 4 and 5 do start, only later than the window. Held for 416 ns after the return, they gave these readings.

| Code | Start (ns) | Output from 160 to 416 ns (GHz) | Ratio | Error against 3.75 GHz | Cycle swing (V) |
|---|---|---|---|---|---|
| 4 | 107 | 3.609 | 0.962 | -3.6 % | 0.18 to 0.70 |
| 5 | 136 | 3.480 | 0.928 | -7.1 % | 0.24 to 0.58 |

The logic's trim count is restarted 4 cycles (32 ns) after the enable returns and then waits up to 16 cycles for its first cnt edge, so it arms on any output whose first cnt edge comes within about 160 ns of the return. Code 4's output starts at 107 ns and gives its first cnt edge about 33 ns later, within that wait, and its error of -3.6 % passes the 32-cycle count. If cnt follows that output, the logic counts codes 0 to 4 as dividing and keeps code 3, which fails the high point. The bench's window from 64 to 128 ns reads code 4 as silent and keeps code 2, so it passes both rows where the logic may not. To judge the code that the logic keeps, you need a window that covers the count's first-edge wait and its 32 cycles, about 416 ns after each return.

## Runs

All figures are from the schematic netlists.

| Run | Command | Commit |
|---|---|---|
| Rows and codes at the centre | `signoff sim signoff/lepod.toml divcold --corner ss_hot`, 46 minutes | 3ed28ad |
| Code 3 at both points | the bench's band search and restart functions by hand, with code 3 set in place of the kept code and code 3's centre frequency from the run above | 3ed28ad |
| Codes 4 and 5 held for 416 ns | the bench's restart run by hand at band 4 and vmid, after codes 3 and 4 | 3ed28ad |
