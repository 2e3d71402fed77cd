# Feedback chain, pfd, cp, vwin, lpf and bias at the crossings

Each block testbench below was run once at the two crossings outside CI, with the corner headers
`benches/corners/slow_cold.spice` (ss, -40 C, 1.14 V, resistors and capacitors wcs) and
`benches/corners/fast_hot_low.spice` (ff, 125 C, 1.14 V, bcs). Every figure is from the schematic,
with the currents taken from the real bias block.

## bias and lpf (bias block testbench)

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| Each bias output | 30.9 uA | 78.7 uA |
| Start-up on the 10 us ramp, 90 % of final | 8.8 us | 9.2 us |
| vlo, vwlo | 0.284 V, 0.427 V | 0.287 V, 0.429 V |
| vdd - vwhi, vdd - vhi | 0.428 V, 0.286 V | 0.426 V, 0.284 V |
| Filter held to vmid, 99 % reached after | 3.67 us | 0.93 us |
| Hold error after 2 us at vmid, 1.5 us at vlo, 1.5 us at vhi | -13.1, 0.6, -5.9 mV | -0.2, 0.1, -0.8 mV |

The bias starts at both crossings. At slow-cold the vmid switch has little gate drive at mid-rail,
so the filter takes 3.7 us to settle within 1 % of vmid.

## pfd and cp (pfdcp block testbench)

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| Reset delay, dn rising to reset rising | 512 ps | 525 ps |
| Up pulse, ref and fb aligned | 725 ps | 673 ps |
| Pump current, fb 1 ns late and 1 ns early | 69 uA, -83 uA | 167 uA, -213 uA |
| Off leakage at vctrl 0.3, 0.6, 0.9 V | 0.0006, 0.0001, -0.0002 nA | 1.03, 0.63, -0.04 nA |

Both work at the crossings. The pump current follows the bias current (0.6 to 1.6 times over the
crossings), and the up current is 17 to 22 % below the down current since the up switch was made
narrower against off leakage.

## vwin (vwin block testbench)

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| Low threshold, offset from vwlo | +25.5 mV | -29.3 mV |
| High threshold, offset from vwhi | -10.2 mV | +15.6 mV |
| Hysteresis, low and high | 35.6 mV, 19.0 mV | 2.2 mV, -3.7 mV |
| Filter charge moved in alternate reference cycles, difference | 0.09 fC | 0.13 fC |

Both outputs switch at both crossings, and the alternate-cycle charge stays below 0.15 fC. At
slow-cold the NMOS inputs at vwlo (0.43 V) have little gate drive, the decision is slow near the
threshold, and the latches keep their old state for up to 36 mV, which is hysteresis. The offsets
of up to 29 mV are a fifth of the 0.15 V by which the thresholds sit inside the control range.

## Feedback chain (fbdiv block testbench)

The tank is driven at 0.85 V peak differential through 30 Ohm per side. A chain run divides when
cmldiv2 gives exactly 2 tank cycles in each of 9 output periods and tspc15 exactly 15 divmux
cycles in each of 2 periods after rst. cmldiv2 has a 1 um mirror diode, and divmux converts with
a split-bias gain stage and a push-pull stage (see the note on divmux at slow-cold).

| Figure | slow-cold | fast-hot-low | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Chain at 6.9, 7.5 and 8.1 GHz | divides | divides | TT_CHAIN | divides | FF_CHAIN |
| ib taken by cmldiv2, of the bias output | 30.2 of 30.9 uA | 76.6 of 78.7 uA | TT_IB | 54.6 of 56.5 uA | FF_IB |
| cmldiv2 ib pin | 0.73 V | 0.68 V | TT_PIN | 0.75 V | FF_PIN |
| divmux output at 7.5 GHz | -0.04 to 1.23 V | -0.03 to 1.20 V | TT_CLK | -0.03 to 1.21 V | FF_CLK |
| cmldiv2 supply at 7.5 GHz | 0.92 mA | 1.40 mA | TT_ICML | 1.06 mA | FF_ICML |
| divmux and tspc15 at 7.5 GHz | 0.96 mW | 1.71 mW | TT_P | 1.28 mW | FF_P |
| tspc15 alone, highest clock divided | 5 GHz | 6 GHz or more | TT_F15 | 4.5 GHz | FF_F15 |
| tspc15 from the 17 wrong states | 17 recovered | 17 recovered | 17 recovered | 17 recovered | FF_WS |
| tspc8 alone, cycles per period | 8 | 8 | 8 | 8 | FF_T8 |

