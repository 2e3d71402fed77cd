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

## Next step

The conversion needs gain that does not rest on inverters near their threshold, such as a CML
stage with regenerative PMOS loads in parallel with diode loads, sized at slow-cold, ahead of the
first inverter.
