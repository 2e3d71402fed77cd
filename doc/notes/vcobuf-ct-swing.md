# vcobuf: ct swing below 0.6 V

## What failed

The plan asks for at least 0.6 V peak at ct at every corner and at slow-cold. With the gate-biased spdiv, vcobuf gives about 0.42 to 0.49 V peak while the divider runs (divider bench, schematic, see the crossing note and the results table of the divider bench).

## Cause

The 0.6 V figure was set for a pair whose gates sat at 0 V DC, which conducts only once ct exceeds its threshold. The present pair conducts from a lower ct swing because its gates sit at vlo, and it clamps ct at about the swing at which it draws the buffer's power. ct is then set by the buffer's real power and the pair's loading, not by the buffer's drive alone. Candidate runs showed the trade directly: a narrower pair (26 um) raised ct to 0.53 V at tt but stopped dividing at slow-cold, and a pair with its gates at 0 V held 0.58 to 0.62 V at ct but did not divide at slow-cold. Tuning the ct coil from 0.6 to 1.3 nH moved ct by less than 0.09 V at tt, so the L match is not the limit.

## Status

The divider starts with a margin of at least 1.5 at the ct swing that vcobuf really gives at every corner and crossing run so far, which is what the ct swing was meant to secure. The shortfall is not the 5 mA budget: at ss_hot the diode-biased PMOS M10 takes one Vsg from the top of the stack, so the cascode M9 sits in triode (Vds 0.115 V against a Vdsat of 0.24 V) and the stack loses 28 % of its set current (corner review, finding 44). Taking that Vsg out of the DC stack comes first.

## Attempts

1. The neutralizing MIM C8 (see Oscillator: pull of the state changes after hand-off) and the stiffer gate bias were checked for their effect on ct in the divider bench at ss_hot, the corner with the least buffer current (schematic, run /tmp/runs/vcobuf/divider_ss_hot). ct fell from 0.457 to 0.426 V peak while vcobuf's current rose from 3.52 to 3.71 mA. C8 loads x with the part of its swing that gpd does not follow, which detunes the L match of C5 and the ct coil. Code 3 still divides from 6.879 to 7.810 GHz (6.841 to 7.859 GHz before) and starts with 1.5 times the tank's loss added. The isolation fix therefore does not raise ct, and it costs about 0.03 V of it.
