# divmux: CML to CMOS at ss_hot

## What failed

Two converters were tried before the present one, and both gave a rail-to-rail clock at tt but not at ss_hot.

- A differential pair with a PMOS mirror load, followed by inverters. At ss_hot the mirror output swung
  between about 0.3 V and 0.9 V around a level that did not match the inverter threshold, so the inverters
  stayed high or low.
- A second CML stage DC-coupled into an inverter with a high threshold. The CML level and the inverter
  threshold move apart over the corners, and the clock stopped at every corner.

## Cause

An sg13_lv_nmos inverter biased at its own threshold works near weak inversion at ss_hot (1.14 V, 125 C), so a
small input gives it almost no gain at 3.75 GHz. A fan-out-of-3 inverter of the kit models takes about 72 ps at
ss_hot against 50 ps at tt (inverter chain, model only), and the tspc15 clock input is about 70 fF (estimate
from its gate widths).

## Fix

The select stage is a CML pair per input with a switched tail and 2.4 kOhm rppd loads, for the largest swing
on mp that still settles within a half period. mp is coupled through a 54 fF MIM into an inverter held at its
own threshold by a 20 kOhm feedback resistor, so the threshold follows the corner. Four more inverters taper up by about 2 per stage to
the clock load.

## Start-up

The coupling node settles in a few nanoseconds after the clock appears. Until it has settled the duty cycle
of out is far from 50 %, and tspc15 miscounts. Just after the clock appeared at ss_hot its high phase was 220 ps
of a 268 ps period, and with rst released 3 ns after the tank drive started the counts were 2 to 5 (schematic,
fbdiv block testbench chain at ss_hot).
With rst released at 5 ns, as the block testbench now does, the chain counts 15 in every period. Keep tspc15 in
reset until the clock has run for about 5 ns.

| Corner | out low, high | Counts per tspc15 period | Supply current | Source |
|---|---|---|---|---|
| tt | -0.04 V, 1.28 V | 15, 15 | 1.66 mA | schematic, fbdiv block testbench |
| ss_hot | -0.04 V, 1.19 V | 15, 15 | 1.36 mA | schematic, fbdiv block testbench |
| ff_cold | -0.04 V, 1.32 V | 15, 15 | 1.84 mA | schematic, fbdiv block testbench |

The sel = 1 path (outbuf pair) has not been simulated yet. The testbench holds bp and bn at 0.9 V and 0.8 V.

## Replaced

This converter miscounted at ss_hot in the whole transistor deck, where outbuf drives the
unselected pair. It has been replaced by resistor-loaded gain stages (see divmux: a clock that
tspc15 counts at every corner).
