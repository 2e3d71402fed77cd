# Pulser pulse width

## What failed

The first pulser set the gate pulse by a 50 uA ramp on a 22 fF MIM against an inverter's
threshold. On the real bias block, whose current is 49 uA at tt, 30.9 uA at slow-cold and
78.7 uA at fast-hot-low, the pulse was 0.765 ns at slow-cold and 0.173 ns at fast-hot-low against
0.4 ns plus or minus 15 %. Block benches with an ideal 50 uA had hidden this.

## Cause

The width followed the bias current one for one, and the inverter threshold and the gate delays
at both ends moved with the process corner on top.

## Fix

Two ramps, each charged by ib/2 from the pulser's own mirror, are released together at the
sampling edge. One threshold, vt, is ib/4 in a 22 kOhm rppd (Rthresh). Two equal comparators
(PMOS pairs with mirror loads, 2 ib each) flag when each ramp passes vt, and the pulse runs from
the first flag to the second. The width is the difference of the two ramp capacitances times
Rthresh times the current ratio, so the bias current drops out, and the two comparators' delays
cancel because both cross the same vt at nearly the same slope. Each comparator output goes
through an equal inverter before the NOR, so the slow comparator edges meet equal thresholds.

The ramp capacitors are PMOS gates in inversion (Mcramp1, Mcramp2), not MIMs. At the corners a
MIM moves in the same direction as rppd, so their product spreads by about minus 20 % and plus
23 %, while a gate capacitance moves against rppd:

| Corner | rppd, 40 um by 0.5 um | cap_cmim, 10 um square | PMOS gate, 10 um square |
|---|---|---|---|
| tt | 20.45 kOhm | 151.6 fF | 1221 fF |
| ss_hot | 22.93 kOhm | 166.7 fF | 1166 fF |
| ff_cold | 18.25 kOhm | 136.6 fF | 1272 fF |
| slow-cold | 22.28 kOhm | 166.6 fF | 1203 fF |
| fast-hot-low | 18.78 kOhm | 136.7 fF | 1235 fF |

The figures come from op and ac runs of single kit devices at each corner header. With the gate
capacitance the R times C term spreads by about plus and minus 9 %. A TSPC stage now divides r2
by 2 for clk125 in place of the kit flip-flop, and the pulser holds 64 MOS devices (79 before).

| Corner (schematic, pulser alone, ideal ib at the bias block's current) | ib | Pulse width | Pulse start after clks falls |
|---|---|---|---|
| tt | 49 uA | 0.395 ns | 1.00 ns |
| ss_hot | 56.5 uA | 0.413 ns | 1.12 ns |
| ff_cold | 46.6 uA | 0.375 ns | 0.92 ns |
| slow-cold | 30.9 uA | 0.452 ns | 1.20 ns |
| fast-hot-low | 78.7 uA | 0.342 ns | 0.89 ns |

The pulse ends at most 1.65 ns after the sampling edge, inside the 2 ns hold phase. The
crossings sit near the edge of the plus and minus 15 % band (0.34 to 0.46 ns), mostly because the
comparators' delay still moves with the current and the temperature.

On the real bias block, in the pd bench (schematic), the mean width over the sweep's cycles was
0.395 ns at tt, 0.414 ns at ss_hot, 0.373 ns at ff_cold, 0.452 ns at slow-cold and 0.345 ns at
fast-hot-low, starting 0.89 to 1.19 ns after the sampling edge.
