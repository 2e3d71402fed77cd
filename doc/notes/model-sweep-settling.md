# Model bench band sweep read a low Kvco

The model bench first swept each band by stepping vctrl every 1.5 ns within one run. With the
varactors coupled through MIMs and an RC of about 2 ns at their control node, the varactor
voltage had not settled in 1.5 ns, so the sweep read 97 MHz/V from vlo to vhi at tt where the
oscillator bench reads about 370 MHz/V, and the model chose a band 1 % off and its lock vctrl at
0.72 V (model bench by hand on the joined blocks, tt).

Each band and control level now runs from its own operating point, so nothing has to settle
after a step. The sweep then read 371 MHz/V at tt, and the model's band, lock vctrl and gm code
follow from it. The sweep's tanks are started by short current pulses instead of an offset
`.ic`, which stops the first time step at ff_cold with these varactors.
