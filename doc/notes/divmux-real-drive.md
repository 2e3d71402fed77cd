# divmux: a clock that tspc15 counts at every corner

## What failed

In the whole transistor deck at ss_hot, fb held 34 to 40 oscillator cycles in each of its
periods instead of 30. divmux's output (div2 in the top level) swung only 0.07 to 0.99 V, and
tspc15's divide-by-3 took 17 to 20 div2 cycles for 15. The same deck at tt held 30 in every
period. Both runs are the whole-deck chain check described below, on the schematic before the
fix (band 8, vctrl preset 0.5 V, gm cell on, reference running, 60 ns).

The fbdiv block testbench had passed at ss_hot because it drove tspc15 alone with full-swing
25 ps edges, drove the chain from a stiff 0.85 V source, and held divmux's unselected pair, which
outbuf drives in the top level, at DC.

## Cause

divmux converted cmldiv2's CML output with an inverter held at its own threshold by a 20 kOhm
feedback resistor, then one output inverter. At ss_hot that inverter has a gain of about 1.8 at
3.75 GHz. In a chain-only deck driven like the oscillator (see the testbench below), 0.53 V on mp
became 0.18 to 0.95 V at the first inverter and 0.07 to 0.99 V at the output, as in the whole
deck. outbuf's 3.75 GHz swing on the unselected pair also reaches mp and mn through that pair's
gate-drain capacitance, and with it the old chain miscounts at 7.5 GHz (see the testbench below).
At slow-cold an inverter at its own threshold runs near weak inversion and has no gain, and the
output swung 0.43 to 0.70 V.

## Fix

The select pairs, tails and loads are unchanged. After them the signal passes through:

| Stage | Devices | Why |
|---|---|---|
| stage1 | C1 54 fF from mp, M15 6 um with R5 1.5 kOhm to vdd, R3 20 kOhm drain to gate | The NMOS rests at its own Vgs and draws 0.3 to 0.4 mA through R5, so its gain is set by current and not by where its threshold lies |
| stage2 | M17 6 um with R6 1.5 kOhm, DC-coupled | A copy of stage1, it rests at the same level and swings about 0.8 V peak to peak |
| stage3 | C2 54 fF, inverter M14 6 um and M16 3 um, R7 20 kOhm | Centres the swing on the inverter's own threshold |
| stage4 | inverter M18 8 um and M19 3 um | Its threshold lies above stage3's rest level, which brings the duty near 50 % |
| stage5 | inverter M20 6 um and M21 3 um | Tapers up |
| out | inverter M22 12 um and M23 6 um | Drives the 25 fF of tspc15's clock with fast edges at slow-cold |

divmux now holds 23 MOS devices instead of 17. cmldiv2, tspc15 and tspc8 are unchanged.

### Duty at slow-cold and 8.1 GHz

At slow-cold and 8.1 GHz tspc15 counts the clock only when its high phase is near half the
period. With stage4 matched to stage3 and no stage5 the high phase was 59 % of the period and the
chain divided. Moving stage4's threshold down (a 5 um PMOS, or a 4 um NMOS) or stage3's up (an
8 um PMOS) gave 65 to 70 %, and fb lost edges. A 2 um NMOS in stage4 gave 35 % with the output
reaching only 0.98 V, and fb gave no edge. The 8 um PMOS gives 46 % (chain-only deck, 16 ns, each
without stage5).

### Operating point

Before the transient, ngspice finds an operating point in which the clock does not move. A
self-biased inverter rests at its threshold, so an inverter after it rests near a rail only if its
threshold differs, and tspc15 takes whatever level out rests at.

