# Spur and power benches

## Reference spur

The spur bench (`python3 -m lepod.spurbench`, bench `spur` in `signoff/lepod.toml`) measures the
reference spur in two parts and adds them in their worst phase. The loop part locks the sampling
loop on transistors to a stand-in of the oscillator fitted at the corner and reads the ripple on
vctrl. The kick part reads the sampler's direct kick on the settled transistor tank at a fixed
vctrl. Each sideband is the phase modulation β at 250 MHz or 125 MHz, and the bench prints
J1/J0 of β/2, the sideband at 3.75 GHz after the divide-by-2.

### Kick part

The kick deck is a copy of `lepod_core` from `spice/lepod_top.sp` without the feedback dividers,
divmux, the phase-frequency detector and the pump, which load no tank. The gm cell is disabled
(en_gm low), so vctrl holds the level that its `.ic` gives it. The bench works as follows:

1. Two open-loop runs of 6 ns at 0.4 V and 0.6 V, without the reference, give the band's gain.
   The band is stepped until its 7.5 GHz point lies between 0.35 and 0.65 V.
2. The model bench's block decks measure the sampler's share of the swing, the detector's charge
   at every gm code, the dividing trim codes and the filter at the corner. The trim code is kept
   as the logic keeps it.
3. The varactor gate bias vgate settles with about 40 ns and moves the tank by several MHz at a
   fixed vctrl, so a run that stops early cannot aim the kick run. The aim run goes on to the
   kick window at the band's 7.5 GHz point, with the reference running from 1 ns, and reads
   the tank over the window's first two reference cycles. The fixed vctrl is stepped from there
   to 7.5 GHz with the band's gain.
4. The kick run lasts 143 ns. Its clean window starts at 97 ns and lasts 6 reference cycles.
   Then 10 mV (peak) of 250 MHz ripple is added to vdd and vddbuf, and after one more cycle
   4 cycles are measured. The same read as the aim run's, at the new vctrl, gives the local
   gain (Kvco) between the two settled windows.

The aim and kick runs share a largest step of 2 ps, because trap integration slows the tank by
about (ωh)²/12 and the aim must hold in the kick run. At ss_hot the kick's sidebands at 2 ps lay
within 0.45 dB of those at 1 ps (development runs of the bench, schematic).

The bench fails when the tank swings less than 0.2 V, when the window runs more than 3 MHz from
7.5 GHz, and when the tank drifts by more than 0.5 MHz over the window's first 10 ns
(kick_drift_mhz, the mean frequency over two reference cycles 10 ns after the window's start
minus that at its start).

### Loop part

The loop run keeps the pulser, sampler, gm cell, pump (off), filter, vwin and bias on transistors.
The oscillator, vcobuf, spdiv, outbuf and cmldiv2 are the stand-ins of `spice/behavioural.sp`,
and the oscillator's is fitted to the kick run: its gain is the presets' Kvco, its swing and
common level are the tank's in the clean window, and its 7.5 GHz point is the fixed vctrl less
the window's offset from 7.5 GHz over Kvco. The gm code is chosen from the detector measured at the corner,
for the bandwidth nearest 4.3 MHz, as the loop bench chooses it.

The first sampling edge is placed on the detector's lock point at that gm code, from the
sampling delay measured in the kick run. The loop runs 20 reference cycles, and the next 10 must
each hold exactly 30 oscillator cycles with the phase within 1 ps, or the bench fails. Those 10
cycles give the sidebands. Then the ripple is added as in the kick run, and after one cycle 4
cycles are measured.

### Sidebands

In the kick part the phase is taken at every zero crossing of tp − tn (both directions, each
placed on a local cubic) and unwrapped against 7.5 GHz. In the loop part the phase is the
integral of vctrl's ripple through the measured Kvco. In both, the trend (frequency offset and
drift) comes from differences two reference cycles apart, which cancel every periodic term, and
the harmonics of the window are then fitted with the offset between rising and falling
crossings. The ripple's own sideband is the ripple window's term less that of the window just
before the ripple, referred to the same reference phase.

| Figure | Meaning |
|---|---|
| spur_dbc | ±250 MHz sidebands at 3.75 GHz, loop and kick added in their worst phase (the reference_spur row) |
| spur_loop_dbc, spur_kick_dbc | each part alone |
| spur_half_rate_dbc | ±125 MHz sidebands at 3.75 GHz, both parts added, from the pulser's half-rate divider |
| spur_ripple_dbc | the reference spur and the ripple's own sidebands, all added in their worst phase |
| ripple_own_dbc, ripple_kick_dbc, ripple_loop_dbc | the ripple's own sideband, in both parts and in each |
| spur_vco_dbc | spur_dbc at 7.5 GHz |
| kick_drift_mhz, kick_offset_mhz | the tank's drift over the window's first 10 ns and its mean offset from 7.5 GHz |
| aim_offset_mhz | the aim run's frequency over the window's first two reference cycles, from 7.5 GHz |
| kick_sample_lag_ps, lock_sample_lag_ps | sampling edge after the lock crossing in the kick window and in lock |
| standin_kvco_mhz_per_v, standin_vctrl_v, standin_amplitude_v, standin_common_v | the stand-in's fit |
| locked, lock_span_ps, lock_count_min, lock_count_max | the lock judgement over the loop's 10 judged cycles |
| cpu_bands_s, cpu_blocks_s, cpu_aim_s, cpu_kick_s, cpu_loop_s, cpu_total_s | ngspice CPU of each step |

## Power

The power bench (`python3 -m lepod.powerbench`, bench `power`) runs the whole transistor deck
at tt with every block on, including the charge pump and the phase-frequency detector as in the
frequency-lock step of start-up. Its deck uses a copy of `lepod_core` in which the vdd pin of
each block (taken from `lepod/ports.py`) has a net of its own, fed from vdd through a zero-volt
source. vctrl is preset near 7.5 GHz from two open-loop runs, the reference starts at 12 ns,
and each current is averaged over 8 reference cycles after 2.

The bench prints power_mw, analog_mw and power_BLOCK_mw for every block. power_mw does not yet
include the logic's power from OpenSTA on its synthesised netlist, so power_mw and analog_mw are
equal. The bench fails when the tank swings less than 0.2 V, when spdiv or cmldiv2 gives other
than 14 to 16 cycles in a reference cycle, or when the feedback or counter dividers stop.
