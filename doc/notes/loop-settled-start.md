# Loop bench: transistor runs judged before the tank had settled

## What failed

The transistor run of the two-run scheme started 12 ns after the operating point, and the spur
bench's loop started at the same point. At tt the transistor run began 5.97 ps from the lock
point and ended 18.13 ps from it, and its judge still read locked, because 30 counts a cycle hold
for any offset under about 8 MHz over ten cycles and the end offset was printed but not judged.
The spur bench's loop ran 4.8 MHz from 7.5 GHz at every corner.

## Cause

The oscillator keeps moving long after the operating point, at a fixed vctrl. A run of the whole
deck at tt with the gm cell held off and the reference running from 2 ns (band 8, vctrl 0.5 V,
2.6 ps steps, schematic, run /work/scratch/diag_tt) gave these mean values over 4 ns windows:

| Time | Frequency | vgate | vtune | Tank swing |
|---|---|---|---|---|
| 12 ns | 7.4635 GHz | 1.0096 V | 0.5062 V | 0.923 V |
| 36 ns | 7.4645 GHz | 0.9988 V | 0.5006 V | 0.921 V |
| 60 ns | 7.4669 GHz | 0.9928 V | 0.5002 V | 0.923 V |
| 100 ns | 7.4693 GHz | 0.9879 V | 0.5003 V | 0.923 V |
| 140 ns | 7.4704 GHz | 0.9858 V | 0.5005 V | 0.927 V |

vctrl, the tail, the bias currents, vcobuf's gate bias, the bank plates and the divider's gate
bias stay within a few mV from 20 ns on. The varactor gate bias vgate falls by 24 mV over 140 ns
with a tail of about 60 to 80 ns, and the frequency rises by 425 MHz/V times that fall, as a rise
of vctrl would move it. The varactors rectify the tank swing that reaches their gates through
C10 and C11, and the shifted mean charge drains through R9, R10 and the threshold replica into
about 3.4 pF. Seeding vgate by .ic does not help, because .ic sets voltages and not the varactors'
charge. The reference pulls the tank by about 2 MHz when it starts, so a stand-in fitted before
the reference ran missed that pull as well.

## Fix

Every transistor run now holds the gm cell off (en_gm low, so the filter holds vctrl) while the
reference runs from 2 ns, and closes the loop at the first reference edge after 100 ns, where the
drift over the next 10 ns at tt is about 0.2 MHz against the 0.5 MHz allowed. The gm cell is
enabled 2 ns before that edge, between two gate pulses. A warm-up run of the same length reads
the frequency, swing and common level just before that edge, with the reference's pull in them,
and the drift over the 10 ns after it, which the loop bench prints as drift_mhz. The stand-in
oscillator of the settling run is fitted to that run.

The faster remedy lies in the oscillator: a vgate source of a tenth of the replica's impedance,
or the PMOS follower of the oscillator settling note, would let the loop close after a few tens of
ns and cut the bench's CPU. That change is pending as loop_settling_drift.