| divmux output at rest | fbdiv testbench (5 corners) | Whole deck at tt, ss_hot, ff_cold |
|---|---|---|
| mid-rail (stage4 matched to stage3, no stage5, 21 MOS) | source stepping at tt, ss_hot and ff_cold, gmin stepping at fast-hot-low, fails at slow-cold | fails at tt and ff_cold, source stepping at ss_hot |
| low (stage4 with the 8 um PMOS, no stage5, 21 MOS) | gmin stepping at slow-cold, ss_hot and ff_cold | gmin stepping at tt and ff_cold, fails at ss_hot (timestep too small at the oscillator's vtune) |
| high (the fix, 23 MOS) | gmin stepping at all five | gmin stepping at all three |

The testbench rows come from its operating point alone, with rshunt, and the whole-deck rows from
the deck of the whole-deck check below stopped after 20 ps. With out at rest high the operating
point converges by plain gmin stepping everywhere, where the old divmux needed source stepping in
the whole deck at tt and ss_hot. A mid-rail output converged in the testbench with tspc15 and tspc8
taken out, so the level at tspc15's clock decides it. stage5 inverts the duty of stage4, and the
chain still divides at slow-cold and 8.1 GHz (below).

## The fbdiv block testbench

The chain part is now the judge. It runs cmldiv2, divmux, tspc15 and tspc8 on the real bias
block, with the pfd (held off, as in lock) and tspc8 on fb and 5 fF on cnt. The tank drive is the
oscillator's least swing over its bands at the corner (vco bench, see the note on the oscillator
at the crossings) through 118 Ohm a side, half the tank's 236 Ohm at resonance. divmux's
unselected pair takes outbuf's swing at the serializer input (duty bench, CI's run of 254bf80, and
Divider at the corners and crossings for slow-cold and fast-hot-low) as a sine at half the tank
frequency about 0.85 V. rst falls at 5.05 ns, and each run lasts two and a quarter cnt periods
after that. Every fb period after rst must hold exactly 30 tank cycles and every cnt period
exactly 240, counted on the tank crossings farther from the period's first edge. A cnt period is
counted from the first fb edge after rst on, because releasing rst while fb is high flips tspc8
once without a clock edge, so the first cnt period after rst is 233 to 239 cycles long.

Run it at a corner with `python3 benches/blocks/corner.py fbdiv.sp CORNER`.

| Corner | Tank swing | outbuf swing | fb periods, cycles | cnt periods, cycles | divmux output | divmux current, divmux and tspc15 power | Chain |
|---|---|---|---|---|---|---|---|
| tt | 0.913 V | 0.776 V | 17, all 30 | 1, 240 | -0.06 to 1.28 V | 1.72 mA, 2.37 mW | divides |
| ss_hot | 0.849 V | 0.693 V | 17, all 30 | 1, 240 | -0.06 to 1.24 V | 1.50 mA, 1.96 mW | divides |
| ff_cold | 0.927 V | 0.754 V | 17, all 30 | 1, 240 | -0.06 to 1.34 V | 1.94 mA, 2.81 mW | divides |
| slow-cold | 0.732 V | 0.529 V | 17, all 30 | 1, 240 | -0.09 to 1.28 V | 1.27 mA, 1.71 mW | divides |
| fast-hot-low | 0.982 V | 0.489 V | 17, all 30 | 1, 240 | -0.04 to 1.20 V | 1.91 mA, 2.48 mW | divides at 7.5 and 8.1 GHz, not at 6.9 GHz |

The fb and cnt columns hold the 7.5 GHz run. Every other run that divided gave the same counts,
17 fb periods of 30 and one cnt period of 240. The currents are at 7.5 GHz. The chain part ran in
/tmp/runs/fbchain/fbdiv6 (schematic). At slow-cold and 8.1 GHz the output's 20 to 80 % rise takes
25 ps (chain-only deck), against 76 ps at ss_hot before the fix.

At fast-hot-low and 6.9 GHz fb gives no edge because cmldiv2 does not divide: its outputs stay
between 0.75 and 0.80 V with the tank at 0.982 V peak (chain-only deck, 16 ns). This is the
balanced-latch fault of cmldiv2 described in the note on its mirror input, not the converter.

Before the fix divmux and tspc15 took 1.01 mW at tt, 1.06 mW at ss_hot and 1.20 mW at ff_cold
(see the note on the feedback chain at the crossings), so the gain stages cost about 0.9 to
1.6 mW.

The testbench catches the old divmux. At ss_hot it gave 30 cycles in every fb period at 6.9 GHz,
36 to 40 in each of 13 periods at 7.5 GHz, as in the whole deck, and 50 to 56 at 8.1 GHz, with
its output at 0.07 to 0.98 V (run /tmp/runs/fbchain/fbdiv6/old_ss_hot). With bp and bn held at DC
it had divided at 6.9 and 7.5 GHz, so outbuf's swing on the unselected pair, which couples into
mp and mn, is part of the fault.

The parts on tspc15 and tspc8 alone do not use bp and bn. They ran with the same netlists in
/tmp/runs/fbchain/fbdiv5, where the testbench still held bp and bn at DC and every chain run gave
the counts above except fast-hot-low at 6.9 GHz. tspc15 alone divides up to 6 GHz or more at tt,
ff_cold and fast-hot-low, 4.5 GHz at ss_hot and 5 GHz at slow-cold, and leaves all 17 wrong states
at every corner. tspc8 alone counts 8.

## The whole deck

