# Divider and centre-tap buffer

## Design

spdiv is a pair of sg13_lv_nmos (40 um, 0.13 um, sources at vss) across the divider coil, with no supply pin. Each gate takes the opposite drain through an 18 x 18 um MIM and is biased from vlo through 8 kOhm. The only drive is vcobuf at the coil's centre tap. The ct coil (1.0 nH, from ct to vss) keeps ct, dp and dn at 0 V DC, so no DC current flows in the pair and all of its power comes from the 7.5 GHz swing at ct. The tank holds C1 (20 x 13.2 um MIM) across dp-dn and a 3-bit binary bank. Each bit is a pair of MIMs from dp and dn to the drain and source of an NMOS switch whose gate is the trim bit. The plates are biased through 20 kOhm from a small inverter on vhi, so an off switch has its plates at vhi. A higher code adds capacitance and lowers the divider's frequency by about 2.5 % a step.

vcobuf takes inp through a MIM onto M8 (120 um), whose source is held by a 2.4 pF MIM and fed by a 4.5 mA tail mirrored 90:1 from ib. The M9 cascode carries the current to x, where M10 (PMOS, 240 um, gate also coupled from inp) pushes in the other half cycle. x drives ct through C5 (16 x 16 um), which forms an L match with the ct coil. inn carries matching dummy loads. Every bias node settles in about 1 ns (see the note on vcobuf's self-bias).

| Block | Ports |
|---|---|
| vcobuf | inp inn ct en ib vdd vss |
| spdiv | dp dn trim2 trim1 trim0 vlo vhi vss |
| div_coil | a b ct sub (3.2 nH, Q 10 at 3.75 GHz) |
| ct_coil | a b sub (1.0 nH, Q 10 at 7.5 GHz) |

vlo and vhi come from the bias block's ladder. spdiv draws no DC current from either.

## Testbench

The divider and duty benches are one command bench, `python3 -m lepod.dividerbench divider` or `duty`, listed in signoff/lepod.toml. Each run at a corner goes as follows:

1. The oscillator (band 8, vctrl at vmid) runs with its coil, vcobuf, the ct and divider coils, spdiv, outbuf, the serializer load, the sampler and cmldiv2, all on the bias block. The bench reads the tank's amplitude and common level, and the tank's loss resistance at the oscillator's pins, which is the source impedance of a current-limited LC oscillator.
2. A sine source with that common level, through that resistance per side, then drives vcobuf at any frequency. Its amplitude is set so that the tank nodes see the oscillator's own amplitude at the oscillator's frequency.
3. Every trim code is run at 7.5 GHz, and the code is kept as the logic keeps it.
4. The divider bench bisects both locking edges of that code to 4 MHz between 7.5 GHz and 6.0 or 9.6 GHz, which must not divide. It then adds tank loss in steps of 1.5, 2 and 3 times the tank's own conductance to find the start-up margin.

A run divides when, over the last 14 ns of 36 ns (the duty bench uses the last 10 ns of 20 ns), every period of dp - dn lies within 5 % of two input periods, the mean frequency lies within 0.2 % of half the input, every cycle swings at least 0.4 V peak to peak, and the smallest cycle swing is at least 0.85 of the largest. The pair is started with 0.1 V across dp-dn.

| Figure | Meaning |
|---|---|
| lock_low_ghz, lock_high_ghz | the transistor oscillator's frequencies just beyond 7.35 and 7.65 GHz at which the kept code divides (see the note on the divider's oscillator drive) |
| range_margin_mhz | the nearer of those two frequencies' distances beyond 7.35 and 7.65 GHz |
| fitted_low_ghz, fitted_high_ghz | locking edges of the kept code with the fitted source, beyond the oscillator's range |
| trim_code | code kept |
| ct_peak_v | half the peak-to-peak of ct at 7.5 GHz |
| vcobuf_ma | current from vcobuf's supply at 7.5 GHz |
| trim_plate_min_v | lowest voltage on any plate of an off switch at 7.5 GHz, over every dividing code |
| tank_ohm | tank's parallel resistance at the kept code (AC) |
| startup_margin | largest tested loss factor at which the divider still starts |
| duty_pct, swing_mvpp | differential duty cycle and peak-to-peak at the serializer input |
| spdiv_offset_mv, outbuf_offset_mv | threshold difference of each input pair at the operating point, which is zero without mismatch |

To run one bench at one corner while you work (the duty row also runs 20 mismatch samples, five at a time, unless you give `--samples 0`):

```
signoff sim signoff/lepod.toml divider --corner ss_hot
signoff sim signoff/lepod.toml duty --corner tt --samples 0
```

For the crossings, set SIGNOFF_HEADER to a header of that corner, SIGNOFF_NETLIST to the netlists of the seven blocks, SIGNOFF_DIR to a run folder and SIGNOFF_VDD, and start the module with `--trim 0` or `--trim 7` to force a code.

## Results

See the note on the crossing runs for every figure at the corners and crossings.
