# divmux: no CMOS clock at slow-cold

## What failed

At slow-cold (ss, -40 C, 1.14 V) the feedback chain on the real bias block stops at divmux.
cmldiv2 divides at 6.9, 7.5 and 8.1 GHz, but the divmux output swings only between 0.41 V and
0.70 V, so tspc15 sees no clock and fb has no edge (schematic, fbdiv block testbench at
slow-cold). At ss_hot the chain divides at 6.9 and 7.5 GHz, but at 8.1 GHz the output of divmux
(4.05 GHz) is miscounted by tspc15, and how far it reaches there depends on the swing that
cmldiv2 gives (see the note on the cmldiv2 mirror input).

## Cause

The converter is a CML pair followed by inverters, the first one held at its own threshold by a
20 kOhm feedback resistor. At slow-cold the sum of the NMOS and PMOS thresholds nearly reaches the
1.14 V supply, so an inverter biased at its threshold has almost no overdrive and a gain of about
1 at 3.75 GHz. A 7.5 GHz debug deck of the chain at slow-cold gave 0.25 V of swing at the first
inverter's gate (mp swings 0.36 V) and 0.46 V at its output, and each further inverter passed
that swing on without gain (schematic, chain alone, 12 ns).

## Attempts

| Change | Result at slow-cold, 7.5 GHz in |
|---|---|
| Four inverters instead of two | later stages swing 0.26 V, output 0.62 to 0.85 V |
| The second inverter also AC-coupled and self-biased | output centred, still 0.26 V of swing |
| CML tail 12x instead of 8x, 1.6 kOhm loads | mp swings 0.36 V, no gain after it |
| Both phases through self-biased inverters, cross-coupled | first stage swings 0.45 V, output 0.42 to 1.09 V |
| A CML pair with cross-coupled PMOS loads | latches in one state, or both sides low |

None of these is in the schematic, which keeps the two-inverter converter that divides at tt
and ss_hot.

A second set of converters was run in a chain-only deck taken from the fbdiv block testbench
(schematic, real bias block, one tank frequency a run), with cmldiv2 given a shared clock tail
(see the notes on the feedback chain at the crossings). Each one replaces R1 and R2 by a PMOS
mirror (4 um diode at mn, 4 um mirror at mp), which adds 2 MOS devices and lets mp swing 0.40 to 0.48 V at slow-cold
(between 0.27 and 0.78 V over the variants) instead of 0.36 V. The third row keeps the resistor loads.

| Converter | Result |
|---|---|
| Mirror load, mp DC-coupled to the inverters (first inverter 2 um PMOS, 6 um NMOS) | slow-cold: stage1 0.47 to 0.95 V, out stays low |
| Mirror load, first inverter PMOS at mp, NMOS a sink mirrored from ib (6 um and 7 um) | slow-cold: stage1 swings 0.45 V and its centre moves 0.24 V per um of sink, out stays at one rail |
| Resistor loads kept, 1 um cross-coupled PMOS across mp and mn | slow-cold: mp 0.77 to 1.04 V, out 0.47 to 0.69 V |
| Mirror load, the AC-coupled self-biased inverter kept | slow-cold: gate 0.42 to 0.75 V, out 0.41 to 0.82 V |
| As above with two more inverters | slow-cold: out stays near 1.1 V |
| Mirror load, split bias, 3 um PMOS and 6 um NMOS | see below |
| Mirror load, split bias, 3 um PMOS and 5 um NMOS | slow-cold: out 0.55 to 1.19 V, tspc15 takes 3.5 uA and does not count |
| Mirror load, split bias (3 um, 6 um), then the output inverter AC-coupled and self-biased | slow-cold: out 0.22 to 1.06 V, fb period 2.4 times 30 tank cycles; ss_hot, 8.1 GHz: out 0.16 to 0.93 V, fewer than two fb edges |
| Mirror load, split bias, 4 um PMOS and 6 um NMOS | ss_hot, 8.1 GHz: out 0.28 to 1.19 V, fewer than two fb edges after rst; slow-cold: the operating point fails |

In the split-bias converter the first inverter's gates are AC-coupled from mp by two 6 x 6 um MIM
capacitors (about 53 fF). The NMOS gate is fed from the ib diode and the PMOS gate from the mirror diode mn,
both through 20 kOhm, so each device rests at the overdrive of its own bias diode instead of at
the inverter threshold. It is the first converter here that gives a full CMOS swing at
slow-cold (out 0.06 to 1.18 V at 7.5 GHz, first inverter 0.01 to 0.92 V over the run), and the chain divides
with it at tt at 7.5 GHz (divmux and tspc15 take 0.96 mW) and at fast-hot-low at 7.5 GHz. It
still fails, because nothing sets the rest level of the first inverter. The two bias currents
are only ratioed, so the rest level sits near a rail and moves with the corner. At slow-cold
the first inverter spends too little of each cycle above the output inverter's threshold, and
tspc15 takes 3.6 uA, which means it does not count. At ss_hot (8.1 GHz) the output swings
0.71 to 1.17 V. With a 4 um PMOS the operating point of the bias block at slow-cold no longer
converges ("timestep too small" at xbias.nbias). The bench runs an operating point first, so
that failure would also stop the testbench.

