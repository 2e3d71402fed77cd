# Charge pump: mirror gates kicked by the output switches

## What failed

Without decoupling on the mirror gates, the pump delivered about 25 % more charge than 0.5 mA times the pulse width, and the excess depended on the pulse width. With fb lagging ref by 1 ns the average was 153 uA against about 125 uA expected (schematic, benches/blocks/pfdcp.sp at tt, before the fix). The up current peaked at 870 uA and decayed over several nanoseconds.

## Cause

When the up switch closes, the drain of Msource falls from vdd to about vctrl. Msource leaves triode at that moment, and its gate-drain capacitance pulls pbias down by about 90 mV (schematic, same run). The 50 uA PMOS diode recharges the large gate slowly, so the extra current lasts for most of the pulse. The sink side does the same to nbias in the other direction.

## Fix

A 5 pF MIM now holds each mirror gate (Cpbias from pbias to vdd, Cnbias from nbias to vss). The up current settles to 522 uA within 0.2 ns of the switch closing, and the averages follow the phase offset linearly (132 uA at a 1 ns lag, -129 uA at a 1 ns lead, schematic, benches/blocks/pfdcp.sp at tt). The capacitors slow the enable by roughly 0.1 us, an estimate from 5 pF charged by the 50 uA reference branch.
