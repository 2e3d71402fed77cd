# Detector at the corners and crossings

The pd bench (`python3 -m lepod.pdbench --corner NAME`) runs the sampler, gm cell and pulser on
the oscillator with its coil and its real loads (vcobuf with the divider chain, cmldiv2), all
biased from the bias block. The oscillator's vctrl is held at 0.6 V in band 8 (band 10 at
ff_cold) and the gm cell's
output at 0.3, 0.6 or 0.9 V. The reference is the tank divided by 30 and delayed cycle by cycle,
so it runs at the oscillator's frequency over 30 (248.6 MHz at tt) and every gate pulse samples a
chosen phase, whatever the oscillator drifts after its start. The crossings use the headers
`benches/corners/slow_cold.spice` (ss, -40 C, 1.14 V, wcs) and `fast_hot_low.spice` (ff, 125 C,
1.14 V, bcs). Every figure below comes from the schematic netlists. The tt, ss_hot, slow-cold and fast-hot-low
figures were read again from the saved waveforms of those runs after two fixes to the bench's
own reading of the data (which points set the linear fit, and which cycles give the charge at
zero held input); the ff_cold run used the fixed bench.

| Figure | tt | ss_hot | ff_cold | slow-cold | fast-hot-low |
|---|---|---|---|---|---|
| oscillator at vctrl 0.6 V, band 8 (10 at ff_cold) | 7.458 GHz | 7.535 GHz | 7.508 GHz (band 10) | 7.608 GHz | 7.342 GHz |
| Kvco, 0.6 to 0.75 V | 212 MHz/V | 107 MHz/V | 359 MHz/V | 30 MHz/V | 294 MHz/V |
| As near the held zero | 1.06 V/rad | 0.83 V/rad | 1.03 V/rad | 0.91 V/rad | 0.92 V/rad |
| gm in situ, codes 0 to 3 (mS) | 0.057, 0.078, 0.099, 0.136 | 0.049, 0.067, 0.083, 0.115 | 0.066, 0.087, 0.116, 0.159 | 0.037, 0.067, 0.082, 0.112 | 0.060, 0.079, 0.101, 0.141 |
| Kpd, codes 0 to 3 (uA/rad) | 6.0, 8.1, 10.3, 14.2 | 4.2, 5.7, 7.1, 9.8 | 6.3, 8.3, 11.1, 15.2 | 3.8, 6.9, 8.4, 11.5 | 4.7, 6.3, 8.1, 11.2 |
| gm deviation from linear at 0.3 V held | 0.5 % | 6.6 % | 2.8 % | 4.9 % | 14.6 % |
| linear phase range (10 %) | 3.2 ps | 8.1 ps | 6.6 ps | 3.9 ps | 6.1 ps |
| code nearest 4.3 MHz crossover, its fc | 1, 4.41 MHz | not recorded (an editing slip lost both cells; the pd bench prints code and fc) | not recorded | 3, 1.15 MHz | 1, 4.47 MHz |
| hold-in at that code | 0.66 MHz | 1.15 MHz | 1.64 MHz | 0.21 MHz | 1.25 MHz |
| charge at zero held input, vctrl 0.3, 0.6, 0.9 V | -6.9, -7.6, -7.1 fC | -11.0, -9.9, -4.0 fC | -5.4, -6.0, -6.1 fC | -4.9, -5.5, -5.0 fC | -15.0, -10.8, -2.5 fC |
| gate pulse, start after the sampling edge | 0.395 ns, 1.00 ns | 0.414 ns, 1.11 ns | 0.373 ns, 0.92 ns | 0.452 ns, 1.19 ns | 0.345 ns, 0.89 ns |
| pull when the gm cell is enabled | 0.13 MHz | -0.01 MHz | 0.03 MHz | 0.05 MHz | 0.01 MHz |
| CPU of the locked sweep (19 cycles) | 400 s | 402 s | 493 s | 405 s | 427 s |

The hold-in is fc times the linear phase range in radians, which is fc times Vlin/As, with fc
the unity-gain frequency of Kpd, Kvco and the filter's R, C1 and C2 measured at the corner.

The sweeps above placed their cycles about a held zero taken from a tt run. Where the held zero
lies elsewhere, the gain pairs fall to one side of it and the linear range and hold-in are
skewed. The bench now finds the held zero at the corner first, and its readings of the same
circuit are in the note on the sampler's common level (fast-hot-low 3.87 ps and 0.84 MHz in
place of 6.1 ps and 1.25 MHz).

