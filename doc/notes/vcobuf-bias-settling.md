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

## Attempts

1. A 40 ns run of the vco bench circuit at tt (band 8, vctrl 0.6 V, 2.5 ps steps, schematic, every node saved, deck by hand under /tmp/runs/vcobuf/diag_tt) was read as mean levels over 2 ns windows. The frequency still rose by 0.16 to 0.19 MHz/ns at the end of the run, so the settling figure at 10 ns follows a time constant far above 40 ns. The node that moves with it is the oscillator's varactor gate bias (vgate in the oscillator, with gvp and gvn), which fell from 1.0136 V at 7 ns to 0.9994 V at 39 ns and was still falling by 0.35 mV/ns. Its replica drives about 3.6 pF (C10, C11, C12 and the varactor gates) from about 8 kOhm (R12 and R13 in parallel, with M44 and R11), a time constant of about 30 ns. A change of the tank's common level at start-up is coupled onto these gates and then recovers at that rate. With vgate held by an ideal 1.0 V source in the same deck, the frequency was within 0.01 MHz of its final value from 25 ns on, and the window at 11 ns was 1.77 MHz off.

   The rest of that error settled with about 3.6 ns. In vcobuf, vbn (the gate bias of M8 and of its dummy) took about 5 ns, because both gates charge through their 2 kOhm resistors and the 1.6 kOhm divider in series. With vbn also held by an ideal source, the window at 11 ns was 1.09 MHz off. R2 and R3 are now twice as wide (0.8 kOhm at vbn, 0.24 mA), and the switch M6 that feeds them is 8 um instead of 4 um so that vcas keeps its level. With the wider resistors (C8 at 10.1 um, M6 at 4 um) the window at 11 ns was 1.46 MHz off with vgate held. The rest follows the oscillator's own vtune (about 4 ns) and the off plates of band bit 3 (about 8 ns).

   In the vco bench with the wider resistors (M6 still 4 um, C8 at 9.7 um), settle_mhz is 0.298 MHz at ss_hot (run /tmp/runs/vcobuf/vco_ss_hot), against 0.43 MHz before.

The slow node at tt and ff_cold lies in the oscillator. Its varactor gate bias needs an output impedance about ten times lower (for example R11 to R13 one tenth and M44 ten times wider, about 0.4 mA), or a follower, to settle within about 3 ns. That change lies outside vcobuf, and it has been neither made nor simulated.
