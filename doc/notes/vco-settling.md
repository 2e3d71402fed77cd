# Oscillator: slow settling after start-up

## What failed

At a fixed vctrl the oscillator's frequency kept moving for tens of ns after start-up. In a 40 ns run of the first-cut oscillator at tt (band 8, vctrl 0.6 V, real loads, 2 ps steps, schematic) the frequency over 2 ns windows rose by 1.8 MHz to a peak at 11 ns and then fell by 10.4 MHz until the end of the run, still falling by about 0.5 MHz every 2 ns. The settling figure that the loop needs is 0.5 MHz from 10 ns on.

## Cause

The slow part follows the gate bias of vcobuf's input devices. Both gates are coupled from the tank through 600 fF MIMs and biased through 21 kOhm rppd resistors (R4 to R7), so each gate node holds its charge for about 20 ns. When the tank starts to swing, the nonlinear gate capacitance moves the mean gate level away from its bias, and the resistor then restores it with that time constant. In the same run the mean level of M8's gate (g1) rose from 0.788 V at 3 ns to 0.932 V at 39 ns and M10's gate (gp) from 0.512 V to 0.640 V, while the oscillator's own nodes (tail gate, tail, vctrl) stayed within 1 mV. The buffer's current, its input capacitance and the divider's swing at ct (0.41 V rising to 0.52 V and falling to 0.44 V peak) move with these levels, and the tank frequency moves with them.

The oscillator's own varactor gates are coupled in the same way, so their bias resistors were chosen for a time constant of about 2.5 ns (see Oscillator: varactor bias that tracks the threshold).

## Fix

The first cause lay in vcobuf, whose gate bias now settles in about 1 ns (see vcobuf: slow self-bias after start). The second lies in the oscillator's own varactor gate bias. The varactor gates and their coupling MIMs (C10, C11, C12 and the gates, about 3.4 pF) share one bias node, vgate, and a start-up shift of their mean level has to flow out through R9 and R10 in parallel and the source impedance of vgate. The threshold replica (R11, M44, R12, R13) gave vgate about 10 kOhm, so that common-mode mode settled with about 30 ns.

Open. In the best trial (attempt 3, not in the schematic) the replica sets a node vref, and a PMOS follower drives vgate from it. M45 (2 um / 0.13 um, about 10 uA through R15) shifts vref down by one Vgs to vlev, and M46 (40 um / 0.13 um, about 0.25 mA from vtop through R16) shifts it back up at the same current density, so vgate follows vref and keeps the level that tracks the threshold (see Oscillator: varactor bias that tracks the threshold). Both PMOS sit in their own wells, tied to their sources, so the two shifts match apart from M46's larger drain-source voltage, which puts vgate about 19 mV below vref. R11 is shorter (25 um) to raise vref by about as much, and at ff_cold the operating point of vgate came out 5 mV below the former one (1.0152 V against 1.0199 V). The follower's output impedance is about 250 Ohm. R9 and R10 are 0.9 kOhm (1 um wide) instead of 1.8 kOhm, which loads the tank by 1.8 kOhm differential. The varactor RC at vtune (R14 and C13) is unchanged. The enable switch M43 is 40 um so that it passes the follower's current with about 15 mV of drop. The oscillator draws about 0.25 mA more, 4.33 mA at tt and 4.55 mA at ff_cold in the trial deck below, within its 5 mA.

## Attempts

Trials 1 and 2 ran one settling transient of the vco bench's circuit (30 ns, 2.5 ps steps, band 9 at vctrl 0.646 V at ff_cold, band 8 at 0.582 V at tt, schematic, the vco supply read through its own source) with the error over 2 ns windows, read as the vco bench reads settle_mhz. The schematic's circuit gave 3.79 MHz at ff_cold in that deck (run /tmp/runs/vgate/base_ff_cold).

