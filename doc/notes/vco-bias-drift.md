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

Open. The oscillator needs a tail current that is flat over temperature, or a frequency that does not follow its current (a swing limited by the supply rather than by the tail). The vco bench measures the drift with the real bias block at every corner, so either fix shows in drift_mhz, vwlo_v, vwhi_v and window_margin_mhz.
