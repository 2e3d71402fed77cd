# Spur bench: reference spur in lock

## Method

The bench measures the reference spur in two parts and adds their sidebands in the worst phase.

The kick part runs the transistor deck without the feedback dividers, divmux, the
phase-frequency detector and the pump, with the gm cell off and vctrl fixed by its `.ic`. The
reference runs from 1 ns. An aim run to the kick window at the band's 7.5 GHz point sets the
fixed vctrl, and the kick run then reads the tank's phase over 6 reference cycles from 97 ns and,
with 10 mV of 250 MHz ripple on both supplies, over 4 cycles from 125 ns. The sideband fit takes
the tank's frequency offset and drift out by differences two reference cycles apart.

The loop part runs the pulser, sampler, gm cell, pump (off), filter, vwin and bias on transistors,
locked to the oscillator's stand-in. The stand-in takes the Kvco between the aim and kick
windows, the tank's swing and common level in the kick window, and the 7.5 GHz point found
there. The gm code comes from the detector measured at the corner, and the first sampling edge
sits on the detector's lock point. After 20 reference cycles, the next 10 must hold 30 oscillator
cycles each with the phase within 1 ps. Their vctrl ripple through Kvco gives the loop's
sidebands, and a ripple window follows as in the kick part.

The guide to the spur and power benches describes each step and figure.

## Figures

Runs `signoff sim signoff/lepod.toml spur --corner X --out /tmp/runs/spur/RUN`, schematic,
2 ps step for the aim and kick runs, 5 ps for the loop run. Sidebands are at 3.75 GHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Run | tt4 | ss4 | ff3 |
| spur_dbc (row reference_spur, at most -42 dBc) | -59.01 | -55.71 | -62.76 |
| Loop part, kick part | -66.00, -64.15 | -66.41, -58.70 | -66.91, -71.18 |
| spur_half_rate_dbc (loop, kick) | -63.85 (-68.96, -70.89) | -65.26 (-71.21, -71.35) | -68.88 (-70.57, -83.95) |
| spur_ripple_dbc, ripple's own sideband | -42.36, -43.74 | -41.96 (miss), -43.96 | -43.14, -44.10 |
| Ripple's own in the kick, in the loop | -43.81, -86.09 | -44.02, -88.49 | -44.19, -84.06 |
| Lock: counts, span of the last 10 cycles, start from lock | 30, 0.26 ps, 5.1 ps | 30, 0.41 ps, 5.8 ps | 30, 0.53 ps, 5.2 ps |
| Band, trim, gm code, bandwidth estimate | 8, 4, 0, 5.25 MHz | 8, 1, 0, 4.75 MHz | 10, 4, 0, 4.15 MHz |
| Stand-in Kvco (band's gain), 7.5 GHz point | 448.4 (424.9) MHz/V, 0.5651 V | 451.1 (437.9) MHz/V, 0.4522 V | 398.4 (439.9) MHz/V, 0.5060 V |
| Stand-in swing, common level | 0.931 V, 0.671 V | 0.891 V, 0.590 V | 0.937 V, 0.757 V |
| Kick window: offset, drift over 10 ns, aim run's offset | -0.81, +0.28, +18.48 MHz | -0.09, +0.21, +8.53 MHz | +1.80, +0.19, +17.49 MHz |
| Sampling edge after the lock crossing, kick and lock | -10.5, 11.2 ps | -31.3, 12.9 ps | -38.3, 9.4 ps |
| CPU: bands, blocks, aim, kick, loop, total | 27, 281, 247, 323, 116, 994 s | 22, 278, 236, 309, 120, 964 s | 34, 294, 243, 332, 121, 1023 s |

The three corners took 2981 s of ngspice CPU together, against 3100 s for the former bench.
The aim run (about 240 s a corner) and the corner's block runs for trim and gm (about 280 s)
make up half of it.

## What is left

The kick run samples the tank wherever its phase falls after 97 ns, not at the lock point, and
the kick part moves by a few dB with that phase. At ss_hot two development runs with the
sampling edge 10 to 11 ps before the lock crossing read the kick at -61.4 and -61.8 dBc (1 ps
and 2 ps steps, runs /tmp/runs/spur/ss1 and ss2), against -58.7 dBc at 31 ps before it in ss4.

The loop part takes vctrl's ripple at the filter. The oscillator's R14 and C13 filter it further
before the varactors, so the loop part reads high.

With 10 mV of 250 MHz ripple the worst-phase sum misses -42 dBc by 0.04 dB at ss_hot and meets
it by 0.36 and 1.14 dB at tt and ff_cold. Almost all of it is the ripple's own sideband in the
kick part, the tank's pushing, which the loop cannot correct at 250 MHz (see Supply ripple spur).

The kick window's offset from 7.5 GHz follows the band's gain, which lay 10 % from the local gain
at ff_cold, so that window ran 1.8 MHz off and its sampling edge walked by about 1 ps a cycle.
