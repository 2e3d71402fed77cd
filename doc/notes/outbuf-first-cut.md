# Output buffer, first cut

The output buffer takes the divider tank (dp, dn) through 37 fF MIMs onto the gates of a small CML stage. The gates are biased through 20 kOhm rppd resistors from vcm, an rppd divider at about 0.94 V that is held by a MIM. The first stage (8 um pair, 0.8 mA set, 590 Ohm loads) drives a second stage (20 um pair, 2.4 mA set, 186 Ohm loads) whose drains are outp and outn. Both tails mirror ib from a 4 um / 0.5 um diode at 16:1 and 48:1.

The tank sees only the coupling MIM in series with the first-stage gate, so the input capacitance stays near 14 fF per side. The divider tank holds about 2.4 pF per side, so the buffer pulls it by well under 1 %.

## Testbench

The outbuf block bench drives a 3.75 GHz differential sine at 0 V DC through 100 Ohm per side and loads the outputs with the serializer input (serload) and 10 fF per side for the divmux b inputs. It runs 0.5 V and 1 V peak differential and prints, per amplitude:

| Figure | Meaning |
|---|---|
| swing_mvpp | differential peak-to-peak at the serializer input |
| duty_pct | high time of v(outp) - v(outn) over four periods |
| idd_ma | current from the outbuf vdd pin |
| current_total_ma | idd_ma plus the 50 uA of ib |
| cin_ff | per-side input capacitance from the fundamental of the input current |
| out_cm_v | mean of (outp + outn)/2 |

It also prints cin_small_signal_ff, the same capacitance from an AC analysis at the operating point.

To run it, netlist the schematic (`make build/outbuf.spice`) and start ngspice on the bench from a run folder that holds the kit's `.spiceinit`. For ss_hot and ff_cold, use a copy of the bench with the corner header swapped.

## Results

All figures come from the schematic (pre-layout, kit junction areas, estimated wire loads) in the outbuf block bench at each corner.

| Corner | Input (V peak diff) | swing_mvpp | duty_pct | current_total_ma | cin_ff | out_cm_v |
|---|---|---|---|---|---|---|
| tt | 0.5 | 747 | 49.98 | 3.09 | 14.3 | 0.995 |
| tt | 1.0 | 855 | 49.99 | 3.15 | 13.3 | 0.993 |
| ss_hot | 0.5 | 698 | 49.97 | 2.87 | 14.1 | 0.932 |
| ss_hot | 1.0 | 858 | 49.97 | 2.96 | 13.3 | 0.927 |
| ff_cold | 0.5 | 725 | 49.99 | 3.26 | 14.3 | 1.064 |
| ff_cold | 1.0 | 819 | 49.99 | 3.31 | 13.3 | 1.062 |

The small-signal input capacitance is 14.7 fF at tt, 14.5 fF at ss_hot and 14.8 fF at ff_cold (same runs).

## Limits of these results

The duty cycle above comes from a clean differential sine with matched devices, so it shows only that the buffer adds no systematic skew. The specification's duty row needs the extracted divider and buffer in a fixed-seed mismatch run, which has not been run. The bias current is an ideal 50 uA here, so its spread over corners from the bias block is not included.
