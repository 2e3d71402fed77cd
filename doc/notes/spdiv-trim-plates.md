# spdiv: trim switches that conduct when off

## What failed

The first trim bank returned both plates of each switch to vss through 10 kOhm. dp swung to -0.79 V and the plate of an off bit to -0.70 V at tt, with the switch gate at 0 V. The switch turned on at every negative peak and its junctions forward-biased, so the trim step and the tank loss moved with swing and temperature.

## Cause

An off plate follows its tank node through the MIM, because the off switch adds little capacitance. With its DC level at 0 V, the plate goes as far below vss as the tank swings.

## Fix

Each bit has a small inverter powered from vhi (about vdd - 0.3 V). The switch gate takes the trim bit through a 20 kOhm rppd, so that it follows its plates at the output frequency (doc/notes/spdiv-trim-stress.md), and both plates are biased through 20 kOhm from the inverter's output. When the bit is 0, the plates sit at vhi and the gate at 0 V, so the plates stay above vss and the switch stays off over the whole cycle. When the bit is 1, the plates sit at 0 V and the gate at vdd. The inverters draw only leakage from vhi, and the plate resistors draw no DC current.

The divider bench prints trim_plate_min_v, the lowest voltage on any plate of an off switch over the judged window, taken over every code that divides at 7.5 GHz. The highest plate voltage is about vhi plus the tank's single-ended peak (about 1.5 V at tt), the same order as the oscillator's bank.
