# Oscillator: slow settling after start-up

## What failed

At a fixed vctrl the oscillator's frequency kept moving for tens of ns after start-up. In a 40 ns run of the first-cut oscillator at tt (band 8, vctrl 0.6 V, real loads, 2 ps steps, schematic) the frequency over 2 ns windows rose by 1.8 MHz to a peak at 11 ns and then fell by 10.4 MHz until the end of the run, still falling by about 0.5 MHz every 2 ns. The settling figure that the loop needs is 0.5 MHz from 10 ns on.

## Cause

The slow part follows the gate bias of vcobuf's input devices. Both gates are coupled from the tank through 600 fF MIMs and biased through 21 kOhm rppd resistors (R4 to R7), so each gate node holds its charge for about 20 ns. When the tank starts to swing, the nonlinear gate capacitance moves the mean gate level away from its bias, and the resistor then restores it with that time constant. In the same run the mean level of M8's gate (g1) rose from 0.788 V at 3 ns to 0.932 V at 39 ns and M10's gate (gp) from 0.512 V to 0.640 V, while the oscillator's own nodes (tail gate, tail, vctrl) stayed within 1 mV. The buffer's current, its input capacitance and the divider's swing at ct (0.41 V rising to 0.52 V and falling to 0.44 V peak) move with these levels, and the tank frequency moves with them.

The oscillator's own varactor gates are coupled in the same way, so their bias resistors were chosen for a time constant of about 2.5 ns (see Oscillator: varactor bias that tracks the threshold).

## Fix

The cause lies in vcobuf. Its gate bias resistors need a time constant of about 2 ns or less (about 2 kOhm with the present MIMs), or a lower-impedance bias. The vco bench prints settle_mhz at every corner, so the fix can be judged there.
