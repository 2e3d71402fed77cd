# Kvco count at low oscillator gain

The Kvco count timed cnt edges to 4 ns, on both edges of clk125, in windows of 16 pairs 64 edges
apart (80 edges, 2.56 µs a level). Replaying those windows on ideal edges (16 pairs 64 edges apart,
every starting phase, band offsets up to 40 MHz) gave a worst error of 14.3 % at 150 MHz/V, 18 % at
120 MHz/V and 27 % at 85 MHz/V, the gain that the first-cut oscillator showed at slow-cold, against
15 %. Longer or more evenly split windows of 80 edges did no better at these gains.

At 7.5 GHz the cnt period is exactly eight stamps. Near lock every edge then falls at nearly the same
point of the 4 ns grid, and the stamp errors of a window move together instead of averaging out.
Timing the edges to 2 ns needs ref, or a clock of the same rate, at the logic, which is not one of its
ports. Any count on the 4 ns grid learns the fraction only from the slide of the edges across the grid
during the window, so at a given gain the error falls only as the window grows.

The Kvco windows now hold 16 pairs 176 edges apart (192 edges, 6.14 µs a level), and the gm limits
on D scale with them to 360, 510 and 721. The cold start takes 7.2 µs longer.

## Attempts

1. Kvco windows of 16 pairs 176 edges apart. The replay of the windows on ideal edges in the logic
   bench tests (band offsets of ±40 MHz in 50 kHz steps, 48 phases of each window, taken
   independently) reads a worst error of 11.5 % at 85 MHz/V, 8.4 % at 120 MHz/V, 6.1 % at 150 MHz/V
   and 0.6 % at 500 MHz/V. The same replay reads 31.9 % at 85 MHz/V for the former 64-edge lag. The
   logic bench passes every case in Icarus and Verilator, and the new cases kvco_min (85 MHz/V, gm 3)
   and kvco_max (500 MHz/V, gm 0) read Kvco within 0.8 % and 0.13 % over their four starting phases.
   The cold start of the logic_nominal parameters locks in 23.4 µs, against 16.2 µs before
   (lepod.coldstart, model). The model bench at tt, run by hand on the schematic blocks, reads a
   lock time of 23.26 µs against 30 µs, with gm code 1 at 371 MHz/V; it read 16.1 µs before. Met.
