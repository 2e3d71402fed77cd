# Divider and duty rows on the oscillator's own drive

## What failed

The divider and duty rows were judged on a sine source fitted once to the oscillator at band 8 and 7.5 GHz. The source kept that amplitude and source resistance over the whole edge search from 6.2 to 8.2 GHz, so its asymmetry and its change with band and vctrl never reached the divider. divmux's unselected input was left off, so outbuf drove less load than in the top level. Neither bench printed the stack headroom of vcobuf, the voltages on spdiv's devices or the current of its drain junctions, which swing about 0.6 V below vss (corner review, findings 44, 45, 47 and 55).

## Fix

Both benches now run the transistor oscillator (vco schematic, the oscillator coil, its currents from the bias block) into vcobuf, the ct and divider coils, spdiv, outbuf and the serializer load. The sampler, gm cell and cmldiv2 load the tank, and divmux takes cmldiv2 on its selected input and outbuf on its unselected one (sel = 0), as in the top level. vctrl and the band come from sources.

The band and vctrl of each point are found at the corner in the same run:

1. Five runs of 3.5 ns read the oscillator's frequency in band 8 at vctrl 0.3 V, vdd/2 and vdd - 0.3 V, and in bands 4 and 12 at vdd/2, each trap-corrected for the 2.6 ps step.
2. The band step is the slope through the three band centres. The band whose centre lies nearest the target is taken, and vctrl is read from band 8's curve moved by the bands between.
3. The point's own transient reads the oscillator's frequency over the judged window. A point outside its accepted span is moved along the local Kvco and run again, at most three times.

The divider bench runs 7.5 GHz first, within 15 MHz. Its frequency gives the drift since the search (+11.7 MHz at tt, because the varactor gate bias still moves), which is taken out before the low and high points are aimed 10 MHz beyond 7.35 and 7.65 GHz. Each is accepted up to 30 MHz beyond. The trap-corrected reading still runs about 1.6 MHz low at 7.5 GHz, so the 10 MHz aim keeps the true frequency beyond the row's. lock_low_ghz and lock_high_ghz are the oscillator's frequencies at the two points where the divider divides, so they show division at least that far and are not edges. range_margin_mhz is the nearer of their distances beyond 7.35 and 7.65 GHz.

The trim code is still chosen on the fitted source at 7.5 GHz, because eight oscillator runs per code search would cost about five minutes more per run. The chosen code must then divide with the oscillator at 7.5 GHz, or the bench fails. The fitted source also bisects the edges beyond the oscillator's range and gives the start-up margin. Those figures are printed as fitted_low_ghz, fitted_high_ghz and fitted_margin_mhz, and no row judges them.

The bench fails when a tank swings less than 0.3 V peak, when the divider does not divide at a point or when a measure fails. It prints what it measured before the failure and no figure in place of a missing one.

## Stress readings

The divider bench reads these from its oscillator runs. The devices are read from the netlist that the run uses, so a changed vcobuf or a drawn spdiv is followed.

| Figure | Meaning |
|---|---|
| vcobuf_headroom_v | smallest Vds - Vdsat at the operating point over the MOS of vcobuf that carry at least 10 % of its supply current, from PSP's vds and vdss (magnitudes, so a PMOS reads as its mirror) |
| ct_peak_v, vcobuf_ma | ct's half peak-to-peak and vcobuf's mean supply current over the judged window at 7.5 GHz |
| trim_stress_v | largest gate-to-drain or gate-to-source voltage of every MOS whose gate is a trim bit, over the judged windows of all three points |
| pair_stress_v | the same for the MOS whose drains are dp and dn |
| junction_peak_ua | largest forward current of any NMOS junction in spdiv over the three windows |

The junction current is PSP's own ijd and ijs, saved in the transient. PSP reports them in its source-drain frame, which swaps the two while the drain lies below the source, so both are read and the larger forward (positive) one is kept. The PMOS of the off-plate inverters are left out, because PSP gives their junction currents the other sign and their drains never leave 0 to vhi.

## Results

Schematic netlists of 6ed47bf (the two-device vcobuf), corner headers of `benches/corners/`, one run at each corner by hand (`python3 -m lepod.dividerbench divider` and `duty`, runs /work/scratch/main/divider_<corner> and duty_<corner>).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Trim code | 4 | 3 | 4 |
| Oscillator's low point: band, vctrl, frequency | 4, 0.496 V, 7.3396 GHz | 3, 0.557 V, 7.3377 GHz | 4, 0.613 V, 7.3473 GHz |
| Oscillator's high point: band, vctrl, frequency | 10, 0.593 V, 7.6674 GHz | 9, 0.552 V, 7.6606 GHz | 12, 0.570 V, 7.6634 GHz |
| Fitted source's edges (not the oscillator) | 6.320 to 8.030 GHz | 6.395 to 7.750 GHz | 6.413 to 8.515 GHz |
| ct amplitude, vcobuf current, start-up margin | 0.528 V, 4.42 mA, 2 | 0.495 V, 4.00 mA, 1.5 | 0.604 V, 5.20 mA, 3 |
| vcobuf Vds - Vdsat: M8, M10 | 0.379, 0.388 V | 0.259, 0.380 V | 0.489, 0.374 V |
| trim_stress_v, pair_stress_v | 1.844, 1.141 V | 1.706, 1.090 V | 1.934, 1.150 V |
| trim_plate_min_v | 0.069 V | 0.118 V | 0.116 V |
| junction_peak_ua | 52.3 | 244 | 51.7 |
| Duty, swing at 7.5 GHz | 50.00 %, 846 mVpp | 50.01 %, 746 mVpp | 49.99 %, 800 mVpp |

Every point divided with the oscillator. Both devices of the two-device vcobuf keep at least 0.26 V of Vds - Vdsat at every corner, so the stack no longer loses current, and ct rose by 0.07 to 0.16 V over the cascoded buffer's 0.43 to 0.45 V (CI's run of 254bf80).

## Open

These runs were made before the trim switches' gates were fed through resistors. With that change the trim switches stay under the kit's 1.65 V gate rating, ct rises to 0.554 to 0.687 V and the pair's junction current to about 0.6 to 0.7 mA at its peak (doc/notes/spdiv-trim-stress.md). The substrate tie around the pair comes with the layout.
