# Operating point of the loop deck failed at ff_cold

The loop bench's timed slice at ff_cold stopped before its transient: ngspice's operating point
failed in direct iteration, in gmin stepping, in source stepping and in its transient start
("timestep too small"), although the open-loop decks of the same corner had converged (loop
bench in a signoff run, schematic).

Likely cause: the deck holds nodes that only a capacitor or an off switch reaches at DC (hold
capacitors, MIM-coupled gates, bank plates), so the Jacobian is close to singular wherever a
device sits near its threshold. The same closed-loop deck had converged with vctrl preset to
0.4717 V and failed at 0.485 V.

Fix: the deck shunts every node to ground with 10 GOhm (`rshunt`). The operating point then
converges by dynamic gmin stepping. The shunts leak tens of pA, far below every current in the
loop (the gm cell's pulses are microamperes).
