# Phase-frequency detector from two dynamic flip-flops

## What failed

The first detector used two kit flip-flops with reset (sg13g2_dfrbp_1) and a NAND with three
inverters for the reset delay, 84 MOS devices in all. It toggles at 250 MHz in every transistor
run of the loop although the pump is off in lock, so it was among the devices that set the CPU
time of the whole loop (see the note on the loop's CPU time).

## Design

Each side is a dynamic flip-flop with its D input tied high, 9 devices. While its clock (ref or
fb) is low, the arming node (upset, dnset) is charged, and the rising clock edge then pulls the
inverted output (upb, dnb) low, so up or dn rises. A weak keeper holds upb high while up is low.
Reset discharges the arming node, which restores upb through Mupy1, and the arming node stays low
until the clock falls, so a reset during the high phase cannot set the output again.

The reset is a NOR of upb and dnb (both outputs high), three inverters of L = 0.5 um for the delay,
and a NAND with en, so en = 0 holds reset high and both outputs low. The block holds 32 MOS
devices.

| Figure | tt | ss_hot | ff_cold | slow-cold | fast-hot-low |
|---|---|---|---|---|---|
| Reset delay, dn rising to reset rising | 465 ps | 688 ps | 332 ps | 512 ps | 525 ps |
| Up pulse width, ref and fb aligned | 624 ps | 915 ps | 445 ps | 725 ps | 673 ps |

Source: schematic, pfdcp block testbench, with the charge pump and the real bias block. The
delay keeps more than twice the 150 ps that the plan asks at ff_cold.
