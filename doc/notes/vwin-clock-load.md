# vctrl load switched at half the reference rate

## What failed

The first judgement of the transistor run in the loop bench took the charge that each reference
cycle left on the filter. Half of the cycles read a wrong sign, although the loop corrected the
phase (tt, 10 transistor cycles started 3.2 ps from the lock point).

With the gm cell disabled, the filter's charge (60 pF times the C1 node plus 3 pF times vctrl,
each averaged over 1 ns before each reference edge) still moved by +4.7, -4.3, +4.3, -4.3 fC at
tt, +6.7 and -6.4 fC at ss_hot and +10.0 and -8.9 fC at ff_cold in alternate cycles, with a net
below 1 fC over each pair (settling deck with the gm cell off, 30 ns). The gm cell adds about
2 fC a cycle 4 ps from lock, so single cycles could not show its sign.

## Cause

The first vwin had two StrongARM comparators on vctrl, clocked by clk125 (ref divided by 2). Each
decided on the rising clk edge and reset on the falling one, so the comparators held their input
devices in one state for a whole reference cycle and in the other state for the next, and the
charge that their gates took from vctrl alternated.

## Fix

vwin is now one comparator that decides after every clk edge and resets within the same
reference cycle, so every reference cycle sees the same decide-and-reset sequence.

- A long-L inverter delays clk to clkd, and an AOI gate makes a decision pulse of about 0.5 to
  0.7 ns at tt while clk and clkd differ, once after each edge.
- The comparator is a StrongARM with NMOS inputs. Its reference input has two devices, one on
  vwlo and one on vwhi, and a switch in the tail of each picks vwlo for the decision after a
  rising edge and vwhi for the one after a falling edge. The switches change at the end of a
  decision. A matching switch sits in the tail of the vctrl input, and an off device on its drain
  matches the idle reference input.
- The tail is pulled to vdd while the comparator resets, so its resting state is the same after
  either decision.
- low is written by the decision after a rising edge and high by the one after a falling edge,
  each into a weak latch through a PMOS stack that is enabled only around its own decision.

| Figure | Value | Source |
|---|---|---|
| Filter charge moved in alternate reference cycles, difference | 0.09 fC (±0.05 fC a cycle) | schematic, vwin block testbench, tt |
| Low threshold, offset from vwlo | -15.3 mV | schematic, vwin block testbench, tt |
| High threshold, offset from vwhi | +8.6 mV | schematic, vwin block testbench, tt |
| Hysteresis, low and high | 2.8 mV and -4.2 mV | schematic, vwin block testbench, tt |

The ramp of the testbench moves vctrl by about 3 mV between two decisions of one threshold, so
hysteresis below that is not resolved. The block holds 49 MOS devices.

## On the way

With PMOS inputs the comparator could not decide near vwhi (0.75 V at tt), because the input
devices had less than a threshold of gate drive. A single reference input behind a transmission
gate took the comparator's kickback on a small node, which gave offsets over 50 mV. Result latches
enabled only by the decision pulse missed late decisions near vwlo until the low latch was held
open one gate longer.
