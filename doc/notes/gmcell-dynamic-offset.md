# gm cell offset and phase range on the real oscillator

## What failed

The pd bench at tt found about -7 fC per pulse at zero held input at code 1, at every vctrl
(pd bench, schematic, tt). With DC held inputs the same gm cell gives under 1 fC. The same run
found the charge linear in the held input within 0.5 % at plus and minus 0.3 V, but linear in
the sampling phase within 10 % only over plus and minus 3.2 ps, so the hold-in at the code
nearest the 4.3 MHz crossover is 0.66 MHz against the 1 MHz aimed for.

At the other corners the offset is -5 to -15 fC (see the note on the detector at the corners and
crossings). At fast-hot-low it also moves with vctrl, from -15.0 fC at 0.3 V to -2.5 fC at
0.9 V, and the gm cell compresses by 14.6 % at 0.3 V of held input.

## Cause

Two effects, seen in the per-cycle data of the tt run.

The offset comes from the output stage. In the bench the held inputs arrive from the track
phase, with a common mode that follows the tank's second harmonic (0.03 to 0.2 V at the lock
phase, against 0.196 V in the block tests). Between pulses the switched source nodes of both
outputs float, and the output devices leak about 1 uA in subthreshold into vctrl from the
PMOS side, and at turn-on the cascode nodes take about 0.4 ns to settle, so the sink's charge
still grows after the pulse ends. A gm cell driven from the recorded hold nodes of that run
reproduced the tail. Both parts depend on the mirror gate levels, which move with the common
mode, so Cbalance, tuned at 0.196 V, no longer cancels them. Subthreshold leakage grows steeply with
temperature and with the drain voltage, which fits the vctrl dependence at fast-hot-low.

The phase range is set by the sampled waveform, not by the gm cell. The held input falls by
53 mV per ps at its zero crossing but by only about 30 mV per ps 5 ps away and 17 mV per ps
15 ps away, because the tank's differential waveform is much steeper at its crossing than a sine
of the same peak (1.03 V). The measured As near the zero is 1.06 V per rad against 0.6 V per
rad on the first loop.

## Fix

Open, listed as gmcell_dynamic_offset and detector_phase_range. Steering each output's
current between vctrl and a rail through a pair of cascodes, so that no internal node swings,
was tried in the gm cell alone: it removed the tail with recorded inputs at tt but lost its
gain at slow-cold and gave offsets of 5 to 18 fC at the hot corners, because the gate levels of
the steering pair came from weak bias nodes. Clamping the switched source nodes to the rails
between pulses cut the gain to a fifth. A steering output with stiff gate levels is the next
step. The phase range needs either a lower sampled slope at the crossing (a smaller coupling
capacitor or hold capacitor ratio) or a gm cell gain that falls with the held input as the
slope does; either moves As, so the loop must be re-centred with it.

## Attempts

1. Steering each output's current between vctrl and a rail through a pair of cascodes, in the gm
   cell alone on recorded hold nodes (described under Fix). It lost its gain at slow-cold and
   gave offsets of 5 to 18 fC at the hot corners.
2. Clamping the switched source nodes to the rails between pulses (described under Fix). It cut
   the gain to a fifth.
3. The offset traced to the charge window, and the sampled phase made linear. A transient of the
   sampler, gm cell, pulser and bias block on an ideal 7.5 GHz tank of 0.915 V peak, with the
   reference stepped by 1.5 or 3 ps a cycle (schematic, tt), reproduced the pd bench's -7.5 fC
   at zero held input. The output current settles neither within the window nor within the
   cycle. The sink's turn-off draws about -20 uA for 0.4 ns after the pulse, and the source's
   switched node then relaxes into vctrl at 6 uA falling to about 1.7 uA at the next pulse. Over
   a whole reference cycle the charge at zero held input was +0.3 fC and the charge per held volt
   35 fC/V. The held input was the larger part of the phase nonlinearity. Its slope was
   40 mV/ps at the zero, and on the positive side it fell 10 % below the line by 6.4 to 7.1 ps
   against 11 ps on the negative side, where the hold node that falls drops below 0 V. Three
   changes were tried together in a trial schematic: a 60 fF coupling capacitor in place of 150 fF (a smaller share of
   the swing), clock drivers three times wider with the pulser's divider on its own buffer (see
   the note on the pulser's alternating edge), and output devices and Cbalance 1.75 times wider
   in the gm cell to restore the loop gain. In the same transient the held slope became
   23.9 mV/ps, the charge in the window stayed within 10 % of linear from -17.9 to +11.0 ps, the
   window charge at zero held input was -10.0 fC, the whole-cycle charge +1.1 fC, and the
   whole-cycle charge per held volt 48.2 fC/V. As times charge per volt, and so Kpd, came out at
   0.81 of the old cell's. The pd bench was changed to count each cycle's charge from the middle
   of one track phase to the next, with its own output-level steps bridged. At tt (signoff sim,
   /tmp/runs/detector/pd_tt, schematic) that failed: the sweep's targets landed 4.5 ps late, so
   the gain pairs did not bracket the held zero, and the whole-cycle charges scattered from cycle
   to cycle (-8.6 and +0.9 fC at the same held input for codes 0 and 1). The source's tail
   carries 3 to 7 fC into the next cycle, and a step of the bench's output level puts about
   110 fF times the step into the output. The charge window was restored. In that run the window
   charge at zero held input was about -10 fC at output levels 0.3, 0.6 and 0.9 V alike. Not
   met: the outputs' tails must settle within a few hundred ps of the pulse before the window
   offset can close, and the bench can count whole cycles only with a settling cycle before each
   point. With the three circuit changes the loop bench at tt (signoff sim,
   /tmp/runs/detector/loop_tt, schematic) locked, chose gm code 0 for an estimated 5.79 MHz
   (Kpd 5.11 to 9.31 uA/rad over the codes, sampled share of the swing 0.452), agreed with the
   model within 21.6 % of the start against 20 %, and took 36.9 s of CPU a reference cycle on a
   loaded machine. At ss_hot the pd bench (/tmp/runs/detector/pd_ss_hot) gave -26.4, -11.1 and
   +6.2 fC at vctrl 0.3, 0.6 and 0.9 V and a gm deviation of 45.6 % at 0.3 V held, so the
   wider output stage fails at ss_hot and must not be kept as it is. None of the three changes is in the schematic.
