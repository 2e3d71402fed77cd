# Phase-domain model

The model (lepod/model.py) describes the sampling loop in the oscillator's phase, in radians at
7.5 GHz. The detector samples the tank once a reference cycle and its gm cell turns the held
voltage into a charge during the gate pulse. The loop gain is

    G(s) = Kpd · Z(s) · H(s) · 2π·Kvco / s · exp(−s·Td)

with Z(s) the impedance at vctrl, Td the delay from the sampling edge to the middle of the gate
pulse and H(s) = 1 / (1 + s·Rt·Ct) the oscillator's tuning network from vctrl to the varactors'
node vtune. Z(s) is the filter (R in series with C1, C2 across) in parallel with Rt in series with
Ct. The bench measures Rt and Ct by AC with the oscillator attached at the lock vctrl, band and
trim code (tuning_r_ohm, tuning_c_pf, tuning_pole_mhz), and it fails when the series network
misses the measured admittance by more than 3 % of the whole admittance at vctrl, or the transfer
to vtune by more than 0.03, at any point from 1 MHz to 1 GHz. It also prints the margin of the
filter alone (phase_margin_filter_deg). The discrete form steps the filter, vtune and the
oscillator exactly over the three parts of each reference cycle (before, during and after the
pulse), so it carries the sampling itself. bandwidth_mhz and phase_margin_deg come from the discrete form, and the bench
also prints the continuous form's figures (bandwidth_ct_mhz, phase_margin_ct_deg).

The detector is sinusoidal: the held input is As·sin(φ) about the lock point, with As the sampled
slope, and the charge of each pulse follows the gm cell's measured charge against held input,
limit included. The lock point is the charge zero nearest 0 V, so an offset of the gm cell moves
it, and Kpd is the slope there. The loop holds only where a lead lowers the charge, so when the
charge rises with the held input, a lead takes the held input below the lock point and a lag
above it. The model reads each side of lock on its own side of the characteristic, which matters
because the gm cell gives more charge below its zero than above (at code 1 at tt, −17.7 fC at
−0.4 V against +11.3 fC at +0.4 V).

## Parameters

You run the model through the model bench, `python3 -m lepod.modelbench` (signoff bench `model`),
which simulates the blocks at the corner first and takes every parameter from those runs.

| Parameter | Block run | Deck |
|---|---|---|
| vmid, vlo, vhi, hold level, pump current | operating point of bias, sampler and cp | levels |
| f at vlo, vmid, vhi for every band, tank amplitude | oscillator with coil and loads, each band from its own operating point | sweep |
| charge per cycle against held input, each gm code; pulse width and delay | pulser, sampler and gm cell on a sine of the tank's swing, whose sampled phase turns once at each code | detector |
| sampled share of the swing | oscillator chain with each trim code in turn, the reference running, 25 MHz from 7.5 GHz so that the sampled phase turns | trim |
| dividing trim codes, divider and buffer slew | oscillator chain at the lock vctrl, each trim code in its own run from an operating point with the divider kicked at its start | trim_start |
| impulse sensitivity function | 24 differential charge kicks of 10 fC in one run | isf |
| tank current noise at 24 bias points over a cycle, coil noise | `.noise` with the tank held by sources | oscillator_noise |
| R, C1, C2; filter, pump (off) and gm cell noise; sampler kT/C | `.ac` and `.noise` at the lock vctrl | loop_noise |
| divider and buffer noise at their crossing | `.noise` at the crossing levels | output_noise |
| each clock stage's trip level and output noise from 10 kHz, input-referred noise | DC sweep of the stage's input, then `.noise` there, pulser with sampler and gm cell | pulser_stage0 to pulser_stage4 |
| slew of ref and every clock stage's output at vdd/2 on two sampling edges | pulser with sampler and gm cell, two rising reference edges of 100 ps | pulser_edges |
| spdiv's resonance and capacitance at every trim code, pair noise current at 12 points over a cycle, coil noise | `.ac` at the crossing's bias, `.noise` with dp and dn held | divider_tank |

The gm cell is measured behind the sampler, because a held input stepped by a source left out the
track phase, the gm cell's pull on the hold nodes and the held common mode, and gave charges that
did not hold in the loop. Only the half of the sampled sine where the loop holds enters the
table, and its held input is the fitted sine just after the sampling edge, where the trim run
takes the sampled share.

