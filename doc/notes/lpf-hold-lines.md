# Loop filter: one-hot hold lines

## Design

The filter (2.7 kOhm in series with 60 pF, 3 pF across) is held by three one-hot lines, so the
block needs no decode. All lines low leaves vctrl free, which is the state in lock.

| Line high | vctrl held to | Switch |
|---|---|---|
| hold2 | vmid | transmission gate, NMOS 2 um and PMOS 4 um, L 0.2 um |
| hold1 | vlo | NMOS 2 um, L 0.2 um, with over 0.8 V of gate drive at vlo |
| hold0 | vhi | PMOS 4 um, L 0.2 um, with over 0.8 V of gate drive at vhi |

No more than one line may be high. The lines drive two inverters and four switches, 8 MOS devices
in place of 28 for the old decode of hold1 and hold0. L = 0.2 um keeps the off leakage of the
switches low while vctrl is free.

## Results

The bias block testbench holds a discharged filter to vmid from 12 us, then to vlo for 1.5 us
and to vhi for 1.5 us (schematic, the real bias block).

| Corner | 99 % of vmid after | Error after 2 us at vmid | 1.5 us at vlo | 1.5 us at vhi |
|---|---|---|---|---|
| tt | 1.21 us | -1.0 mV | 0.2 mV | -2.0 mV |
| ss_hot | 1.74 us | -4.8 mV | 1.1 mV | -7.0 mV |
| ff_cold | 0.83 us | -0.1 mV | 0.04 mV | -0.4 mV |
| slow-cold | 3.67 us | -13.1 mV | 0.6 mV | -5.9 mV |
| fast-hot-low | 0.93 us | -0.2 mV | 0.1 mV | -0.8 mV |

At slow-cold both devices of the vmid switch have little gate drive at mid-rail, so the filter
takes 3.7 us to come within 1 % of vmid. Doubling the switch widths shortened the settling at
ss_hot from 3.6 us to 1.7 us but did not change it at slow-cold.
