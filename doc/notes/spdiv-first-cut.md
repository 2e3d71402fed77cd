# Divider and centre-tap buffer, first cut

## Design

spdiv is a cross-coupled pair of sg13_lv_nmos (55 um, 0.13 um, sources at vss) across the divider coil, with no supply pin. The only drive is vcobuf at the coil's centre tap. The ct coil (lct = 0.8 nH, from ct to vss) keeps ct, dp and dn at 0 V DC, so the pair conducts only on the positive peaks of the 7.5 GHz ct swing. The tank holds C1 (20 x 30.2 um MIM) across dp-dn and a 3-bit binary bank. Each bit is a pair of MIMs from dp and dn to the drain and source of an NMOS switch whose gate is the trim bit. Both switch nodes go to vss through 10 kOhm rppd resistors. A higher code adds capacitance and lowers the divider frequency.

vcobuf takes inp through a MIM onto M8 (120 um), whose source is held by a 2.4 pF MIM and fed by a 4.5 mA tail mirrored 90:1 from ib. The M9 cascode (gate at vdd when enabled) carries the current to x, where M10 (PMOS, 240 um, gate also coupled from inp) pushes in the other half cycle. x drives ct through C5 (16 x 16 um), which forms an L match with the ct coil. inn carries matching dummy loads. With en = 0 the mirror gate, the cascode gate and the M8 bias all go to vss.

| Block | Ports |
|---|---|
| vcobuf | inp inn ct en ib vdd vss |
| spdiv | dp dn trim2 trim1 trim0 vss |

## Testbench

The divider block bench drives inp and inn with a 7.5 GHz sine (0.6 V common mode, 0.9 V peak differential, 25 Ohm per side) and connects vcobuf, the ct coil (lct = 0.8n on the instance), the divider coil, spdiv and outbuf, with 40 fF on each outbuf output for the serializer and divmux inputs. Run it from a folder that holds the kit's `.spiceinit`:

```
PDK=ihp-sg13g2 ngspice -b /work/main/benches/blocks/divider.sp
```

Because the pair is symmetric and noiseless, the bench starts the divider with `.ic v(dp)=0.05 v(dn)=-0.05`. The operating point is solved with these nodes held, which leaves a differential current in the divider coil at t = 0. Each run lasts 16 ns and is judged from 12 ns: it divides when nine rising dp-dn crossings span 16 input cycles within 3 ps and the dp-dn swing exceeds 0.05 V peak.

The bench tries every code at 7.5 GHz and keeps the centre of the dividing codes (or the end code when the dividing set touches one end alone). It prints ct_peak_v, vcobuf_ma, divides and vd_peak_v for that code, the same figures with en = 0, and lock_low_ghz and lock_high_ghz by a five-step bisection. With `-D all_codes` it also bisects both edges of every code (four steps) and prints code_N_low_ghz, code_N_high_ghz and code_N_centre_ghz. The default run takes about 1.5 minutes, and about 5 minutes with all codes.

For ss_hot and ff_cold, use a copy of the bench with the corner header swapped.

## Results

All figures come from the schematic (pre-layout, kit junction areas, estimated wire loads) in the divider block bench.

| Corner | Code kept | Codes dividing at 7.5 GHz | ct_peak_v | vcobuf_ma | vd_peak_v | Divides (GHz) |
|---|---|---|---|---|---|---|
| tt | 3 | 0 to 7 | 0.624 | 4.25 | 0.315 | 7.325 to 8.05 |
| ss_hot | 1 | 1 and 2, about 0.05 V swing | 0.618 | 3.54 | 0.053 | marginal (see below) |
| ff_cold | 7 (bank end) | 4 to 7 | 0.607 | 4.59 | 0.365 | 7.369 to 7.975 |

With en = 0 the dp-dn swing stays below 0.2 mV at every corner, ct still shows 0.13 to 0.15 V peak fed from inp through M10, and vcobuf draws under 1 uA.

Each code's locking range at tt, from the `-D all_codes` run with 20 fF per side standing in for outbuf (an earlier run of the same schematic):

| Code | Low (GHz) | High (GHz) | Centre (GHz) |
|---|---|---|---|
| 0 | 7.473 | 8.392 | 7.933 |
| 1 | 7.422 | 8.228 | 7.825 |
| 2 | 7.370 | 8.114 | 7.742 |
| 3 | 7.319 | 8.000 | 7.659 |
| 4 | 7.267 | 7.886 | 7.577 |
| 5 | 7.216 | 7.772 | 7.494 |
| 6 | 7.164 | 7.658 | 7.411 |
| 7 | 7.113 | 7.544 | 7.328 |

The upper edge moves 1.5 % a code, but the centre of the locking range moves only about 1.1 % a code, so the centres span +4.1 % and -3.8 % about the middle of the bank, short of +-5.25 %. The worst code (7) locks over +-2.9 % about its centre.

## Limits of these results

- ss_hot divides only at its start-up threshold. The cause and the next steps are in the note on weak division at ss_hot.
- At tt the kept code divides from 7.325 GHz, which meets 7.35 GHz but not the 7.25 GHz aim.
- The outbuf input in these runs is its schematic. Its own bench covers inputs of 0.5 and 1 V peak differential, and the divider gives 0.32 V peak at the middle of its range and less near the edges.
- The trim bank has not been run with the code forced to its ends at both locking edges, and the run did not cover slow-cold.
