# Output buffer: tail current short of the mirror ratio

## What failed

With a 2 um / 0.26 um diode and tails at 16:1 and 48:1, the tails gave 0.67 mA and 2.03 mA instead of 0.8 mA and 2.4 mA. Going to L = 0.5 um alone did not help. The serializer load model showed the same fault, with 0.85 mA in a tail set for 1 mA (schematic-level netlist, operating point at tt).

## Cause

The diode's overdrive was about 0.28 V, because the long devices have a low threshold (about 0.28 V at L = 0.5 um against 0.47 V at 0.13 um), so the saturation voltage of 0.25 V exceeded the 0.21 V that the tails had left. The tails sit at 0.2 to 0.3 V while the diode sits at 0.47 to 0.56 V, and their output conductance is high at these lengths.

## Fix

The unit was widened to 4 um / 0.5 um, which lowers the overdrive. The second-stage pair was widened to 20 um to lift its tail node to 0.26 V, and the serializer load tail was widened to 88 um against an 8 um diode. The outbuf tails now give 0.71 mA and 2.17 mA, about 0.9 of the ratio, and the serializer tail gives 0.99 mA (schematic, outbuf bench operating point at tt). The remaining shortfall is accepted for the first cut because the output swing has a wide margin. If more accuracy is needed, a cascode or a diode biased at the tail voltage will be required.
