# Closing the loop block by block

The loop was first closed with every leaf as its behavioural stand-in (`spice/behavioural.sp`), and
the leaves were then swapped to their transistor netlists one group at a time with
`python3 -m lepod.loopbench --transistors LIST`. Each line below is one run of the loop bench at tt,
started 15 to 20 ps from the lock point. Figures come from the stand-ins or from the schematic, as
the first column says.

| Leaves on transistors | What the swap changed | locked, start distance, last-10 span | CPU |
|---|---|---|---|
| none (stand-ins only) | The loop model and the stand-in loop agree within 6 % of the step. The lock point lies 20 ps before the oscillator crossing, set by the sampling delay. | 1, 15.2 ps, 0.19 ps | 29 s |
| outbuf | The core current rose from 1.2 to 4.5 mA. The loop did not move. | 1, 15.2 ps, 0.19 ps | 64 s |
| outbuf, vcobuf, spdiv | The divider divides in the loop (15 divider cycles in every reference cycle) with ct at 0.635 V peak and vcobuf at 4.27 mA. The loop did not move, because the oscillator stand-in is an ideal source. | 1, 15.2 ps, 0.20 ps | 132 s |
| outbuf, vco | The transistor oscillator runs about 70 MHz below its block bench in each band, because its bench had heavier estimated loads than the stand-ins. The lock point landed at 0.71 V, on the flat end of the tuning curve, and the loop slipped cycles (see the note on flat tuning). | 0, 0.6 ps, 44 ps | 1187 s |
| every leaf | The whole transistor loop locked at tt on the third attempt (see the notes on lock attempts); the first two failed on the start placement and on the preset frequency. | 1, 50.2 ps, 0.593 ps | 3365 s |
