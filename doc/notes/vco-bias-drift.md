# Oscillator: temperature drift from the bias current

## What failed

With its tail current taken from the bias block, band 8 falls by 98 to 127 MHz from -40 to 125 C at tt (vctrl 0.3 to 0.9 V), about three times the 36 MHz that the plan assumed. The fine range of a band is about 210 MHz, so it no longer covers one band step plus twice the drift, and the vwin thresholds that the drift asks for leave no window (vco bench drift runs at tt, schematic).

## Cause

The constant-gm bias block's current rises with temperature, and the tail current and the swing follow it. In the same band at tt, with every other load unchanged, the drift was:

| Currents | Drift at vctrl 0.45 / 0.6 / 0.75 V (MHz) |
|---|---|
| all from the bias block | -100 / -112 / -120 |
| vco from an ideal 50 uA, the rest from the bias block | -20 / -19 / -18 |
| every block from an ideal 50 uA | +14 / +15 / +16 |

At tt with an ideal current into the oscillator, band 8 at vctrl 0.58 V ran at 7.5575, 7.4963 and 7.4522 GHz for 35, 50 and 70 uA, with the swing rising from 0.86 to 1.08 V peak differential. With the varactors taken out of the netlist the same step from 35 to 70 uA lowered the frequency by 1.6 %, against 1.4 % with them, so the swing-dependent capacitance lies in the core and its loads and not in the varactor (trial netlists of the oscillator in the vco bench circuit, tt).

The supply current of the testbench rose from 10.6 to 12.8 mA over the range with the vco on an ideal current, so the other blocks' currents also move with temperature. The varactor bias is not the cause: a gate level from a plain resistor divider (no replica) gave -122 to -143 MHz, and a replica at ten times the current -111 to -137 MHz.

## Fix

Open. The best candidate, tried in a trial schematic of the bias block and not kept in the schematic, feeds the oscillator's current from a second beta multiplier in the bias block, which feeds ib_vco alone. It repeats the main core's devices and start-up, and its degeneration is 270 um of 1 um wide rsil in series with 5.5 um of 2 um wide rppd. The rise of rsil's resistance with temperature (about 3100 ppm/K) offsets most of the mobility's fall, so the oscillator's current rises by 14 % from -40 to 125 C at tt, against 84 % from the main core. The mix of the two resistors leaves that slope on purpose. A flat current moves the corners further from the present design (see attempt 1), while a slope of a quarter leaves too little margin at ff_cold (attempt 2). Every other output still mirrors the main core, and no port changes.

Current into the oscillator's diode (uA), from operating points of the bias block alone with each output into a diode load (schematic):

| Process, resistors, supply | Main core at -40 / 27 / 125 C | Oscillator core at -40 / 27 / 125 C |
|---|---|---|
| typical, typical, 1.2 V | 37.9 / 49.0 / 69.6 | 47.5 / 49.4 / 54.2 |
| slow, worst case, 1.14 V | 30.8 / 40.2 / 56.6 | 37.4 / 39.0 / 43.0 |
| fast, best case, 1.26 V | 46.5 / 60.1 / 85.5 | 60.9 / 63.3 / 69.5 |

The oscillator's current at 27 C and tt is unchanged. At the process corners it keeps the process spread that the temperature used to hide, so the oscillator runs on about 43 uA at ss_hot instead of 57 uA and on about 61 uA at ff_cold instead of 47 uA.

The vco bench on the joined blocks with that trial schematic gives:

| Figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| drift_mhz | -109 / -43.9 | -70 / -28.1 | -132 / -43.5 |
| window_margin_mhz | -58 / +46.0 | +4.6 / +100.4 | -90 / +73.7 |
| vwlo_v, vwhi_v (after) | 0.397, 0.735 | 0.327, 0.739 | 0.403, 0.789 |
| f_low_ghz, f_high_ghz | 7.044, 8.018 / 7.043, 8.040 | 7.045, 8.121 / 7.065, 8.162 | 7.030, 7.915 / 6.983, 7.836 |
| overlap_pct | 324 / -3918 (see below) | 253 / 271 | 408 / 389 |
| kvco_mhz_per_v | 438 / 436 | 454 / 449 | 438 / 355 |
| pushing_mhz_per_v | -625 / -626 | -894 / -794 | -534 / -569 |
| settle_mhz | 2.92 / 2.87 | 0.43 / 2.43 | 4.61 / 1.57 |
| band_7g5 (after) | 8 | 6 | 10 |