## What works

The gate pulse stays within 0.4 ns plus or minus 15 % at every corner and both crossings on the
real bias block, and it ends well inside the 2 ns hold phase. The operating point of the whole
deck is found at slow-cold without rshunt. Enabling the gm cell moves the oscillator by at most
0.13 MHz. At tt, ff_cold and slow-cold the charge at zero held input stays within 1.2 fC over the
vctrl range, so a lock point exists at every vctrl, which the parked outputs had removed.

## What does not

The charge at zero held input is several fC at every corner, and at the hot corners it moves
with vctrl, by 7 fC at ss_hot and by 12 fC at fast-hot-low over the vctrl range. The leakage of the switched outputs, which grows with temperature,
is the likely cause (see the note on the gm cell's offset on the real oscillator). The gm cell
compresses by 14.6 % at 0.3 V of held input at fast-hot-low. The linear phase range is 3 to 6 ps,
well short of the 10 ps planned, because the sampled slope is steepest at the zero. At slow-cold
the oscillator's gain in band 8 between 0.6 and 0.75 V is only 30 MHz/V, so no gm code reaches
the crossover and the hold-in is 0.21 MHz; that figure follows the oscillator's varactor at
slow-cold more than the detector.

## After the sampler, pulser and gm cell changes

A trial schematic had 60 fF coupling capacitors, wider pulser clock drivers with the divider on
its own buffer, and gm cell outputs 1.75 times wider (see the notes on the sampler's
switch level, the pulser's alternating edge and the gm cell's offset). Its pd bench ran its
cycles in rising order of offset and swept to 24 ps. None of it is in the schematic (attempt 1 below). The table above holds the earlier circuit.
Only tt has been run again so far (signoff sim, /tmp/runs/detector/pd_tt2, schematic):

| Figure at tt | Before | After |
|---|---|---|
| oscillator at vctrl 0.6 V, band 8 | 7.524 GHz | 7.548 GHz |
| As near the held zero | 1.06 V/rad | 0.591 V/rad |
| Kpd, codes 0 to 3 (uA/rad) | 6.0, 8.1, 10.3, 14.2 | 4.6, 5.7, 7.8, 10.8 |
| gm deviation from linear at 0.3 V held | 0.5 % | 5.2 % |
| linear phase range (10 %) | 3.2 ps | 9.1 ps |
| code nearest 4.3 MHz crossover, its fc | 1, 4.41 MHz | 0, 4.57 MHz |
| hold-in at that code | 0.66 MHz | 1.98 MHz |
| charge at zero held input, vctrl 0.3, 0.6, 0.9 V | -6.9, -7.6, -7.1 fC | -9.3, -10.3, -10.0 fC |
| gate pulse, start after the sampling edge | 0.395 ns, 1.00 ns | 0.393 ns, 1.01 ns |
| pull when the gm cell is enabled | 0.13 MHz | -0.01 MHz |

The "before" oscillator figure comes from the open-loop run of the pd bench on the earlier
circuit (/tmp/runs/detector/pd_tt_base, whose sweep did not finish), the rest from the table
above.

## Attempts

1. A smaller sampled share of the swing, sharper sampling clocks and a wider gm cell output,
   recorded as attempt 3 in the note on the gm cell's offset. At tt the linear phase range
   rose from 3.2 to 9.1 ps and the hold-in from 0.66 to 1.98 MHz (pd bench, schematic). At
   ss_hot the same circuit is worse than before (signoff sim, /tmp/runs/detector/pd_ss_hot,
   schematic): linear range 2.9 ps (8.1 before), gm deviation 45.6 % at 0.3 V held (6.6 %),
   Kpd 3.4, 3.8, 5.3 and 2.1 uA/rad over codes 0 to 3, so code 3 has lost its gain, hold-in
   0.56 MHz at code 1 (1.15 MHz before), and a charge at zero held input of -26.4, -11.1 and
   +6.2 fC at vctrl 0.3, 0.6 and 0.9 V, which changes sign with vctrl again. The wider output
   stage is the likely cause, since the sampled slope As is 0.567 V/rad there, close to tt's.
   ff_cold and both crossings have not been run. Not met.
