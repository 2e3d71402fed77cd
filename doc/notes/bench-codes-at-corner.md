# Oscillator and detector benches on codes from an earlier run

## What failed

The vco bench ran every transient at a trim code taken from a table of an earlier run (3, 2 and 7 at tt, ss_hot and ff_cold) and read the pull of a stopped divider against that code, while CI's run of 254bf80 chose codes 4, 1 and 4. The pd bench took its band (8, 8 and 10) and its trim code (3, 2 and 7) from tables of the same kind, so neither bench followed the circuit when it moved.

## Fix

The vco bench runs its band sweep, Kvco and pushing at trim code 4, the code that the logic holds from reset through its band search. The runs after hand-off moved to `make vco-extra` (see Oscillator runs that judge no row), which chooses the trim code at the corner as the logic does after its band search. Each code starts on its own at the band and vctrl that give 7.5 GHz, the codes that divide are found by the model bench's trim run, and the logic's rule keeps one of them. Settling, the pulls, the held filter and the drift then run at that code. The divider is stopped at the code farthest from it among those that did not start, where the old rule took the bank's far end even when that end divided. In the `make vco-extra` run of 49202da the codes kept were 4, 2 and 4 at tt, ss_hot and ff_cold, and the stopped divider's pull at tt fell from +0.763 MHz (trim 3 against 7) to +0.085 MHz (trim 4 against 7).

The pd bench searches the band from band 8, where the logic's search starts. It reads the 7.5 GHz point from its open-loop runs at 0.6 and 0.75 V with trim code 4, and steps the band until that point lies between 0.35 and 0.65 V, as the loop bench does. It then chooses the trim code at that band and vctrl in the same way as above, and measures at that code. The divider netlist (divmux) joined the bench's cells because the trim run's deck holds it.

## Effect at tt and ss_hot

The sweep decks before and after differ in the trim sources alone. The moves of about 1 MHz at tt are therefore the divider's load at code 4 against code 3, and every row keeps a wide margin.

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.0274 | 7.0262 | 7.0319 | 7.0316 |
| Highest frequency (GHz) | 7.9726 | 7.9715 | 8.0709 | 8.0708 |
| Least band overlap (%) | 311.75 | 311.75 | 241.80 | 241.76 |
| Largest band step (MHz) | 55.67 | 55.00 | 63.73 | 63.76 |
| Band and vctrl at 7.5 GHz | 8, 0.5990 V | 8, 0.5977 V | 7, 0.5934 V | 7, 0.5937 V |
| Kvco near 7.5 GHz (MHz/V) | 378.8 | 382.0 | 378.9 | 378.2 |
| Pushing (MHz/V) | -626.1 | -631.6 | -896.0 | -893.2 |

All figures come from the schematic, in `signoff sim signoff/lepod.toml vco` runs of d2839b9 (before, trim 3 and 2) and b330cd5 (after, trim 4). At ff_cold, where the table held code 7, the sweep at code 4 gave 7.0198 GHz, 7.8749 GHz and 399.3 % (`make vco-extra` run of 49202da) against 7.015 GHz, 7.875 GHz and 399 % in CI's run of 254bf80.

In the pd bench at tt the search kept band 8, whose 7.5 GHz point lies at 0.598 V, and codes 0 to 5 divided, so code 4 replaced code 3. Detector gain at gm code 0 went from 5.45 to 5.38 uA/rad, linear range from 4.10 to 4.13 ps, hold-in from 0.967 to 0.966 MHz and the pulse stayed at 0.395 ns (schematic, `signoff sim signoff/lepod.toml pd` runs of d2839b9 and b330cd5 at tt). At ss_hot the search kept band 8 and chose code 2, the codes of the old tables, with a hold-in of 0.919 MHz and a linear range of 4.91 ps. At ff_cold it stepped from band 8, whose 7.5 GHz point lay at 0.767 V, to band 10 at 0.540 V, and chose code 4 where the table held 7, with a hold-in of 1.593 MHz and a linear range of 6.60 ps (schematic, `signoff sim signoff/lepod.toml pd` run of a739522; no run before the change at these corners).