## Next step

The split-bias converter gives the gain that slow-cold needs, but it needs a rest level held at
the output inverter's threshold over the corners. A 20 kOhm feedback resistor from the first
inverter's output to its NMOS gate (in place of the feed from ib), with the PMOS gate left at
the mirror bias, was run once. At ss_hot and 8.1 GHz the output swung 0.14 to 1.06 V and tspc15
took 0.14 mA, but fb gave fewer than two rising edges after rst. At slow-cold the operating point of the bias block
failed again, also with the present cmldiv2. That failure has to be cleared for every divmux load before the testbench can
judge any converter at slow-cold.

## Attempts with a 1 um cmldiv2 diode

These ran with cmldiv2 on a 1 um mirror diode (latch outputs about 0.3 V a side at ss_hot), in the
chain-only deck of the notes on the feedback chain at the crossings unless the fbdiv block
testbench is named. The first stage's NMOS is self-biased through 20 kOhm from its output, and
its PMOS gate is coupled from mp and fed through 20 kOhm from a 1.5 um PMOS diode that carries a
1:1 copy of ib, so both devices run at a set current density with more overdrive than an
inverter held at its own threshold.

1. First stage 6 um PMOS and 3 um NMOS, output inverter DC-coupled: the stage swings 0.35 to
   1.02 V at slow-cold from 0.26 V on mp, but it rests at 0.68 to 0.72 V over the corners and
   crossings against an output inverter threshold of 0.57 to 0.64 V, and out stays at 0.0 to
   0.32 V.
2. As 1 with a 6 um NMOS, which brings the rest level within 0.05 V of the threshold everywhere:
   out 0.0 to 0.44 V at slow-cold, because the output inverter cannot follow.
3. As 2, coupled into a self-biased 3 um / 1.5 um inverter before the output inverter: that
   inverter swings only 0.37 to 0.80 V at slow-cold from 0.6 V at its gate.
4. As 2, the output inverter replaced by a push-pull stage whose NMOS gate is DC-coupled to the
   first stage and whose PMOS gate is coupled through 37 fF and fed from the PMOS diode, so both
   devices run at the first stage's densities: out 0.05 to 0.89 V at slow-cold and 0.03 to 1.03 V
   at ss_hot (8.1 GHz), but tspc15 counts 20 on the slow edges.
5. As 4, with the push-pull stage at 4 um a side driving a 6 um / 3 um output inverter: the chain
   divides at ss_hot (8.1 GHz) and slow-cold (7.5 GHz), but the fbdiv block testbench fails at
   slow-cold and 8.1 GHz, where mp swings only 0.23 V.
6. mp carries both coupling capacitors and the first stage's Miller load, and swings 0.23 V where
   mn swings 0.5 V. A 4 um select pair alone, or with a 4 um first stage, leaves mp at 0.23 to
   0.28 V. A 12x tail with 1.6 kOhm loads fails at slow-cold (8.1 GHz).
7. As 5 with a 4 um select pair and a 12x tail on the 2.4 kOhm loads (21 MOS devices instead of
   17): the fbdiv block testbench passes at slow-cold, fast-hot-low, tt and ss_hot (figures in
   the note on the feedback chain at the crossings), and divmux with tspc15 takes 1.44 mW at tt.
   The push-pull output has no DC level of its own, because two current sources meet there, and
   the operating point of the whole transistor deck of the loop bench at ss_hot does not converge
   with it (timestep too small at the oscillator's vtune). With the previous divmux, or with the
   1 um diode alone, the same deck converges in 9 to 12 s.
8. As 7 with the push-pull PMOS self-biased from its own output through 20 kOhm: the whole deck
   converges (16 s), but the output rests at 0.46 V at ss_hot and slow-cold, below the output
   inverter's threshold, and the chain fails at slow-cold (8.1 GHz). A 6 um NMOS in the output
   inverter also fails there, and so does an 8 um push-pull PMOS over a 3 um NMOS (rest 0.57 V
   at ss_hot), with a 3 um output NMOS (out 0.12 to 1.13 V) or a 4 um one (tspc15 counts 20). A 100 kOhm rhigh from the push-pull output back to the first stage
   leaves the output at 0.84 V and fails there too.

The next step is a push-pull stage with a DC level of its own that sits at the output inverter's
threshold, for example the self-biased PMOS of attempt 8 with the output inverter's threshold
set by a replica of that stage.

## Outcome

Two resistor-loaded NMOS stages, each resting at its own Vgs, give the gain that slow-cold needs
without a rest level to hold, and a self-biased inverter after a second coupling capacitor
recentres the swing. The chain now divides at slow-cold at 6.9, 7.5 and 8.1 GHz (see divmux: a
clock that tspc15 counts at every corner).