Each band starts from its own operating point because the bank's plates are biased through
large resistors and settle over tens of ns after a band change. Frequencies read with a 2.6 ps step are corrected for trap integration by (ωh)²/12. Kvco as the
logic measures it is the slope from vlo to vhi in the chosen band; the loop uses the slope at the
lock vctrl. The band is the one nearest 7.5 GHz at vmid, and the gm code is the one whose
bandwidth, with the logic's Kvco, lies nearest 4.3 MHz. The logic chooses gm from its count instead (gm 1 at tt and ff_cold in the cold-start runs),
so these loop figures are not those of the logic's code.

## Noise and jitter

Jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic
noise analysis and its devices are silent in transient, so the oscillator's noise is built from
two runs. The ISF comes from the phase step that each charge kick leaves, and the noise currents
come from `.noise` with the tank held at each bias point. White noise converts through the mean
of ISF² times the current noise over the cycle; the low-frequency excess of each device converts
through the cycle mean of the ISF times its noise amplitude. That mean ignores a change of sign
in a device's path to the tank over the cycle, so it can overstate the flicker term. The
common-mode response of the tank is not included.

| Source | Enters as | Shaping to the output |
|---|---|---|
| vco | free-running phase noise | 1/(1+G) |
| ref | the stated profile (−130 dBc/Hz at 10 kHz, −150 dBc/Hz from 1 MHz, at 250 MHz) times N² | G/(1+G) |
| sampler | kT/C of the hold caps, one independent sample a cycle, over As² | G/(1+G) |
| gmcell | gm cell output noise, gated by the pulse duty, over Kpd² | G/(1+G) |
| pump | leakage noise of the pump, which is off in lock, over Kpd² | G/(1+G) |
| filter | open-circuit noise at vctrl, times (2π·Kvco/ω)² | 1/(1+G) |
| pulser | timing error of each sampling edge times (2π·f_vco)², one independent sample a cycle, plus the slow delay drift | G/(1+G) |
| divider, buffer | noise at the crossing over the slew, an independent error on each edge | none |
| spdiv | the tank's own phase noise, free running | f²/(f² + f_c²) |

The output is the oscillator's phase divided by 2. jitter_ps integrates every source from 10 kHz
to 100 MHz at 3.75 GHz and adds them as powers; jitter_noref_ps leaves the reference out. The
divider row takes spdiv's noise at the crossing as if it were free of its injection lock, and the
spdiv row counts the tank's noise again with the lock, so the two overlap and the sum is high.

The pulser's sampling edge comes from five inverting stages (ref to r1, r2, c1, c2 and clks).
Each stage's input is held at the level that puts its output at vdd/2, and its output noise there
over the output's slew at vdd/2 is its timing error. The stages add as powers, and the error is
the root mean square over two edges, because the divider on r2 loads every other edge. This
small-signal estimate assumes that a stage sits at its trip point until its noise has settled at
the high gain there, while a real edge passes in a few tens of ps, so it overstates the white
part by a small factor. The flicker above the noise floor at 100 MHz holds still while an edge
passes, so it is referred to the stage's input and divided by the input's slew, and enters as a
slow drift of the sampling delay. The weak cross-coupling of the two clock paths holds c2 off its
trip point while c1 is held, so that stage is taken at the held point. The reference's edge is
the 100 ps edge of the benches' source.

spdiv's own noise is that of its tank: the pair's differential noise current at 12 points over
the cycle of the kept code's trim run, weighted by the tank's ISF (a cosine from the rising zero
crossing), plus the coil's noise, converted on the tank's capacitance and differential amplitude.
The capacitance is half the slope of the susceptance at the tank's AC resonance at the crossing's
bias, and that resonance stands in for each code's free-running frequency. The lock edges lie
halfway between the last code that divides at 7.5 GHz in the trim runs and the first that does
not, or half a step past a bank end whose code divides, which puts that edge too near. The
corner f_c is the geometric mean of the kept code's distances to the two edges, Adler's
sqrt(f_lock² − Δf²) with the lock range centred between the edges.

`make phase-noise` runs the bench at tt and writes doc/phase_noise.png, the phase noise of each
source at 3.75 GHz.

## Cold start and steps

