# vcobuf: two-device stack

## What failed

The cascoded vcobuf did not fit its supply at ss_hot. Its PMOS load M10 was diode-biased from x, so one Vsg (0.64 V) came off the top of a four-device stack, which left the cascode M9 at a Vds of 0.115 V against a Vdsat of 0.24 V, the input M8 at 0.212 V against 0.242 V and the tail at 0.17 V. The stack lost 28 % of its set current (3.66 mA against 5.1 mA), and ct reached only 0.43 V peak (corner review, finding 44).

## Fix

The buffer is now a push-pull pair of two devices between vbuf and vss, with no tail and no cascode:

- M8 (80 um NMOS, source at vss) takes inp through C3. Its gate rests at the gate of the ib diode M1 (1.5 um at the same 0.13 um length), a 53:1 mirror.
- M10 (240 um PMOS) takes inp through C4 and pushes x while M8 is off. R5 biases its gate from x, so its mean current equals M8's and x rests one Vsg below the supply.
- C5 and the ct coil form the same L match as before.
- The dummy half on inn carries the same couplings and devices. C9 and C8, from x to the dummy gates, put the gate-drain charge of M8 and M10 on inn as well, so that x moves the tank only in common mode.

The stack's headroom at rest comes from the operating-point testbench (`python3 benches/blocks/corner.py vcobuf.sp CORNER`, schematic, real bias block, run folder /work/scratch/vcobuf/op):

| Corner | x | M8 Vds - Vdsat | M10 Vsd - Vsdsat | Current at rest |
|---|---|---|---|---|
| tt | 0.598 V | 0.379 V | 0.388 V | 3.18 mA |
| ss_hot | 0.508 V | 0.259 V | 0.380 V | 3.40 mA |
| ff_cold | 0.696 V | 0.489 V | 0.374 V | 3.17 mA |
| slow-cold | 0.491 V | 0.314 V | 0.491 V | 1.98 mA |
| fast-hot-low | 0.603 V | 0.321 V | 0.255 V | 4.89 mA |

Both devices are class AB on the 0.45 V of drive at their gates, so their mean current rises with the tank's swing. In the vco bench's runs at trim 3 or 4 it was 4.09 mA at ss_hot and 5.10 mA at ff_cold, with ct at 0.513 and 0.598 V peak (trial runs of the committed sizes with C8 at 9 um square, /work/scratch/vcobuf/try/c_ss and c_ff).

## Off bank plates

An off bank bit's plates were held at vdd through the 21 kOhm rppd from the band line, so the tank swing put them 1.60 V (tt) to 1.67 V (ff_cold) from the switch's grounded gate (corner review, finding 45). The kit rates the gate of the lv devices at 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2, VGS at most 1.65 V at 125 C). A 31 kOhm rppd from each plate to vss now holds off plates at 0.6 vdd, so they still stay above vss at the tank's trough. The vco bench prints the largest plate-to-gate voltage of the bank switches (bank_stress_v) and the largest gate-drain or gate-source voltage of the pair (pair_stress_v) over every run of the band sweep, Kvco and pushing.

## Results

Every figure below comes from the vco bench with `--extra` on the committed schematic (runs /work/scratch/vcobuf/vco_tt, vco_ss_hot and vco_ff_cold).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest and highest frequency | 7.082, 8.016 GHz | 7.089, 8.119 GHz | 7.068, 7.908 GHz | at most 7.35, at least 7.65 GHz |
| Least band overlap | 272 % | 210 % | 349 % | at least 30 % |
| Band and vctrl at 7.5 GHz | 7, 0.613 V | 6, 0.593 V | 8, 0.646 V | |
| Dividing trim codes, code kept | 0 to 7, 4 | 0 to 4, 3 | 0 to 7, 4 | |
| bank_stress_v | 1.234 V | 1.205 V | 1.314 V | 1.65 V |
| pair_stress_v | 1.090 V | 1.069 V | 1.082 V | 1.65 V |
| Pull of a stopped divider | not measured | +0.096 MHz (code 7) | not measured | 0.15 MHz |
| Pull of the gm cell's enable, of sel | -0.003, +0.029 MHz | 0.000, +0.052 MHz | +0.016, +0.106 MHz | 0.15 MHz |
| Error 10 ns after start | 4.67 MHz (miss) | 1.07 MHz (miss) | 5.95 MHz (miss) | 0.5 MHz |
| Drift of the band, window margin | -102.1, -48.8 MHz (miss) | -77.1, -16.1 MHz (miss) | -110.6, -49.7 MHz (miss) | margin at least 0 |

