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
