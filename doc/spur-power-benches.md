# Spur and power benches

## Reference spur

The spur bench (`python3 -m lepod.spurbench`, bench `spur` in `signoff/lepod.toml`) runs the
loop in lock and reads the oscillator's phase. Its deck is a copy of `lepod_core` from
`spice/lepod_top.sp` without the feedback dividers, divmux and the phase-frequency detector,
which load no tank and idle in lock. The detector's outputs are tied low, as it holds them when
off. Everything else is the top level's own wiring, so a port change in `spice/lepod_top.sp`
reaches the bench without an edit.

Every run of the bench uses the measuring step of 1 ps, because trap integration slows the tank
by about (ωh)²/12. You can set another step with `--step`. At tt a run with a 0.5 ps step read
every sideband within 0.12 dB of the 1 ps run (schematic). The bench works as follows:

1. Two open-loop runs of 6 ns at 0.4 V and 0.6 V give the band's gain. The band is stepped until
   its 7.5 GHz point lies between 0.45 V and 0.75 V.
2. Open-loop runs of 14 ns, with the first ref edge at 12 ns, preset vctrl by secant steps until
   the frequency over the 4 ns before that edge is within 1 MHz of 7.5 GHz.
3. The lock run places its first sampling edge on the lock point (the lock crossing plus the
   sampling lag), runs 6 reference cycles to let the filter settle its switching pattern, and
   measures 8 cycles. Then 10 mV (peak) of 250 MHz ripple is added to vdd and vddbuf, and
   after one more cycle 4 cycles are measured.

Each window must hold exactly 30 oscillator cycles in every reference cycle, and its mean
frequency must lie within 2 MHz of 7.5 GHz, or the bench fails. The phase is taken at every zero crossing of tp − tn (both directions, each placed on a
local cubic) and unwrapped against 7.5 GHz. A line, every harmonic of the window up to 1 GHz
and the offset between rising and falling crossings are fitted together, and the 250 MHz term
gives the phase modulation β. Each sideband is J1/J0 of β/2, the phase at 3.75 GHz.

| Figure | Meaning |
|---|---|
| spur_dbc | ±250 MHz sidebands at 3.75 GHz, no ripple (the reference_spur row) |
| spur_ripple_dbc | the reference spur and the ripple's own sideband added in phase, the worst ripple phase |
| spur_ripple_run_dbc | the sidebands in the ripple window as run |
| ripple_own_dbc | the ripple window's term minus the clean window's term |
| spur_half_rate_dbc | ±125 MHz sidebands at 3.75 GHz, from vwin's half-rate clock |
| spur_vco_dbc | spur_dbc at 7.5 GHz |
| carrier_offset_khz | mean frequency over the clean window minus 7.5 GHz |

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
