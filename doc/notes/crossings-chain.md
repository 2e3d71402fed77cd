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
| Filter held to vmid, 99 % reached after | 0.77 us | 0.36 us |
| Hold error after 2 us at vmid, 1.5 us at vlo, 1.5 us at vhi | -0.4, 0.6, -5.9 mV | 0.1, 0.1, -0.8 mV |
| Filter off leakage at vctrl 0.3, 0.6, 0.9 V | 0.000, 0.000, -0.001 nA | 0.88, 0.48, 0.13 nA |

The bias starts at both crossings. The vmid switch has little gate drive at mid-rail at
slow-cold, so its NMOS is 16 um wide, and the filter settles within 1 % of vmid inside the
logic's 1 us hold (see the note on the filter's hold lines). With the earlier 2 um NMOS it took
3.67 us at slow-cold.

## pfd and cp (pfdcp block testbench)

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| Reset delay, dn rising to reset rising | 512 ps | 525 ps |
| Up pulse, ref and fb aligned | 725 ps | 673 ps |
| Pump current, fb 1 ns late and 1 ns early | 77.6 uA, -77.8 uA | 201.3 uA, -189.6 uA |
| Off leakage at vctrl 0.3, 0.6, 0.9 V | 0.0006, 0.0001, -0.0002 nA | 1.03, 0.63, -0.04 nA |

Both work at the crossings. The pump current follows the bias current (0.6 to 1.6 times over the
crossings). Up and down currents agree within 6 % at both crossings since the pump steers its
current while idle and its PMOS diode sees the up switch's drop (see the note on the pump's off
leakage). Before that the up current was 17 to 22 % below the down current.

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
cycles in each of 2 periods after rst. The cmldiv2 mirror diode is 0.3 um, as in the schematic.

| Figure | slow-cold | fast-hot-low |
|---|---|---|
| ib taken by cmldiv2, its pin | 29.0 uA, 0.90 V | 61.2 uA, 0.90 V |
| cmldiv2 at 6.9, 7.5 and 8.1 GHz | divides | latches stay balanced, no division |
| divmux output at 7.5 GHz | 0.41 to 0.70 V, no CMOS clock | 0.55 to 0.62 V (no input) |
| tspc15 alone, highest clock divided | 5 GHz (5.5 GHz fails) | 6 GHz or more |
| tspc15 from the 17 wrong states | 17 recovered | 17 recovered |
| tspc8 alone, cycles per period | 8 | 8 |

The chain does not divide at either crossing. At slow-cold divmux gives no CMOS clock (see the
note on divmux at slow-cold). At fast-hot-low the clock switches of cmldiv2 rest near 0.9 V with
thresholds near 0.3 V, so both stay on and the latches stay balanced. A wider mirror diode makes
cmldiv2 divide at fast-hot-low but loses slow-cold and ss_hot (see the note on the cmldiv2 mirror
input). tspc15 and tspc8 alone divide at both crossings; the fast-hot-low figures of tspc15 and
tspc8 come from a run with a 0.45 um diode in cmldiv2, which those parts of the testbench do not
use.

### Shared clock tail in cmldiv2

cmldiv2 was also run with the sources of its four clock switches joined at one tail NMOS whose
gate is the ib diode (17 MOS devices), so the clock pair steers a mirrored current instead of
resting as two switches biased on. The runs used a chain-only deck taken from this testbench
(schematic, real bias block, one tank frequency a run). None of these changes is in the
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

At the corners, with the 0.3 um diode, the testbench passes at tt, ss_hot and ff_cold: the chain divides
at 6.9, 7.5 and 8.1 GHz, tspc15 alone divides up to 6.5 GHz (tt), 4.5 GHz (ss_hot, 5 GHz
fails) and 6 GHz or more (ff_cold), all 17 wrong states are left, and tspc8 counts 8. divmux and tspc15 take 1.01 mW at tt,
1.06 mW at ss_hot and 1.20 mW at ff_cold.

### With the present divmux

divmux now converts with two resistor-loaded gain stages, and the fbdiv block testbench drives the
chain with the oscillator's swing at each corner and outbuf's swing on the unselected pair. The
chain divides at slow-cold at 6.9, 7.5 and 8.1 GHz. At fast-hot-low it divides at 7.5 and
8.1 GHz, but at 6.9 GHz cmldiv2's latches stay balanced. See divmux: a clock that tspc15 counts at
every corner.

## Attempts

The attempts ran in a chain-only deck taken from the fbdiv block testbench (schematic, real bias
block, one tank frequency a run, /tmp/runs/chain) unless the block testbench is named. None of
them is in the schematic.

1. The 8 um shared tail with the present divmux, rerun: cmldiv2 divides at fast-hot-low, ss_hot
   and slow-cold at 7.5 GHz, but the tail sits at 0.15 V and the latch outputs swing only 0.88 to
   1.00 V at ss_hot, so divmux gives no CMOS clock at ss_hot or slow-cold.
2. A 1 um mirror diode with the present divmux: cmldiv2 divides at slow-cold, ss_hot and
   fast-hot-low (latch outputs 0.73 to 1.05 V at ss_hot) and takes 54.6 uA at ss_hot with its pin
   at 0.75 V, and the chain divides at fast-hot-low. divmux fails at slow-cold (output 0.40 to
   0.71 V) and at ss_hot (7.5 and 8.1 GHz).
3. The 1 um diode with the split-bias divmux with a push-pull stage (attempt 7 in the note on
   divmux at slow-cold): the fbdiv block testbench passes at slow-cold, fast-hot-low, tt and
   ss_hot, with `option rshunt=1e10` added because its operating point at slow-cold otherwise
   failed on the bias block for some netlist orders (runs /tmp/runs/chain/fb_CORNER, figures
   below). ff_cold was not run. The input capacitance of cmldiv2 moves from 12.32 fF to 12.33 fF
   a side (small-signal deck of cmldiv2 alone at tt, 7.5 GHz, 46 and 48.2 uA). The loop bench at
   ss_hot then stopped before its first transient, because the operating point of the whole
   transistor deck does not converge (/tmp/runs/chain/loop_ss_hot). Not kept.

| Attempt 3, fbdiv block testbench | slow-cold | fast-hot-low | tt | ss_hot |
|---|---|---|---|---|
| Chain at 6.9, 7.5 and 8.1 GHz | divides | divides | divides | divides |
| ib taken by cmldiv2, of the bias output | 30.2 of 30.9 uA | 76.6 of 78.7 uA | 48.3 of 49.0 uA | 54.6 of 56.5 uA |
| cmldiv2 ib pin | 0.73 V | 0.68 V | 0.70 V | 0.75 V |
| divmux output at 7.5 GHz | -0.04 to 1.23 V | -0.03 to 1.20 V | -0.04 to 1.29 V | -0.03 to 1.21 V |
| cmldiv2 supply at 7.5 GHz | 0.92 mA | 1.40 mA | 1.21 mA | 1.06 mA |
| divmux and tspc15 at 7.5 GHz | 0.96 mW | 1.71 mW | 1.44 mW | 1.28 mW |
| tspc15 alone, highest clock divided | 5 GHz | 6 GHz or more | 6 GHz or more | 4.5 GHz |
| tspc15 from the 17 wrong states, tspc8 | 17, 8 | 17, 8 | 17, 8 | 17, 8 |

The 1 um diode lowers the rest bias of the clock switches, so they turn off for part of each
cycle at fast-hot-low and the latches divide there, and it leaves the bias output enough headroom
for cmldiv2 to take 97 % or more of its current. It only works with a divmux that converts about
0.3 V a side, and the one found so far breaks the operating point of the whole deck.
