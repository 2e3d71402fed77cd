# CPU of the vco, pd and model benches

## What failed

CI's run of 254bf80 took 76 minutes on eight cores against the 30 aimed at. Its spec check held 17,400 s of ngspice CPU, 2,600 s of it in the vco bench and 2,800 s in the model bench. About a third of the vco bench's CPU went on its settling, pull, held-filter and drift runs, whose figures judge no row. The model bench's trim run, which the loop bench also calls, ran every trim code for its whole 12 ns, even where the divider had not started by 6 ns and so could no longer pass the judgement.

## Fix

The vco bench now keeps the band sweep, which serves the rows, and the cheap Kvco and pushing runs at 7.5 GHz. The other runs moved to `make vco-extra` (see Oscillator runs that judge no row).

The trim run stops a code at 7.07 ns, four output periods after 6 ns, when its divider has not swung 0.4 V peak to peak since 6 ns, and judges it from that stretch. A code that divides must swing at least 0.4 V in every output cycle from 6 ns on, and a whole cycle lies inside those four periods, so a stopped code could not have passed and no decision changes. At tt codes 6 and 7 stop early, and the model bench found codes 0 to 5 dividing and kept code 4 both before and after, with every figure the same to the digits it prints. At ss_hot codes 4 to 7 stop early.

## CPU before and after

Each figure is the sum of the analysis time that each ngspice log of the run reports last. Other simulations shared the machine, so identical decks differed by up to 8 % between runs (the model bench's detector deck took 139 s and then 127 s).

| Bench | Corner | Before | After | What changed |
|---|---|---|---|---|
| vco | tt | 442 s | 284 s | settling, pull, held and drift runs moved out (158 s) |
| vco | ss_hot | 436 s | 279 s | the same (157 s) |
| model | tt | 569 s | 528 s | trim run 106 s, then 86 s |
| pd | tt | 340 s | 411 s | band search and trim run added (90 s) |

The runs were `signoff sim signoff/lepod.toml BENCH --corner C` of d2839b9 (before) and b330cd5 (after), schematic. In CI the vco bench's three corners should therefore take about 36 % less, some 900 of its 2,600 s. The pd bench has no row, so CI does not run it. `make vco-extra` took 520 s at tt, including its 86 s trim run.