The whole-deck chain check (`python3 benches/blocks/fbdeck.py --corner CORNER --folder DIR`)
writes the whole transistor deck as the loop bench does, with band 8, the corner's trim, gm code
0, vctrl preset at 0.5 V and the reference from 2 ns, runs 60 ns, and counts oscillator cycles
between fb edges from the third edge on. It times the 20 ns after 10 ns from ngspice's rusage.

| Run | Corner | divmux | fb periods judged, oscillator cycles each | div2 | Tank swing | CPU per reference cycle, 10 to 30 ns | CPU, whole run |
|---|---|---|---|---|---|---|---|
| before_ss_hot | ss_hot | old, 17 MOS (451 in the deck) | 9: 34 34 38 34 36 34 40 34 36 | 0.07 to 0.99 V | 0.90 V | 12.42 s | 189.3 s |
| before_tt | tt | old | 12, all 30 | -0.01 to 1.22 V | 0.92 V | 12.33 s | 204.2 s |
| final_deck_ss_hot | ss_hot | the fix, 23 MOS (457 in the deck) | 11, all 30 | -0.06 to 1.24 V | 0.90 V | 13.56 s | 193.0 s |
| final_deck_tt | tt | the fix | 12, all 30 | -0.06 to 1.28 V | 0.92 V | 13.06 s | 198.5 s |

The runs are under /tmp/runs/fbchain (schematic). The machine ran other simulations beside them,
and the CPU figures move by several percent from that alone: the fix took 9 % more CPU per cycle
over 10 to 30 ns at ss_hot and 6 % more at tt, but 2 % more and 3 % less over the whole runs. Six
more MOS devices in a deck of 451 are 1.3 % more devices. No run was long enough for two cnt edges.

An intermediate divmux with 4 um stage NMOS, 2 kOhm loads and one inverter after the self-biased
one (19 MOS, attempt 6 below) also held 30 in every period in this check at ss_hot and tt.

## Attempts

These ran in a chain-only deck taken from the testbench (schematic of the other blocks, real bias
block, 16 ns a run, /tmp/runs/fbchain/chain) unless named otherwise. None of them is in the
schematic.

1. A second CML stage DC-coupled into one output inverter, its pair on mp and mn with a 12x tail
   and a 2 kOhm load (18 MOS devices): at ss_hot its output swung 0.32 to 1.08 V, but it stayed
   below the inverter's threshold only briefly, and the output reached 0.56 V. A PMOS-heavy
   inverter raised that to 0.75 V.
2. The same, DC-coupled, with 16x select tails, 12 um pairs and 1.2 kOhm loads: mp swung only
   0.78 to 1.13 V at slow-cold, with the tail node at 0.25 V.
3. One more inverter after the old converter (19 MOS): full swing at ss_hot (-0.01 to 1.19 V,
   15 div2 cycles a period), but it leaves the first inverter as it was, and that swung 0.42 to
   0.71 V at slow-cold.
4. The first inverter's PMOS replaced by a 2 kOhm load (18 MOS): that stage swung 0.49 to 0.98 V
   at slow-cold, but it rests above the next inverter's threshold, and the output stayed high.
5. Two resistor-loaded stages DC-coupled into two inverters: at slow-cold the second stage swung
   0.25 to 1.04 V, but the output did not go below 0.41 V. With a 1.5 um NMOS in the first
   inverter slow-cold divided at 7.5 GHz, and the output at ss_hot reached only 1.07 V.
6. As stages 1 to 3 of the fix with 4 um stage NMOS, 2 kOhm loads and a 6 um by 3 um output inverter after the
   self-biased inverter (19 MOS): the whole deck at ss_hot and tt held 30 cycles in every fb
   period, but the testbench at slow-cold failed at 8.1 GHz (50 to 66 cycles a period), where
   the output reached only 0.96 V. Without the output inverter the chain failed at ss_hot. At
   slow-cold and 8.1 GHz, a wider output inverter alone loaded the self-biased inverter (out 0.02
   to 0.90 V), 6 um stages on 1.5 kOhm alone gave 40 cycles a period, and the taper alone gave 21
   and 36. Both together, the fix, divide there.
7. cmldiv2 on a 1 um mirror diode, which would take 54.6 uA at ss_hot, with the divmux of
   attempt 6: the chain divided at ss_hot (8.1 GHz) and fast-hot-low (7.5 GHz) but not at
   slow-cold (8.1 GHz), where the latch outputs swing only 0.32 V. With the present divmux the
   same diode divided at fast-hot-low and 6.9 GHz and at slow-cold and 8.1 GHz (chain-only deck,
   16 ns each, 30 cycles in each fb period). It has not been run at the other corners and
   frequencies, in the testbench or in the whole deck, so cmldiv2 keeps its 0.3 um diode.
