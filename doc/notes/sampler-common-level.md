# Sampler common level and hold droop

The sampler's switch side is biased at vdd/6 through 20 kOhm and couples to the tank through
150 fF. In hold the switch gates sit at 0 V, so a switch stays off only while both of its
terminals stay above about 0 V. At fast-hot-low the tank's trough takes the switch side below
that, and the off switches conduct (finding 46 of the design review).

## What failed

The figures in this section come from the schematic at fast-hot-low, in the pd bench run
/work/scratch/sampler/pd_fast_hot_low. The split between leakage and the gm cell comes from a
small deck of the sampler and gm cell on the bias block, driven by an ideal 7.5 GHz sine of
0.52 V a side (the oscillator's swing at that corner) and ideal clocks
(/work/scratch/sampler/quick).

| Figure | Value |
|---|---|
| switch-side level | 0.191 V |
| switch-side trough, lowest over the sweep (small deck) | -0.243 V (-0.157 V) |
| held common level at the gate pulse | 0.082 V |
| hold droop, largest over the sweep (difference, hp, hn) | 34.5, 31.8, 29.7 mV |
| hold droop at the gain cycles, 3 ps either side of the held zero | 12.4 mV |

The held common level sits about 0.1 V below the switch side, because the switch's channel
charge and its gate overlap dump onto the hold node when clks falls. At large phase errors one
hold node therefore goes below 0 V as well, and its off switch conducts from that side too.

Two mechanisms move the hold, and the leakage is the smaller one. With the gm cell replaced by
16 fF, each side moved by 1 to 3 mV near the held zero and by up to 57 mV on a side held below
0 V. With the gm cell in place, each side moves by 10 to 20 mV within about 300 ps of the
sampling edge at any level. The gm cell's input pair is a source follower whose source node
lags the 7.5 GHz swing while the switch tracks. Once the hold opens that node settles, and the
input's gate-source capacitance carries the step onto the floating hold node. Raising the
common level does not change that part.

## Trial: vdd/3 behind 60 fF

A trial schematic moved the divider to vdd/3 (`Rtop` 32 um, `Rbottom` 15.8 um, the same
48 uA) and shrank the coupling MIMs to 6.32 um squares (60 fF). The smaller share was needed
because the switch side swings asymmetrically: with 150 fF its crest rose 0.40 V above the
level and its trough fell 0.35 V below it. Both circuits below were run on the same pd bench,
with the lag run described further down (schematic, runs /work/scratch/sampler/pd_<corner> and
/work/scratch/sampler/pd_trial_<corner>).

| Figure | fast-hot-low committed | fast-hot-low trial | tt committed | tt trial |
|---|---|---|---|---|
| band, oscillator at vctrl 0.6 V | 11, 7.517 GHz | 10, 7.506 GHz | 8, 7.501 GHz | 8, 7.534 GHz |
| As near the held zero | 0.861 V/rad | 0.611 V/rad | 0.954 V/rad | 0.631 V/rad |
| Kpd, codes 0 to 3 (uA/rad) | 4.2, 5.6, 7.3, 10.2 | 3.2, 4.4, 5.6, 7.7 | 5.3, 7.3, 9.4, 13.0 | 3.6, 5.1, 6.6, 9.1 |
| linear phase range (10 %) | 3.87 ps | 3.99 ps | 4.07 ps | 3.70 ps |
| gm code, hold-in | 1, 0.84 MHz | 2, 0.85 MHz | 0, 0.94 MHz | 1, 0.82 MHz |
| gm deviation from linear at 0.3 V held | 25.4 % | 9.2 % | 4.8 % | 4.7 % |
| charge at zero held input, vctrl 0.3, 0.6, 0.9 V | -14.7, -10.7, -3.6 fC | -14.8, -10.7, -3.4 fC | -6.9, -7.5, -7.0 fC | -6.7, -7.3, -6.6 fC |
| gate pulse | 0.345 ns | 0.345 ns | 0.395 ns | 0.395 ns |
| switch-side trough, lowest over the sweep | -0.243 V | 0.009 V | -0.217 V | 0.039 V |
| held common level | 0.082 V | 0.249 V | 0.088 V | 0.263 V |
| gm tail margin at the held level plus and minus 0.15 V | 0.155 V | -0.002 V | 0.238 V | 0.070 V |
| hold droop over the sweep, at the gain cycles | 34.5, 12.4 mV | 29.5, 14.6 mV | 45.3, 19.5 mV | 33.6, 12.3 mV |

In hold, the trial's switch side stayed at 0.07 to 0.10 V near the held zero at fast-hot-low and
fell to 0.009 V only in the sweep's widest cycles, so it misses the 0.1 V aimed at. At
fast-hot-low it left the linear range and hold-in where they were (3.99 against 3.87 ps, 0.85
against 0.84 MHz). At tt it lowered them from 4.07 to 3.70 ps and from 0.94 to 0.82 MHz. It cut
the sampled slope As by 29 to 34 %. The largest droop over the sweep fell by 15 to 25 %, but
near the held zero the droop fell at tt (19.5 to 12.3 mV) and rose at fast-hot-low (12.4 to
14.6 mV), because the gm cell's part of it does not depend on the level.

The trial's held level leaves the gm cell's PMOS tails without margin at fast-hot-low. An
operating point of the bias block and gm cell (code 3, held inputs at a common level plus and
minus 0.15 V, schematic, /work/scratch/sampler/headroom) gives the least tail margin
(Vds - Vdsat) as follows:

| Held common level | tt | ss_hot | ff_cold | slow-cold | fast-hot-low |
|---|---|---|---|---|---|
| 0.2 V | 0.141 V | 0.016 V | 0.259 V | 0.111 V | 0.053 V |
| 0.3 V | 0.046 V | -0.070 V | 0.164 V | 0.017 V | -0.038 V |
| 0.35 V | -0.001 V | -0.106 V | 0.116 V | -0.027 V | -0.079 V |

ss_hot is the tightest corner, and the trial has not been run there, nor at ff_cold or
slow-cold, nor in the loop, spur and model benches. Widening the tails (96 um by 0.7 um, with
the diode scaled to keep the ratio) gained only 0.045 V. A held level that keeps the trough above
0.1 V (about 0.4 V behind 60 fF) would need a gm cell with an NMOS input pair or a level shift
between hold node and gm cell. The trial is therefore not in the schematic, and finding 46
stays open.

## The pd bench after the level change

With the trial circuit, the pd bench first stopped in `detector.linearity` with "every point on
one side stays within the tolerance". Its targets were placed about a held zero 11.5 ps after
the lock crossing, taken from a run at tt, but at fast-hot-low on the trial circuit the held
zero lay 15.5 ps after it. The sweep's far side therefore reached only 8.3 ps past the zero, all
within 10 % of the line (/work/scratch/sampler/pd_fast_hot_low_crash). The same fixed lag had
skewed the earlier readings of the committed circuit. At fast-hot-low its gain pairs landed 5.9
ps before to 1.5 ps after the held zero, and the bench read a linear range of 5.81 ps and a
hold-in of 1.31 MHz (/work/scratch/sampler/pd_fast_hot_low_before). Centred by the lag run, the
same circuit reads 3.87 ps and 0.84 MHz. The bench now finds
the held zero at the corner with a short lag run of seven cycles before the sweep, sweeps to
30 ps, and stops with the sweep's points in its message when no linear range can be read. Every
other reading error also ends the run with a message naming the figure.

The bench prints these figures for the hold:

| Figure | Meaning |
|---|---|
| `switch_trough_v` | lowest level of either switch-side node in the sweep |
| `held_common_v` | mean of hp and hn at the gate pulse's middle |
| `gm_tail_margin_v` | least Vds - Vdsat of the gm cell's tails at that level plus and minus 0.15 V |
| `hold_droop_mv` | largest change of hp - hn from 0.1 ns after the sampling edge to the gate pulse |
| `hold_droop_p_mv`, `hold_droop_n_mv` | the same for hp and hn alone |
| `hold_droop_lock_mv` | the largest difference change at the gain cycles, 3 ps either side of the held zero |

## Figures of the committed circuit

PD_KEPT_TABLE
