# Window comparator: kickback offset on the references

## What failed

With vctrl, vlo and vhi each driven through 1 kOhm and no capacitance, the low threshold sat 12 mV above vlo and the high threshold 8 mV below vhi (schematic prototype netlist at tt, before the fix).

## Cause

vctrl feeds the gates of both comparators, so it collects the kickback of both at each clock edge, while vlo and vhi each see one. The unequal disturbance at the decision instant appears as an offset.

## Fix

The testbench now loads vctrl with the filter's 3 pF C2, which sits directly on vctrl in the lpf, and the bias block places 1 pF of MIM on vmid, vlo and vhi. The offsets drop to 4.8 mV (low) and -2.5 mV (high) at tt, and stay within 7.2 mV at ss_hot and ff_cold (schematic, benches/blocks/vwin.sp).

## At the crossings

At slow-cold the NMOS inputs at vwlo (0.43 V) work below threshold, the decision near vwlo does
not finish within the decision pulse, and the latches keep their old state. The low threshold
then sits 25.5 mV above vwlo with 35.6 mV of hysteresis. At fast-hot-low the low threshold sits
29.3 mV below vwlo with little hysteresis, so that offset does not come from speed (schematic,
vwin block testbench at both crossings). The idle reference input on q sets it (attempt 3).

## Attempts

The quick runs below use a shortened copy of the vwin block testbench that ramps vctrl from 0.33
to 0.53 V and back at the same 3 mV a clock and leaves out the filter-charge part. On the present
schematic it gives a low offset of +25.0 mV and 37.3 mV of hysteresis at slow-cold, and -27.7 mV
at fast-hot-low.

1. Inputs, dummy, tail and select switches 8 um wide instead of 4 um. The shortened testbench
   gave a low offset of -1.9 mV and 5.1 mV of hysteresis at slow-cold, and -30.3 mV at
   fast-hot-low. The full testbench at slow-cold gave a low offset of -4.2 mV and 3.6 mV of
   hysteresis, but a high offset of -40.8 mV and 5.08 fC of alternate-cycle charge against
   0.15 fC, so the change was dropped (schematic).
2. A longer decision pulse, with the long-L clkd inverter at L 3 um and 4 um instead of 2 um. The
   shortened testbench gave a low offset of 7.9 and 1.5 mV and 17.5 and 14.0 mV of hysteresis at
   slow-cold (schematic). It was not run at the other corners or for the alternate-cycle charge,
   and it cannot move the offset at fast-hot-low.
3. Diagnosis at fast-hot-low on the shortened testbench. With the drain of the idle vwhi input
   moved from q to vss the low offset became +52.7 mV, and with the source nodes of all three
   inputs pulled to vdd during reset it became -40.3 mV (schematic). The idle input, whose gate
   at vwhi keeps its channel inverted at the fast corner, loads q more than the off dummy
   (gate at vss) loads p. A dummy on p that matches it, such as off-tail copies with their gates
   on vwhi and vwlo and a matching copy on q with its gate on vctrl, was not tried, and the
   schematic is unchanged.
