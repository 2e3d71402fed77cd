# Oscillator pulled by the gm cell's enable

## What failed

The whole loop at tt started 1.2 ps from its lock point where the bench had aimed for about 11 ps,
and the two runs' transistor run started 3.2 ps away where 6 ps was aimed. Both were placed from
an open-loop run with the gm cell disabled.

Before the first ref edge the two decks differ only in en_gm, and the oscillator ran at
7.50087 GHz with the gm cell disabled and 7.49925 GHz with it enabled, at the same vctrl
(0.5664 V, mean 0.5689 V over 8 to 12 ns in both) and the same band (loop bench at tt, open-loop
and transistor runs). The 1.6 MHz moved the crossings by 2.6 ps over 11 ns and by about 12 ps
over 60 ns. It happens at hand-off, when the gm cell is enabled, and is more than the 0.15 MHz
that a state change after frequency lock may cost.

## Cause

The path runs through the hold nodes, not the bias lines. The first gm cell switched its tail
into the input pair with en, so with en low the pair's sources floated and its gates saw only
overlap and depletion capacitance. Its input capacitance at each hold node was 4.8 fF with en
low and 10.6 fF with en high (ac run of that gm cell alone at 1 GHz, tt, inputs at 0.196 V). In
the track phase the tank sees each hold node through the 150 fF coupling capacitor and the main
switch, so about 3 fF per side came and went with en, which is the size of pull measured. The
dummy capacitors were sized for the enabled cell, so the disabled state also unbalanced the
dummy sampler.

## Fix

The input pair of the degenerated gm cell is biased whatever en, and en only gates the output
switches with the pulse. Its input capacitance is 13.44 fF with en low and with en high (same ac
run on the new cell, schematic, tt). The dummy now carries a gate replica of this input, so
both hold phases load the tank alike.

The pd bench prints the remaining pull as gm_enable_pull_mhz: it compares the oscillator's
frequency over 5 to 8 ns, before any gate pulse, in two runs that differ only in en_gm.

| Corner (pd bench, schematic) | gm_enable_pull_mhz |
|---|---|
| tt | 0.13 |
| ss_hot | -0.01 |
| ff_cold | 0.03 |
| slow-cold | 0.05 |
| fast-hot-low | 0.01 |

Every figure lies within the 0.15 MHz that a state change after frequency lock may cost.