1. The replica at a tenth of its impedance: R11, R12 and R13 at 5 um wide (lengths unchanged, 76, 38 and 27 um), M44 at 20 um / 0.2 um (4 fingers) and M43 at 40 um / 0.13 um (4 fingers), about 0.37 mA more. At ff_cold the error 10 ns after start was 3.50 MHz (run /tmp/runs/vgate/a10_ff_cold), and vgate sat 27 mV lower than before. vgate still moved by 4 mV after 11 ns with about 6 ns, because the 3.4 pF then settles through R9 and R10 in parallel and about 1.1 kOhm at vgate. With R9 and R10 also halved (1 um wide) and band bit 3's plate resistors R1 and R2 shortened to 10 um, the error was 3.05 MHz (run /tmp/runs/vgate/c_ff_cold).

2. The PMOS follower described under Fix, with R11 at 25 um (0.5 um wide), R15 at 104 um (0.5 um wide), R16 at 7.6 um (2 um wide), C14 a 10 um square MIM on vref, M45 at 2 um / 0.13 um and M46 at 40 um / 0.13 um (4 fingers), bulks tied to their sources. With M43 at 20 um (2 fingers) and R9 and R10 at 1.8 kOhm, the error at ff_cold was 1.97 MHz (run /tmp/runs/vgate/f_ff_cold), and vgate moved by less than 0.5 mV after 11 ns. With M43 at 40 um (4 fingers) and R1 and R2 at 10 um it was 2.07 MHz (run /tmp/runs/vgate/h_ff_cold), so the faster plates of bit 3 did not help. With R9 and R10 also at 1 um wide (0.9 kOhm) it was 1.36 MHz at ff_cold and 1.07 MHz at tt (runs /tmp/runs/vgate/g_ff_cold and g_tt). With R9 and R10 at 2 um wide (0.45 kOhm) and R1 and R2 at 40 um it was 0.98 MHz at ff_cold (run /tmp/runs/vgate/k_ff_cold), with the peak differential swing down from 0.949 V to 0.902 V. What is left settles with about 2.6 ns and follows the tail node and the tail mirror's gate (the oscillator's amplitude) and vtune, which is held by the RC that the loop needs.

3. The follower with M43 at 40 um, R9 and R10 at 1 um wide (0.9 kOhm) and R1 and R2 at 40 um was the best trial. In the vco bench (trial schematic):

| Figure | ff_cold before | ff_cold after | tt before | tt after |
|---|---|---|---|---|
| settle_mhz | 4.61 | 1.18 | 2.92 | not finished |
| f_low_ghz, f_high_ghz | 7.030, 7.915 | 7.022, 7.892 | 7.044, 8.018 | not finished |
| overlap_pct | 408 | 412 | 324 | not finished |
| kvco_mhz_per_v (near 7.5 GHz) | 438 | 405 | 438 | not finished |
| band and vctrl at 7.5 GHz | | 9, 0.619 V | | not finished |
| pushing_mhz_per_v | -534 | -539 | -625 | not finished |
| least peak swing over bands (V) | | 0.919 | | not finished |

The figures before are the vco bench's on the joined blocks before vcobuf's stiffer gate bias (see vcobuf: slow self-bias after start), so they differ from the figures after in vcobuf too. No vco bench ran on the neutralized vcobuf with the former varactor bias, so the change of Kvco at ff_cold (438 to 405 MHz/V) is not yet split between the two. At ff_cold (run /tmp/runs/vgate/full/vco_ff_cold) the bench did not finish within its 30 minutes on the loaded machine. Its sweep, Kvco, pushing and settling runs had finished, and the figures above were taken from their raw files with the bench's own functions. The stopped-divider, held-filter and temperature runs did not finish. The pull of sel_on was +0.110 MHz and of gm_off +0.022 MHz there (against 0.15 MHz). The tt run of the vco bench (run /tmp/runs/vgate/full/vco_tt) stopped at its 30 minutes with 32 of the 48 sweep runs done, so no figure came from it. ss_hot was not rerun.

The trial is not in the schematic, because it still misses 0.5 MHz, its vco bench at tt did not finish, and no loop bench has run on it. Its R9 and R10 at 0.9 kOhm also double the bias resistors' load on the tank.
