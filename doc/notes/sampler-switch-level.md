# Sampler switch level

## What failed

Transmission gates straight on the tank did not give a usable sampler. At the 0.6 V tank level both devices of a
gate are close to threshold (the NMOS also carries body effect), so a gate of 4 um NMOS and 8 um PMOS measures
about 1.2 kOhm. Widening it to 24 um and 24 um still left the track pole near 9 GHz, and the tank then saw about
108 fF and 1.6 mS per side, mostly junction capacitance and the loss of a series RC near its corner. These figures
come from the schematic, in an ac run of the switch pair alone at tt.

## Cause

A 1.2 V supply leaves no overdrive for either device at mid-rail. A wider switch lowers the resistance but adds
junction capacitance on both sides in the same proportion, so the track pole stops improving while the tank load
keeps growing.

## Fix

The switch side is moved to 0.2 V. Each tank side couples through a 150 fF MIM (`Ccouplep`, `Ccouplen`) to a node
biased at vdd/6 through 20 kOhm, and plain NMOS switches of 8 um sample from that node with 1 V of gate drive. The
main and dummy switches share the coupling node, so the node always sees exactly one hold capacitor. The price is
an attenuation of the sampled swing to about 0.76 and a gmcell input level of 0.2 V, which the gmcell PMOS pair
takes with headroom to spare.

| Figure (schematic, pd block bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| track pole | 29.9 GHz | 20.5 GHz | 38.8 GHz |
| tank load, clks = 1 | 41.5 fF, 0.36 mS | 41.9 fF, 0.49 mS | 40.2 fF, 0.28 mS |
| tank load, clks = 0 | 41.2 fF, 0.33 mS | 42.4 fF, 0.48 mS | 39.2 fF, 0.24 mS |
| difference | 0.22 fF | -0.56 fF | 1.01 fF |

## Dummy retuned on the degenerated gm cell

The dummy capacitors were once larger than the hold capacitors by the gm cell's input
capacitance. A MIM and a gate capacitance move apart over the corners, so the tank load changed
by -0.56 fF at ss_hot and 1.01 fF at ff_cold. The dummy side now holds the same 25 fF MIM as the
hold side plus a PMOS gate replica of the gm cell's input pair (`Mgatep`, `Mgaten`, 4.7 um by
0.26 um, source and drain on vdd) and a 4.54 um square MIM in place of the old 4.75 um one. Wire
estimates and leakers are equal on both sides.

| Tank load per side at 7.5 GHz (schematic, sampler and gm cell, ac) | tt | ss_hot | ff_cold | slow-cold | fast-hot-low |
|---|---|---|---|---|---|
| clks = 1 (main tracks) | 49.32 fF | 49.57 fF | 47.67 fF | 50.34 fF | 46.65 fF |
| clks = 0 (dummy tracks) | 49.32 fF | 49.47 fF | 47.57 fF | 50.50 fF | 46.20 fF |
| difference | 0.00 fF | 0.10 fF | 0.10 fF | -0.16 fF | 0.46 fF |

The ac runs hold the floating hold or dummy node at vbias through 1 MOhm in the bench, as in
operation, where each node is refreshed in every cycle. The loss is about 50 uS higher with the
dummy tracking (424 against 372 uS at tt), which the replica's channel adds. If the gm cell's
input pair changes size, you must retune the replica and the dummy MIM with the same ac run.

## Trial with a 60 fF coupling capacitor

At 150 fF the held input was not a linear function of the sampling phase: at tt its slope was
40 mV/ps at the zero and 10 % below the line by 6.4 to 7.1 ps on the side where the falling hold
node goes below 0 V (detector transient on an ideal 7.5 GHz tank, schematic). A trial
schematic with 60 fF coupling capacitors (6.32 um square) gave the switches a smaller share of the swing. In
the same transient the held slope is 23.9 mV/ps and the held input stays within 10 % of linear
to 12.2 ps on that side. The tank load tables above were measured with 150 fF and were not run
again. The oscillator at vctrl 0.6 V in band 8 rose from 7.524 to 7.548 GHz at tt (open-loop runs
of the pd bench before and after, schematic).

Each sample also keeps a few per cent of the one before. At the start of the track phase the
hold capacitor shares its charge with the coupling node, which recovers through Rfeedp and
Rfeedn with a time constant of about 2 ns, as long as the track phase. A pd bench that runs its cycles in rising order of offset avoids that carry, and was
used for the trial. The trial is not in the schematic, because the gm cell change made with it
failed at ss_hot (see the note on the gm cell's offset).
