# Trim kept one code too high at the slow-cold crossing

## What failed

At the slow-cold crossing (ss, -40 C, 1.14 V, res, cap and hbt at wcs) the trim search read codes
0 to 4 as dividing and kept trim 3. Started from a stopped divider, trim 3 divides at 7.342 GHz but
not at 7.670 GHz, where its output starts 80 ns after vcobuf's enable and runs unlocked with cycles
of 0.16 V. So the divider missed the range above about 7.5 GHz with the code that the logic keeps.
No bench ran the divider at slow-cold, and the logic bench's plant took a code as dividing or
silent, never as running at a wrong frequency.

## Cause

Codes 4 to 7 do not injection-lock at 7.51 GHz there. Code 4's pair starts 100 ns after the enable
returns and runs on its own tank at 3.609 GHz, 3.6 % below 3.75 GHz, with its cycles beating
between 0.18 and 0.70 V. The count of the trim search arms on the first cnt edge up to about 160 ns
after the enable returns, and its 32-cycle count difference passes an output 3.6 % off in most
start phases (`lepod/trimjudge.py` replays it on ideal cnt edges). The keep rule then took the run
as 0 to 4 and kept trim 3 in place of 2.

## Fix

The logic now starts each inner end of the longest dividing run again and counts it for 80 cycles
(TRIM_EDGE), top end first. An end that trips leaves the run and the next end is counted. Over 80
cycles the count trips in every start phase on an output 2.8 % or more off 3.75 GHz and holds within
1.25 %, which covers the oscillator's offset of up to one band step below 7.5 GHz. Each inner end
adds 0.74 µs to the cold start (logic_nominal locks in 27.60 µs against 26.12 µs before, logic bench
case normal_cold_start in Icarus). The logic bench cases trim_slow_code and trim_fast_code run an
edge code 4 % low and 4 % high and failed before the change.

## The divcold bench

`signoff sim signoff/lepod.toml divcold --corner ss_hot` runs the bench at ss_hot's process,
supply and passives at -40 C. It picks the band as the logic's search does (the highest band at or
below 7.5 GHz at vmid), settles the transistor oscillator for 100 ns and restarts every trim code
through vcobuf's enable (low for 32 ns, the code changed meanwhile). Each code runs 224 ns and is
read from 16 ns after its start, never before 64 ns. An output that starts after 160 ns is silent,
and a beating output counts while its cycles swing 0.1 V. The kept code comes from the logic's count
in `lepod/trimjudge.py`, taking a code as passing when any start phase passes it. That code is then
restarted on a settled oscillator between 7.32 and 7.35 GHz and between 7.65 and 7.68 GHz and
judged for exact division. A point that does not divide prints the centre frequency in its row.

The first version read every code from 64 to 128 ns after the return. It read code 4, which starts
at about 100 ns, as silent and kept trim 2 even with the 32-cycle count, so it passed where the logic
failed.

## Runs

Both runs are `signoff sim signoff/lepod.toml divcold --corner ss_hot` on the schematic netlists,
the first on acefcef and the second on acefcef with `lepod/trimjudge.py` of 85266ca, the mirror of
the 32-cycle count alone. Both read the same codes at band 4 and vmid.

| Code | Start after the return (ns) | Output (GHz) | Error against 3.75 GHz |
|---|---|---|---|
| 0 | 33.6 | 3.7515 | +0.17 % |
| 1 | 33.9 | 3.7512 | +0.16 % |
| 2 | 35.7 | 3.7508 | +0.15 % |
| 3 | 42.7 | 3.7507 | +0.14 % |
| 4 | 100.2 | 3.6091 | -3.64 % |
| 5 | 125.0 | 3.4803 | -7.08 % |
| 6 | 177.6, after the count's wait | silent | |
| 7 | none | silent | |

| Count | Kept code | Low point | High point | CPU |
|---|---|---|---|---|
| 32 cycles alone (85266ca's mirror) | 3 | 7.3416 GHz, divides | 7.6698 GHz, does not divide | 5947 s |
| 32 cycles and 80 at the inner ends | 2 | 7.3416 GHz, divides | 7.6708 GHz, divides | 5980 s |

With the longer count the rows divider_low_slow_cold and divider_high_slow_cold are met, with
7.3416 and 7.6708 GHz. Each run took 51 minutes with two simulations at a time. The two points
needed three and two restart runs of about 540 s of CPU each to land in their spans, so the points
are now aimed by settling runs alone (about 140 s each), read over their last 10 ns with the drift
to the judged window added. That drift was +6.1 MHz at band 4. Run by hand on the same corner with trim 2 (schematic), three
settling runs of about 140 s aimed each point, and the single restart run that followed read
7.3396 and 7.6596 GHz, both dividing and within 1.7 MHz of the settling runs' prediction.
