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

Schematic netlists, corner headers of `benches/corners/`, one run at each corner by hand (`python3 -m lepod.dividerbench divider` and `duty`, runs /work/scratch/divider/divider_<corner> and duty_<corner>).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Trim code | 4 | 2 | FFT |
| Oscillator's low point: band, vctrl, frequency | 5, 0.540 V, 7.3427 GHz | 4, 0.569 V, 7.3370 GHz | FFL |
| Oscillator's high point: band, vctrl, frequency | 11, 0.593 V, 7.6617 GHz | 10, 0.562 V, 7.6630 GHz | FFH |
| Fitted source's edges (not the oscillator) | 6.615 to 7.810 GHz | 6.825 to 7.740 GHz | FFE |
| ct amplitude, vcobuf current | 0.433 V, 4.36 mA | 0.429 V, 3.75 mA | FFC |
| vcobuf Vds - Vdsat: M2, M8, M9, M10 | -0.034, +0.001, -0.107, +0.400 V | -0.175, -0.029, -0.124, +0.385 V | FFV |
| trim_stress_v, pair_stress_v | 1.690, 0.989 V | 1.610, 0.968 V | FFS |
| junction_peak_ua | 0.019 | 4.96 | FFJ |
| Duty, swing at 7.5 GHz | 50.00 %, 782 mVpp | 50.00 %, 698 mVpp | FFD |
| CPU of one run, divider and duty bench | 744 s, 165 s | 631 s, 144 s | FFT2 |

Every point divided at the first oscillator run but ss_hot's low point, which read 7.3540 GHz and was moved once. The figures with the oscillator agree with those of the fitted source at 7.5 GHz within a few mV of ct and 0.1 mA, so the fitted source's edges stand as estimates beyond the oscillator's range.

## Open

Every stack device of vcobuf but the PMOS load has negative headroom at tt and ss_hot: the cascode M9 sits 0.107 and 0.124 V below saturation and the tail 0.175 V at ss_hot, which is the shortfall of ct (pending as vcobuf_ct_swing). The trim switches see 1.6 to 1.7 V from plate to gate, above the 1.2 V supply of the lv devices. No rating of the kit's lv devices was found on this machine to compare them with, so that check stays open with finding 45. The drain junctions conduct 5 uA at their peak at ss_hot, and the substrate tie around the pair comes with the layout.
