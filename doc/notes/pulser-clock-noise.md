# Pulser: clock-path noise runs

## What failed

A transient-noise deck of the pulser's clock path at tt was stopped after 234 minutes of one core without a result, so the model bench had no figure for the sampling edge's jitter. The first stage-by-stage deck, which holds each stage's input by a source, sweeps it to the stage's trip point and runs `.noise` there, took 113 s for its first stage and 72 s for its last at tt, and in one run the operating point at the trip level failed outright (bias block at NaN). Most sweep points fell back to gmin and then source stepping.

## Cause

With clks held between the rails, nodes of the pulser and the sampler that the clocks normally set lose their DC path, and the downstream stages sit near their own thresholds. Newton's method then lost the sweep's continuation at many points, and the operating point from scratch at the trip level depended on where the sweep's interpolation put it.

## Fix

The stage decks carry `.options rshunt=1e9`, which gives every node 1 nS to ground. Its noise (1.7e-29 A²/Hz) and load are far below an inverter's at its trip point. The input sweep uses 20 mV steps, whose interpolation puts the output within 4 mV of vdd/2. The five stage decks then took 9 s and the two-edge transient 19 s of CPU at tt (model bench, run /work/scratch/noise/model_tt, schematic), and the model bench checks that each stage's output sits within 20 mV of vdd/2 at the found level.