lock_time_us is the time from reset release to the start of the last stretch in which the phase
error stays within 1 ps of its settled value, counted past the trim search. The bench writes the
loop's parameters to coldstart.json in its folder, with the detector table and the pulls of the
logic's state changes that it measures at the corner (`lepod/statepull.py`: vcobuf off, each trim
code, sel and the gm cell's start charge), and runs `python3 -m lepod.coldstart` on it when the
logic is present, which closes the RTL's sequence around the plant. Without it, the
bench adds the sequence's budget to hand-off (20.5 µs: bias, band search, loop gain and
frequency lock) to the model's slowest settling from hand-off, over 32 starting phases and a
frequency error of ±0.5 MHz, and says so in its output.

The loop bench compares the transistor loop with `model.step_response`, which gives the phase
error at each reference edge after a phase step or a frequency step from a given state. It places
the settling run's start 20 ps from the lock point of its own detector run at the corner, the
phase of the sine where the chosen gm code's charge crosses zero on the side where the loop holds,
because the settling run's oscillator is such a sine. It prints that point as lock_lag_ps and
the point where the settling run locked as settle_lock_lag_ps, both as the sampling edge's delay
after the falling crossing of tp − tn. The whole loop (`--full`) places its start from the trim
run's sampled share instead, which was taken on the transistor oscillator.

## Results

The figures below come from `signoff sim signoff/lepod.toml model --corner CORNER` on the
schematic netlists of this tree, one corner at a time. They are model figures, and they follow
the circuits, which are still being repaired. They were made with the earlier detector run, whose
held inputs were stepped by sources, and the model bench has not been rerun since the gm cell is
measured behind the sampler, so Kpd, the gm code and every figure that follows from them are due
to change.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 0.125 | 0.131 | 0.125 |
| jitter_noref_ps | 0.057 | 0.093 | 0.052 |
| jitter_vco_ps | 0.047 | 0.062 | 0.044 |
| jitter_ref_ps | 0.111 | 0.092 | 0.114 |
| jitter_sampler_ps | 0.006 | 0.006 | 0.005 |
| jitter_gmcell_ps | 0.013 | 0.016 | 0.011 |
| jitter_pump_ps | 0.0002 | 0.0005 | 0.0001 |
| jitter_filter_ps | 0.025 | 0.022 | 0.022 |
| jitter_divider_ps | 0.0008 | 0.004 | 0.0007 |
| jitter_buffer_ps | 0.016 | 0.063 | 0.013 |
| bandwidth_mhz | 5.64 | 3.23 | 5.98 |
| phase_margin_deg | 63.1 | 63.9 | 63.7 |
| lock_time_us (sequence budget plus model settling) | 21.25 | 21.21 | 21.68 |
| kvco_mhz_per_v (vlo to vhi) | 278.5 | 228.4 | 341.4 |
| kvco_lock_mhz_per_v | 331.4 | 178.9 | 361.5 |
| kpd_ua_per_rad | 6.77 | 6.33 | 7.15 |
| gm_code | 1 | 3 | 0 |
| Kpd·R·Kvco (MHz/rad) | 6.05 | 3.34 | 6.33 |
| band, trim code | 8, 4 | 7, 0 | 9, 7 |
| oscillator L(1 MHz) at 7.5 GHz, free running (dBc/Hz) | −108.9 | −110.1 | −108.7 |

The spread of Kpd·R·Kvco over the three corners is 1.89:1.

The pulser and spdiv rows were added later and come from runs of the model bench by hand on
5980674 (runs /work/scratch/noise/model_<corner>, schematic block runs), with the gm cell measured
behind the sampler. Their totals are in the Results of the README.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 0.133 | 0.149 | 0.124 |
| jitter_noref_ps | 0.084 | 0.111 | 0.073 |
| jitter_pulser_ps | 0.045 | 0.069 | 0.029 |
| jitter_spdiv_ps | 0.0074 | 0.0104 | 0.0053 |
| pulser_sigma_fs, a sampling edge | 157.3 | 255.5 | 105.8 |
| spdiv_corner_mhz | 219 | 178 | 332 |
| spdiv trim code, tank C, differential amplitude | 4, 603 fF, 0.536 V | 2, 595 fF, 0.483 V | 4, 554 fF, 0.581 V |
| spdiv free-running L(1 MHz) at 3.75 GHz (dBc/Hz) | −111.1 | −109.8 | −110.6 |
