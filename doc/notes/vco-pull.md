# Oscillator: pull of the state changes after hand-off

The vco bench measures each state change that the logic makes after hand-off as the difference between two 30 ns runs of the same deck at the band and vctrl that give 7.5 GHz, over their last 6 ns. Every figure below is from the schematic, vco bench at the corner named, with the real bias block.

| State change | tt | ss_hot | ff_cold | Allowed |
|---|---|---|---|---|
| divider stops (trim 3 to 7 at tt, 7 to 0 at ff_cold) | -9.55 MHz | not measured | +5.65 MHz | 0.15 MHz |
| gm cell enabled | -2.00 MHz | -1.86 MHz | -2.10 MHz | 0.15 MHz |
| sel 0 to 1 | +0.117 MHz | +0.015 MHz | +0.138 MHz | 0.15 MHz |

cmldiv2 stays on in every run, as the plan requires.

## Divider stopping

When the divider stops dividing, the centre tap's load on vcobuf changes. The likely path back to the tank is the gate-drain capacitance of the buffer's uncascoded PMOS (the hazard named in vcobuf: centre-tap drive headroom), which has not been traced. The pull is 40 to 60 times what a state change may cost, so the trim search as planned would throw the loop out of lock. The fix belongs to vcobuf's reverse isolation. At ss_hot the divider does not divide at trim 2 (0.01 V between dp and dn), so there is no dividing state to compare and the bench fails there.

## gm cell enable

The pull of about 2 MHz appears with vctrl held by an ideal source and an ideal supply, so it comes through the bias block, whose mirror line feeds the gm cell and the oscillator's tail alike. Which device carries it has not been traced.

## sel

The sel change moves the oscillator by up to 0.138 MHz (ff_cold), inside the 0.15 MHz allowed with little margin.

## Attempts

1. The path of the divider's pull was traced in 30 ns runs of the vco bench circuit at ss_hot (band 8, vctrl 0.6 V, trim 2 kicked against trim 7 unkicked, 2.5 ps steps, schematic, decks by hand under /tmp/runs/vcobuf). Stopping the divider pulled the oscillator by +2.89 MHz. The mean levels of the bias block's outputs moved by less than 3 mV, while the swing at vcobuf's drain node x rose from 0.354 to 0.368 V peak and ct fell from 0.472 to 0.440 V peak. The pull therefore comes through the gate-drain capacitance of M10, whose Miller charge reaches tp through C4 and changes with x. A MIM from x to the gate of the dummy PMOS (gpd) injects the same charge into tn, so that it is common to both tank sides and leaves the tank's differential capacitance alone. With 120 fF the pull fell to +0.68 MHz, with 160 fF to -0.12 MHz, and with 153 fF (10.1 um square) and the stiffer gate bias of vcobuf (see vcobuf: slow self-bias after start) to -0.20 MHz. With 9.7 um square (about 140 fF) the vco bench at ss_hot gave a pull of +0.028 MHz for a stopped divider, against 2.2 MHz before, and +0.055 MHz for sel (band 7, vctrl 0.568 V, run /tmp/runs/vcobuf/vco_ss_hot). The switch that drives vcobuf's cascode gate (M6) was then widened from 4 to 8 um, because the stiffer gate bias had pulled vcas down by 55 mV. That moved the pull at band 7 and vctrl 0.568 V to +0.129 MHz (deck by hand, ss_hot), so C8 is now 9.9 um square (about 147 fF), which by the slope of the runs above should bring it to about 0. The vco bench was not rerun on that last change. The loop bench at ff_cold with the committed vcobuf locked, with a model agreement of 29.3 % and ct at 0.424 V peak in its transistor run (run /tmp/runs/vcobuf/loop_ff_cold). At tt and ff_cold the far trim code still divides, so the bench has no stopped state to measure there.

The neutralizing MIM matches a MOS capacitance, so its balance moves with the process. The pull moves by about 0.02 MHz per fF of C8, and between band 8 at 0.6 V and band 7 at 0.568 V it differed by about 0.1 MHz at ss_hot, so the null holds to within the 0.15 MHz allowed only about that operating point. It was not measured at the other corners, where no trim code stops the divider.
