# vcobuf: slow self-bias after start

## What failed

At a fixed vctrl, the oscillator moved by several MHz over the first tens of ns after start. In a run of the oscillator at band 8 on vmid from the bias block, with vcobuf, the ct coil, the divider coil (2.4 nH in both runs), spdiv, outbuf, the serializer load, the sampler and cmldiv2 attached (tt, schematic, 48 ns, frequency over 2 ns windows, 1.3 ps steps), the first vcobuf gave:

| Time after start (ns) | 2 | 6 | 10 | 14 | 20 | 28 | 44 |
|---|---|---|---|---|---|---|---|
| First vcobuf (GHz) | 7.54982 | 7.55152 | 7.55349 | 7.55400 | 7.55267 | 7.54981 | 7.54588 |
| Faster bias (GHz) | 7.56864 | 7.55964 | 7.55881 | 7.55894 | 7.55929 | 7.55966 | 7.56009 |

## Cause

The gates of M8 and M10 are AC-coupled from the tank through 600 fF MIMs and biased through 21 kOhm, so each gate settles with a time constant of about 12.5 ns. The cascode's gate divider (7.5 and 30 kOhm on 600 fF) adds about 4 ns. While these gates settle, the buffer's input capacitance and its current into ct move, and the tank follows.

## Fix

The gate bias resistors are 2 kOhm (4 um of rppd), and the cascode divider is 2 and 8 kOhm, so every bias node of vcobuf settles in about 1 ns. The divider keeps the same ratio, and the extra 0.1 mA that it draws stays within the buffer's 5 mA. With the faster bias, the frequency moved by 1.3 MHz from 10 ns to 44 ns instead of about 8 MHz (same run).

## Remaining drift

The remaining slow drift of about 1.3 MHz over 34 ns does not come from vcobuf's bias. Its source has not been traced. Candidates are spdiv's gate bias (8 kOhm on the coupling MIM, about 5 ns), the divider's own swing settling as it locks, and the oscillator's own bias and varactor network.
