# Model against the settling run: detector measured outside its loop

## What failed

The loop bench's settling run and the model from the same start differed by 23.5 % of the start
at tt, 48.5 % at ss_hot and 31.3 % at ff_cold (loop bench, schematic). At tt the settling run
crossed its lock point after 11 cycles and the model after 17, and at the 17.3 ps start the filter
took 14.9 fC in the first cycle where the model gave 10.5 fC (loop bench at tt, `loop_tt_base`).

## Cause

The parameters were compared one by one on the saved waveforms of that run, with a repeat of its
first 15 cycles that also saved the hold nodes.

| Parameter | Model | Settling run |
|---|---|---|
| Kvco | 453.1 MHz/V | the stand-in's own, 453.1 MHz/V |
| Filter | 2.7 kOhm, 60 pF, 3 pF from the netlist | the same devices, not measured apart |
| Held input at a 17.3 ps lead, 50 ps after the sampling edge | −0.368 V (share 0.567 of 0.890 V) | −0.374 V |
| Held input in the middle of the pulse | as sampled | −0.420 V, 12 % more, because the gm cell pulls the hold nodes |
| Held common mode | 0.200 V | 0.03 to 0.10 V |
| Detector slope at lock | 18.0 fC/rad | 24.9 fC/rad |

Kvco and the sampled share agree. The gm cell does not, for two reasons.

The detector run stepped the gm cell's inputs with ideal sources and held each level for a whole
cycle, at the hold node's quiescent common mode. In the loop the gm cell sees the tank through the
sampler for half of each cycle, moves its own hold nodes and sits at a lower common mode. The
stepped run gave −17.7 fC at −0.4 V and +11.3 fC at +0.4 V at code 1 and 33 fC/V at its zero,
where the gm cell behind the sampler gives −14.6 fC, +16.0 fC and 50 fC/V.

The model also mirrored the characteristic. It read a lead at a positive held input and negated
the charge. A lead lowers the held input at the lock point, because the loop holds only where a
lead lowers the charge and the charge rises with the held input. With an asymmetric
characteristic the two readings differ.

## Fix

The detector run now drives the gm cell from the sampler, which samples a sine of the tank's
swing 11.9 MHz above 7.5 GHz, so the sampled phase turns once at each gm code. Only the half turn
where the loop holds enters the table, against the sine fitted to the held input just after the
sampling edge. The same run gives the phase of the charge zero, and the loop bench places the
settling run's start from it. The model reads a lead below the lock point and a lag above it.

Recomputed on the waveforms of `loop_tt_base`, the model from the same start then agrees within
6.2 % of the start. With only the new detector run it agrees within 3.4 %, and with only the new
reading within 11.8 %, so most of the miss came from the detector run. The charge that the
filter took in each pair of cycles, read with the netlist's values, then follows the model's
within 4 % after the first pair. The new detector run costs 382 s of CPU at tt against 208 s for
the stepped one.

In the same waveforms the sampling edge comes 214.4 and 212.5 ps after the reference edge in
alternate cycles, so the phase that the sampler sees alternates by 1.8 ps at 125 MHz. The model
leaves this out.

## Attempts

1. The loop bench with the detector run behind the sampler, the new reading and the start placed
   from the detector run's lock point, by hand at tt and ss_hot (`loop_tt_fix2`, `loop_ss_hot`).
   The model agreed with the settling run within 5.2 % of the start at tt and 10.9 % at ss_hot,
   against 23.5 % and 48.5 % before, and both corners locked. The detector run put the lock point
   12.8 ps after the lock crossing at tt and 14.5 ps at ss_hot, and the settling runs locked at
   11.9 and 14.6 ps. The starts lay 24.2 and 23.2 ps from
   lock against the 20 ps aimed, because the behavioural oscillator's crossings fall 3.35 ps
   before the odd half periods that the bench assumes (tt). ff_cold was not rerun by hand here;
   CI's run of 254bf80 later gave its figures.
