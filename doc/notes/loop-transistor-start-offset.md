# Transistor runs end several ps off the judged lock point

## What failed

With the two-device vcobuf and the smaller tuning network, the loop bench at tt (signoff sim of the loop bench on 6ed47bf, schematic) missed lock_tt and lock. The settling run locked and agreed with the model within 10.2 % of the step, and both transistor runs counted 30 every cycle, divided exactly and corrected with the right sign in every judged pair. The run placed above lock went from +10.69 to +8.37 ps, nearer lock as required. The run placed below went from -5.63 to +7.15 ps, through the lock point and past it, so it did not end nearer lock.

| Figure | Above | Below |
|---|---|---|
| Offset at the enable edge, at the judged start | +10.77, +10.69 ps | -7.02, -5.63 ps |
| Offset at the end of 10 judged cycles | +8.37 ps | +7.15 ps |
| Frequency error before the enable | +0.954 MHz | +0.492 MHz |
| gm cell's start charge | -31.2 fC | +5.8 fC |

CI's run of 825a12e, with the cascoded vcobuf and the 4 kOhm tuning network, ended its two runs at +5.00 and +4.51 ps, so the same offset was there, 2 to 3 ps smaller.

## Cause

Both runs converge on a point about 8 ps above the lock point of the settling run, which they are judged against. Two effects give that offset, and they have not been separated:

- The tank starts 0.5 to 1 MHz above 7.5 GHz. At a proportional gain Kpd R Kvco of 4.51 uA/rad, 2691 Ohm and 425 MHz/V (5.2 MHz/rad), 1 MHz holds the phase about 4 ps off lock until C1 takes the error, which needs tens of cycles. The error comes from the oscillator's slow settling, which the two-device vcobuf made worse (pending as loop_settling_drift), and from the sampler's pull on the open tank, which follows the reference's phase (pending as spur_kick_phase).
- The settling run's lock point is taken on the behavioural oscillator, whose waveform carries no sampler kick. The transistor loop already locked 3 to 5 ps above it (pending as lock_start_placement).

## Fix

None is in the design yet. CI's run of c3a1162, with the trim gates of spdiv fed through resistors, locked at every corner, but tt passed narrowly:

| Corner | Above: start, end | Below: start, end | Frequency error before the enable, above; below |
|---|---|---|---|
| tt | +8.40, +6.11 ps | -6.19, +5.34 ps | +0.553; +0.090 MHz |
| ss_hot | +6.97, +1.23 ps | -10.16, -1.79 ps | -0.018; -0.691 MHz |
| ff_cold | +6.14, +2.64 ps | -7.81, +0.69 ps | +0.395; +0.133 MHz |

The end offset follows the frequency error before the enable, which supports the first cause. Presetting vctrl from the frequency that each run reads before its enable would start the runs in frequency lock, as the two-run scheme requires, at the cost of a further transistor run a corner, which CI's time cannot take now (pending as ci_time). Placing the runs further from lock would pass the judgement without showing more, so it was not done. The margin stays listed under lock_start_placement.
