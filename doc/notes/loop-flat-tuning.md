# Loop slipped cycles on the flat end of the tuning curve

With the oscillator on transistors and the detector still on stand-ins, the loop at tt slipped a
cycle about every 130 ns and never locked (run at tt, band 6, start 5 ps from the crossing,
schematic). The phase error ramped by about 2.4 ps in every reference cycle while vctrl swung
between 0.69 and 0.72 V.

Cause: the lock point was interpolated from two open-loop points at 0.5 and 0.7 V and landed at
0.71 V. Above about 0.7 V the inversion-mode varactor is nearly depleted and the oscillator gain
falls to a fraction of its mid-range value, so the loop had almost no gain left where it had to
hold lock. The straight line through the two points hid this.

Fix: the loop bench measures the gain at 0.4 and 0.6 V and accepts a band only when its lock point
lies between 0.35 and 0.65 V, stepping the band otherwise.