The runs are in /tmp/runs/chain/fb_CORNER (schematic, real bias block). The testbench bleeds
every node to ground through 10 GOhm (`rshunt`), because with the new divmux the operating point
at slow-cold failed on the bias block (every node NaN) for some netlist orders of the same
devices, while it converged for others. The bleed moves no figure above.

The wider diode lowers the rest bias of the clock switches, so they turn off for part of each
cycle at fast-hot-low and the latches divide there. It also leaves the bias output enough
headroom, so cmldiv2 takes 97 % or more of its current at every corner and crossing. The latch
swing at ss_hot falls to about 0.3 V a side, which the present divmux converts.

The tank load moves with the clock-switch bias. In a small-signal deck of cmldiv2 alone at tt
(7.5 GHz, 0.6 V input common mode) the input capacitance is CIN_NEW a side with 48.2 uA, the
current it now takes at tt, against CIN_OLD with the 0.3 um diode and 46 uA.

### Earlier schematic at the crossings

With a 0.3 um diode and the two-inverter divmux the chain did not divide at either crossing.

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| ib taken by cmldiv2, its pin | 29.0 uA, 0.90 V | 61.2 uA, 0.90 V |
| cmldiv2 at 6.9, 7.5 and 8.1 GHz | divides | latches stay balanced, no division |
| divmux output at 7.5 GHz | 0.41 to 0.70 V, no CMOS clock | 0.55 to 0.62 V (no input) |

At slow-cold divmux gave no CMOS clock. At fast-hot-low the clock switches of cmldiv2 rested
near 0.9 V with thresholds near 0.3 V, so both stayed on and the latches stayed balanced.

### Shared clock tail in cmldiv2

cmldiv2 was also run with the sources of its four clock switches joined at one tail NMOS whose
gate is the ib diode (17 MOS devices), so the clock pair steers a mirrored current instead of
resting as two switches biased on. The runs used a chain-only deck taken from this testbench
(schematic, real bias block, one tank frequency a run). The shared tail is not in the
schematic.

| Tail | fast-hot-low, 7.5 GHz | ss_hot (8.1 GHz unless given) | cmldiv2 input, tt, small signal at 7.5 GHz |
|---|---|---|---|
| None (schematic) | latches balanced (ap 0.75 to 0.80 V) | chain divides | 12.32 fF a side |
| 8 um | chain divides, ap 0.87 to 0.98 V, cmldiv2 1.08 mA | cmldiv2 divides, divmux gives no CMOS clock (0.37 to 0.71 V at 7.5 GHz), no division at 6.9, 7.5 or 8.1 GHz | 12.49 fF |
| 16 um | chain divides (with the split-bias divmux), ap 0.68 to 0.99 V, cmldiv2 1.47 mA | ap 0.71 to 1.01 V, divmux output not full swing | 12.47 fF |

The shared tail makes cmldiv2 divide at fast-hot-low and leaves the tank load within 0.2 fF.
The input capacitance and the tail voltage come from a small-signal deck of cmldiv2 alone
fed with 46 uA, the current it takes at tt. The tail node sits at 0.15 V (8 um) and 0.09 V
(16 um), so the tail runs in triode and the latch current falls. The swing at ss_hot then no
longer drives the present divmux, so the shared tail only works together with a divmux that
needs less input (see the note on divmux at slow-cold).
Taking the clock-switch gates to vdd instead of ib, with the 8 um tail, left the latches
balanced at fast-hot-low (ap 0.89 to 0.91 V).

## Attempts

Each attempt ran in a chain-only deck taken from the fbdiv block testbench (schematic, real bias
block, one tank frequency a run, /tmp/runs/chain) unless the block testbench is named.

1. cmldiv2 with the 8 um shared tail and the earlier divmux, rerun: cmldiv2 divides at
   fast-hot-low, ss_hot and slow-cold at 7.5 GHz, but the tail sits at 0.15 V and the latch
   outputs swing only 0.88 to 1.00 V at ss_hot, so divmux gives no CMOS clock at ss_hot or
   slow-cold. Not kept.
2. cmldiv2 with a 1 um diode and the earlier divmux: cmldiv2 divides at slow-cold, ss_hot and
   fast-hot-low (latch outputs 0.73 to 1.05 V at ss_hot), takes 54.6 uA at ss_hot, and the chain
   divides at fast-hot-low. divmux fails at slow-cold (output 0.40 to 0.71 V) and at ss_hot (7.5
   and 8.1 GHz). The diode is kept, and divmux is reworked in the attempts of the note on divmux
   at slow-cold.
3. With the divmux of that note (attempt 7 there), the fbdiv block testbench passes at slow-cold,
   fast-hot-low, ss_hot, TT_ATTEMPT. Met at both crossings.