The window margin is met at the three corners. At tt the band overlap is not shown, because three runs of the band sweep (band 2 high, band 3 mid and band 6 low) read 20 to 60 MHz above their neighbours with less swing, which puts band 3's middle above band 4's and gives an overlap of -3918 %. The same band 3 and band 6 runs alone in one deck (tt, schematic) read 7.2825 and 7.2969 GHz, in line with their neighbours, and the bias block's operating point was the same in every sweep run. The cause is not found, and the tt margin of +46.0 MHz comes from the same sweep. The reference ladder sets vwlo at 0.375 vdd and vwhi at 0.625 vdd (0.45 and 0.75 V at tt, 0.4275 and 0.7125 V at ss_hot, 0.4725 and 0.7875 V at ff_cold). These lie inside the bench's vwlo_v to vwhi_v at ss_hot and ff_cold (at ff_cold by only 2 mV at the upper end), but at tt vwhi lies 15 mV above vwhi_v (0.735 V), so the ladder's upper tap must move down to about 0.6 vdd. The vwin comparators' own offsets (up to 29 mV at the crossings) are not counted in that.

Two figures moved with the corner currents. At ff_cold the larger swing flattens the varactor's averaged curve, so Kvco near 7.5 GHz falls from 438 to 355 MHz/V, and the loop's bandwidth there falls with it. At ss_hot band 6 now holds 7.5 GHz, and its frequency still creeps by about 0.3 MHz every 2 ns at the end of the settling run, so settle_mhz rose from 0.43 to 2.43 MHz, while ff_cold improved from 4.61 to 1.57 MHz. That settling follows vcobuf's gate bias (see Oscillator: slow settling after start-up).

The oscillator's frequency at ss_hot rose by more than a band step, and the lock point moved with it. The loop bench at ss_hot still locks in its preset band 8, but at vctrl 0.361 V, 11 mV inside its own 0.35 V window edge and below vwlo (0.4275 V there). The logic would therefore step to band 7, which holds 7.5 GHz near 0.48 V in the vco bench.

## Attempts

Attempts 1 and 2 ran in trial netlists of the bias block in the vco bench circuit. Each took band 8 at one control voltage and five control voltages at -40 and 125 C (schematic).

1. A flat oscillator core, its degeneration 366 um of rsil alone. Band 8 drifted by -13.8, -6.3 and -0.6 MHz at tt, ss_hot and ff_cold, but the oscillator's current was about 40 uA at ss_hot and 70 uA at ff_cold, against 57 and 47 uA before. It was not kept, because the slope left in attempt 3 still meets the margin and stays closer to the present corners.
2. rsil 212 um in series with rppd 8.6 um, a current rising by about a quarter from -40 to 125 C. Band 8 drifted by -62.9 MHz at ff_cold, which leaves too little margin there for a fine range that shrinks with the larger current. It was not kept.
3. rsil 270 um in series with rppd 5.5 um, the candidate above. The vco bench on the joined blocks gives drift_mhz of -43.9, -28.1 and -43.5 MHz and window_margin_mhz of +46.0, +100.4 and +73.7 MHz at tt, ss_hot and ff_cold (schematic). The loop bench at ss_hot (schematic) still locks with the same band, trim and gm codes as before (8, 5 and 2), with an agreement of 51.6 % against 51.0 % before and 36.1 s of CPU per reference cycle on a machine shared with other runs (454 MOS).

The candidate is not in the schematic, because the vco bench at tt is a signoff row that it would fail: its band sweep read three runs 20 to 60 MHz high, and the cause of those runs is not found. It also raised settle_mhz at ss_hot from 0.43 to 2.43 MHz and moved the ss_hot lock point below vwlo. Before it is taken up again, the outlying sweep runs must be explained, the ladder's upper tap moved to about 0.6 vdd, and the loop bench's band preset at ss_hot taken from the corner's own band search.
