# Oscillator first cut

The oscillator is an NMOS-PMOS cross-coupled pair on the 0.5 nH osc_coil, with a 5 mA tail mirrored 100:1 from ib, a 4-bit binary bank of MIM pairs with NMOS switches, and four sg13_lv_nmos rfmode varactors per side with the gate on the tank and source and drain on vctrl. A bank bit at 0 switches its capacitor in, so band 0 is the lowest band. The rppd resistors bias the switch plates at the band level, so an open switch sees its plates at vdd and its gate at vss.

## Results

The first sizing used 75 fF of next-stage load estimates per side and put band 7 at 6.92 GHz (vctrl 0.6 V, tt) once the real vcobuf loaded the tank. The core, C1 and the varactor were then resized on the real loads, and the present figures at every corner are in Oscillator: re-centred on its real loads.

## Open points

- Kvco reaches 386 MHz/V at ff_cold, above the 150 to 300 MHz/V planned for the loop, and ff_cold also pulls the whole range down by about 160 MHz at the top (schematic, vco bench with the real loads). Both come from the varactors, which spend more of the cycle in inversion at the fast, cold corner with its higher supply and common mode. The logic measures Kvco and sets gm, so the loop model must be checked with this spread.
- The tank common mode is 0.60 to 0.73 V rather than vdd/2, set by the balance of the pairs.
- The tail mirror gives 75 to 95 % of its ratio (3.74 mA at ss_hot to 4.76 mA at ff_cold), because its drain sits near 0.18 V.
- With vcobuf, the divider and the sampler attached, each 5 ns transient takes about 6 s, so a full bench run takes about 5.5 minutes a corner.
