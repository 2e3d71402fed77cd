# Oscillator: varactor loss flattened the tuning curve

## What failed

The first varactor was one sg13_lv_nmos (rfmode=1) per side, 36 um wide with L = 1 um. In band 15 at tt the frequency went 8.309, 8.299, 8.298, 8.309 and 8.322 GHz for vctrl 0.3 to 0.9 V in 0.15 V steps, so the fine range was under 0.3 band steps and not monotonic. The differential amplitude fell from 1.12 V at vctrl 0.9 V to 0.93 V at 0.3 V (trial netlist of the vco core with ideal bit inverters, transient at tt).

## Cause

With rfmode=1 the kit model adds gate and bulk resistance and non-quasi-static channel charge. An AC run of a 10 um by 1 um device at 7.5 GHz gave a Q of 1.3 to 2.2 over the whole gate range (same trial, small-signal at tt). The capacitance that the channel adds in inversion came with so much loss that the falling amplitude cancelled it. The bulk resistance of the model grows with the number of fingers per device and falls with width (rbulko = 0.002 ng/w), so one wide device with many fingers is also lossy. A single 100 um, 20-finger device at L = 0.2 um tuned about half as far as the same width split into separate devices.

## Fix

Each side now has ten separate devices of 10 um, L = 0.2 um and two fingers. Their small-signal Q at 7.5 GHz is 12 to 25 and their capacitance ratio is about 2.6. The fine range is 2.07 to 2.22 band steps at tt (schematic, vco bench at tt). The twenty model instances make each transient run about 5.5 s, so the full bench takes about 5.5 minutes a corner. Keep the varactor split when you change its size, because merging the devices costs tuning range in this model.

With the real loads on the tank, the varactor became four devices of 30 um per side (L = 0.2 um, two fingers), to cut the model instances from twenty to eight. A single-device AC run at 7.5 GHz with the gate at 0.66 V and vctrl at 0.6 V puts 60 to 75 Ohm in series with each device whatever its width, so Q falls as a device widens: 25 at 10 um, 16 at 20 um and 8 at 40 um (trial netlist, small-signal at tt). At 30 um the loss is still small against the coil, and the fine range is 2.12 band steps at tt and 1.46 at ss_hot (schematic, vco bench). Wider devices, or fewer than four per side, will start to cost tuning range again.