The bank now stands 0.29 to 0.36 V inside the rating, and the band rows hold. Settling after start is worse than with the cascoded buffer (2.33, 0.27 and 3.61 MHz in the run of 49202da), because the class AB current rises with the swing as the tank starts and the self-biased gate of M10 follows it. The drift's window margin improved by 20 to 35 MHz but still misses.

With the divider running at the kept code in the same circuit, ct is 0.541, 0.515 and 0.601 V peak at tt, ss_hot and ff_cold, and the buffer takes 4.50, 4.03 and 5.17 mA (reference runs of 18 ns, runs /work/scratch/vcobuf/ct_<corner>), against 0.43 to 0.45 V before. ct still misses the plan's 0.6 V at tt and ss_hot, and ff_cold runs 3 % over the 5 mA budget.

## Reverse isolation

The stopped-divider pull reads the oscillator with the divider running at the kept trim code against the divider started unkicked at the farthest code that did not start in the trim search. It is measured only where such a code exists.

At ss_hot the divider stopped at code 7 pulls the oscillator by +0.096 MHz against the running divider at code 3, within the 0.15 MHz allowed. At tt and ff_cold every trim code starts the divider, so no code that the trim search can set stops it and the pull cannot be measured there. The pull rests on the balance of C8 and C9 against the overlap charge of M8 and M10, which the attempts below show moves by about 0.02 MHz per um2 of C8, so the figure is not yet shown to hold at the other corners.

The stopped-divider pull stays in `--extra`. It needs the trim search (116 to 157 s of CPU) and two 18 ns runs on top of the 7 minutes of the band rows, about half as much again.

## Attempts

Each attempt below is a trial netlist of the two-device stack in the vco bench circuit at band 7 and 0.594 V (ss_hot) or band 9 and 0.660 V (ff_cold), reference and stopped runs of 18 ns read over 12 to 18 ns (runs under /work/scratch/vcobuf/try, schematic devices, trial netlist).

1. The earlier trial redone, 80 um NMOS from a 1 um diode (80:1), C9 7 um and C8 9.9 um square. The stopped divider (trim 3 against 7) pulled by +1.40 MHz at ss_hot, with ct at 0.519 V and 4.77 mA. At ff_cold every trim code starts the divider and the buffer took 5.93 mA. At tt with 90 um the buffer took 5.59 mA and trim 7 divided unkicked.
2. Neutralization tuned at ss_hot on the same sizes. C9 at 4 um gave +0.645 MHz and at 10 um +2.11 MHz (C8 9.9 um), and with C9 at 2 um, C8 at 7 um gave -0.97 MHz and at 12 um +1.04 MHz. The pull moves by about 0.02 MHz per um2 of C8, so 0.15 MHz is about 7 um2 (5 % of C8). A balance that fine holds at one corner only, because it nulls the overlap charge of two devices whose drain swings from 0.05 V to the supply.
3. A smaller input device, 72 um in 12 fingers, with C9 4 um and C8 9 um. The running divider pulled the tank up by 15 MHz against the stopped one (-15.4 MHz, steady over the whole run), so that size was dropped.
4. A different ct drive: M8 alone drives x and M10 is a current source with its gate bypassed to vdd, so no PMOS charge reaches the tank. ct fell to 0.376 V, the divider did not divide at trim 3, and the tank moved to 8.05 GHz without C4's load, so that drive cannot start the divider.
5. The committed sizes with C8 at 9 um (1.5 um diode, 53:1): +0.29 MHz at ss_hot, 4.09 mA, ct 0.513 V. C8 was then cut to 8.4 um square by the slope of attempt 2.
