# Loop filter: one-hot hold lines

## Design

The filter (2.7 kOhm in series with 60 pF, 3 pF across) is held by three one-hot lines, so the
block needs no decode. All lines low leaves vctrl free, which is the state in lock.

| Line high | vctrl held to | Switch |
|---|---|---|
| hold2 | vmid | transmission gate, NMOS 16 um and PMOS 4 um, L 0.2 um |
| hold1 | vlo | NMOS 2 um, L 0.2 um, with over 0.8 V of gate drive at vlo |
| hold0 | vhi | PMOS 4 um, L 0.2 um, with over 0.8 V of gate drive at vhi |

No more than one line may be high. The lines drive two inverters and four switches, 8 MOS devices
in place of 28 for the old decode of hold1 and hold0. L = 0.2 um keeps the off leakage of the
switches low while vctrl is free.

## Results

The bias block testbench holds a discharged filter to vmid from 12 us, then to vlo for 1.5 us
and to vhi for 1.5 us (schematic, the real bias block). The logic holds vctrl at vmid for 1 us
(125 cycles of clk125) before the band search starts counting, so the filter must come within
1 % of vmid in 1 us. Three more copies of the filter, with every hold line low, give the off
leakage into vctrl at 0.3, 0.6 and 0.9 V.

| Corner | 99 % of vmid after | Error after 2 us at vmid | 1.5 us at vlo | 1.5 us at vhi | Off leakage at 0.3, 0.6, 0.9 V |
|---|---|---|---|---|---|
| tt | 0.44 us | -0.07 mV | 0.24 mV | -2.0 mV | 0.004, 0.000, -0.005 nA |
| ss_hot | 0.66 us | -0.32 mV | 1.10 mV | -7.0 mV | 0.65, 0.42, 0.19 nA |
| ff_cold | 0.29 us | -0.01 mV | 0.04 mV | -0.4 mV | 0.008, 0.001, -0.010 nA |
| slow-cold | 0.77 us | -0.40 mV | 0.63 mV | -5.9 mV | 0.000, 0.000, -0.001 nA |
| fast-hot-low | 0.36 us | 0.12 mV | 0.14 mV | -0.8 mV | 0.88, 0.48, 0.13 nA |

Source: schematic, bias block testbench at each corner. The vmid tap dips by 131 to 161 mV when
the hold closes and recovers through the ladder.

At mid-rail both devices of the vmid switch have little gate drive at slow-cold, so the NMOS is
made wide. The off leakage comes almost entirely from the PMOS devices (Mmidpassp and Mhipass),
whose leakage grows with width, while a wider NMOS adds little. The PMOS therefore stays at 4 um.
With the earlier 2 um NMOS the filter took 1.21 us at tt, 1.74 us at ss_hot, 0.83 us at ff_cold,
3.67 us at slow-cold and 0.93 us at fast-hot-low, and leaked 0.65 and 0.79 nA at 0.3 V at ss_hot
and fast-hot-low (same testbench).

## Attempts

1. Both devices of the transmission gate scaled together, NMOS and PMOS 4 and 8, 8 and 16, and
   10 and 20 um. At slow-cold the filter settled in 1.52, 1.02 and 0.92 us. A 12 and 24 um pair
   leaked 2.0 nA at ss_hot and 2.8 nA at fast-hot-low at 0.3 V (schematic, bias block
   testbench).
2. The NMOS alone widened to 8, 12, 16 and 20 um with the PMOS kept at 4 um. 16 um settles in
   0.77 us at slow-cold (table above). The leakage at 0.3 V rises from 0.79 to 0.88 nA at
   fast-hot-low and stays at 0.65 nA at ss_hot. This is the schematic.
