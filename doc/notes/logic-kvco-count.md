# Kvco count at low oscillator gain

The Kvco count times cnt edges to 4 ns, on both edges of clk125. Replaying the Kvco windows on ideal
edges (16 pairs 64 edges apart, every starting phase, band offsets up to 40 MHz) gives a worst error
of 14.3 % at 150 MHz/V, 18 % at 120 MHz/V and 27 % at 85 MHz/V, the gain that the first-cut oscillator
showed at slow-cold. Longer or more evenly split windows of 80 edges did no better at these gains.

Timing the edges to 2 ns needs ref, or a clock of the same rate, at the logic, which is not one of its
ports. Until then gm is set within one code where Kvco is below about 150 MHz/V.
