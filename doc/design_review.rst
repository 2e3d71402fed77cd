Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and ran no simulation. Each finding below has its failing case, its severity, the fix
that the design carries, and the bench or test that covers it today. A finding whose covering run
does not exist yet says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status today
   * - 1
     - A 6 mA CML buffer cannot drive the divider's centre tap (0.3 to 0.45 pF) to 0.5 V peak,
       and a buffer large enough to do so breaks the power budget.
     - high
     - The ct coil resonates the centre-tap node at 7.5 GHz, so vcobuf, a cascoded
       transconductor coupled through a MIM, supplies only real power.
     - Partly met. The ct coil resonates the centre tap and vcobuf supplies real power. The divider
       bench prints ct_peak_v and vcobuf_ma at every corner: 0.40 to 0.48 V peak at 3.6 to 5.2 mA
       over the corners and crossings, short of the plan's 0.6 V, while the start-up margin holds
       at every corner but fast-hot-low. The neutralized vcobuf gives 0.426 V at ss_hot (0.457 V
       before). Pending as vcobuf_ct_swing.
   * - 2
     - 100 fF hold capacitors switched onto the tank pull the oscillator by about 2 % in each
       track phase, a spur far above the limit.
     - high
     - Hold capacitors of 25 to 50 fF and a dummy sampler in antiphase keep the tank load
       constant.
     - Open on the joined blocks. The spur bench measures the oscillator's phase in lock with the
       sampler, dummy, gm cell, filter and the pump off. Before the blocks were joined it read
       -60.3 dBc at tt; on the joined blocks its loop runs 3 to 6 MHz from 7.5 GHz once the
       reference starts, so the bench fails at every corner (lepod:spec:reference_spur on the
       pending list). Part of that was a net clash in the top level, where the pump's dn was the
       divider's dn and the bench grounded it; with the pump on nets of its own the loop still
       runs 4.8 MHz off at tt (CI's run of 254bf80), from the tank's drift at a fixed vctrl, the
       reference's pull when it starts and a first sampling edge placed from the stand-in's lag.
   * - 3
     - A pulse made of gate delays spreads the loop gain so far that the bandwidth leaves
       2.5 to 7.5 MHz at the slow and fast corners.
     - high
     - The pulse is timed by a bias current into a MIM, and the logic sets gm[1:0] from a
       measured Kvco.
     - Met in the model. The model bench chooses gm from Kvco at the corner; Kpd.R.Kvco spreads
       1.89:1 over tt, ss_hot and ff_cold with the bandwidth inside 2.5 to 7.5 MHz and the margin
       above 63 degrees (model bench).
   * - 4
     - A fine range of 1.3 steps at tt leaves an overlap near 6 % at ss_hot.
     - high
     - Fine range of at least 1.6 steps at tt and 1.43 at ss_hot.
     - Met. The vco bench's least fine range is 3.4 band steps at ss_hot and 4.1 at tt.
   * - 5
     - A TSPC divide-by-15 with two gates in the full-rate loop drops edges at ss_hot.
     - medium
     - One gate in the full-rate loop, and the divider must work up to 4.5 GHz at ss_hot.
     - Met without margin. tspc15 alone divides 4.5 GHz at ss_hot and fails at 5 GHz (fbdiv block
       testbench); the logic bench reads a count that stays low at the top band as a divider fault
       (divider_slow case).
   * - 6
     - Band search ties at a band edge keep a band with no fine range left.
     - high
     - vwin checks vctrl after frequency lock and the band steps once. The budget counts every
       window.
     - Met on the plant. The logic checks vwin after frequency lock and steps the band once; the
       logic bench has band-edge ties both ways.
   * - 7
     - Powering down cmldiv2 after hand-off steps the oscillator by 21 to 42 MHz.
     - high
     - cmldiv2 stays on after start-up, and every later state change must move the oscillator
       by at most 0.2 MHz.
     - Partly met. cmldiv2 stays on after start-up. The vco bench measures the pull of sel (at most
       0.14 MHz). A MIM in vcobuf (C8) now makes the gate-drain charge of its PMOS common to both
       tank sides, and the divider stopping pulled by 0.028 MHz at ss_hot (vco bench, with C8 at
       9.7 um); the vco bench has not been rerun on the final C8 and cascode-gate switch, and at tt
       and ff_cold no trim code stops the divider. Pending as vco_pull_divider.
   * - 8
     - With no code dividing, a count window never ends and the IP hangs.
     - medium
     - Every window has a time-out. On a trim failure sel returns to 0, lock is kept and the
       flag sticks.
     - Met. Every count window has a time-out; on trim failure sel returns to 0, lock is kept and
       trim_fail sticks (logic bench cases trim_impossible and divider_silent).
   * - 9
     - Drift between cnt and clk125 makes an exact-count lock check restart a locked loop.
     - medium
     - A free-running difference of four cnt counts against clk125, with lol at plus or minus 2.
     - Met. Lock detection uses a free-running difference of four cnt counts against clk125 with
       lol at plus or minus 2 (logic bench cases edge_drift, offset_above and offset_below).
   * - 10
     - Seven trim steps of 1.2 % cannot span the MIM spread, and a centre taken from a set cut
       short by the bank end misses 7.65 GHz.
     - high
     - Step about 1.5 %, span at least plus or minus 5.25 %, worst-code locking range at least
       plus or minus 2.85 %. The end code is kept at a bank end and trim_edge is set.
     - Met on the schematic, with a wider step. The divider bench chooses the code as the logic
       does and bisects both edges: the trim step is about 2.5 % and the span about 8.8 % each way
       at tt, because the logic keeps a code one step clear of a dividing edge, so one step must
       cover 2 %.
   * - 11
     - A transistor loop of 40 reference cycles cannot show that a slow loop has settled.
     - high
     - The run length comes from a linear loop estimate made from the oscillator gain and
       amplitude that the bench measures, and locked is judged on the last 10 cycles. A 20 ns
       slice is timed first.
     - Met. The loop bench takes the run length from the model with the detector measured at the
       corner and judges locked on the last 10 cycles, by the specification's two runs at every
       corner.

First-loop review
-----------------

The first closed loop was read as a whole at a review: every leaf netlist, the coils and top level, the block
benches, the notes and the lock transient, with one oscillator run at tt to confirm a cause and a mutation run of
the measurement and bench code. Figures in the failing cases come from the schematic netlists of that loop. The
status column names the bench that covers each fix today and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status today
   * - 12
     - The gm cell at code 0 saturates at 10 uA, about 4 ps from lock, so the loop slews at about 1
       ps a cycle and holds only about 0.8 MHz of frequency error. A 3.6 MHz preset error slipped
       cycles at tt and ff_cold.
     - high
     - A degenerated gm cell, linear within 10 % to plus or minus 0.3 V of held input, so the loop
       holds at least 1 MHz at its lowest-gain corner. The model uses the measured characteristic.
     - Partly met. gmcell is a degenerated pair with cascoded, source-switched outputs, within 7 %
       of linear at 0.3 V of held input at tt, ss_hot, ff_cold and slow-cold (14.6 % at fast-hot-
       low). Its charge stays within 10 % of linear over only 3 to 8 ps of sampling phase, and the
       charge at zero input is -5 to -15 fC (pd bench). The model and the loop bench use the
       characteristic measured at the corner. Pending as gmcell_dynamic_offset and
       detector_phase_range.
   * - 13
     - The divider pair sits at its start-up threshold. At ss_hot only codes 1 and 2 divided, with
       0.05 V of swing.
     - high
     - A start-up margin of at least 1.5 against 2RC/L at ss_hot and slow-cold at the real ct
       amplitude.
     - Met on the schematic. spdiv cross-couples a 40 um pair through MIMs with the gates biased
       from vlo, on a 3.2 nH coil, with its fixed tank MIM sized so that every code divides at
       fast-hot-low. The start-up margin against 2RC/L is at least 1.5 at tt, ss_hot, slow-cold
       and fast-hot-low, and 2 at ff_cold with code 3; code 4, which the logic keeps there, was
       not run alone (divider bench, schematic).
   * - 14
     - Off trim switches conduct at every negative peak (dp reaches -0.79 V with the gate at 0 V),
       so the trim step and the tank loss move with swing and temperature.
     - high
     - Off plates held at a positive level.
     - Met on the schematic. Off plates are held at vhi by a small inverter per bit powered from
       vhi; the lowest off plate stays at 0.18 to 0.37 V at every corner and crossing (divider
       bench, trim_plate_min_v). The plate-to-gate voltage is not yet checked against the kit's
       rating (finding 45).
   * - 15
     - At a fixed vctrl the oscillator moves by 3.4 to 8.3 MHz over 10 to 46 ns after start, ten
       times the detector's hold-in.
     - medium
     - Within 0.5 MHz of the final value 10 ns after start, and every state change after hand-off
       pulls by at most 0.15 MHz.
     - Partly met. 10 ns after start the oscillator is 0.30 MHz from its final frequency at ss_hot
       (vco bench, settle_mhz), and was 2.92 and 4.61 MHz at tt and ff_cold before vcobuf's gate bias
       was made stiffer. The slow node is the oscillator's varactor gate bias (vgate), which settles
       with about 30 ns; with it held ideal, the tt error at 10 ns falls to about 1.5 MHz (deck by
       hand). The divider stopping pulled by 0.028 MHz at ss_hot once vcobuf's PMOS was neutralized;
       sel and the gm cell's enable pull by at most 0.06 MHz. Pending as loop_settling_drift and
       vco_pull_divider.
   * - 16
     - A fixed band falls by 35.7 MHz from -40 to 125 C, while 50 mV is left past a vwin threshold,
       so a band accepted cold loses lock hot.
     - high
     - vwin thresholds inward by the drift, and a fine range of at least one step plus twice the
       drift at every process corner.
     - Open. With the real bias block a fixed band drifts by 109, 70 and 132 MHz from -40 to 125 C
       at tt, ss_hot and ff_cold, because the bias current rises with temperature, so the window
       margin is -58, +4.6 and -90 MHz (vco bench on the joined blocks). A trial bias core with
       rsil degeneration for the oscillator alone gave +46.0, +100.4 and +73.7 MHz, but its tt
       band sweep held three outlying runs (band overlap -3918 %), so it is not in the schematic.
       vwlo and vwhi are separate outputs of the bias block. Pending as review_band_drift.
   * - 17
     - The oscillator pushes by about -0.7 GHz/V, so 10 mV of 250 MHz ripple on vdd gives a spur
       near the limit.
     - medium
     - Pushing at each corner in the datasheet and a spur case with 10 mV of ripple on vdd.
     - Partly met. The vco bench prints pushing at every corner (-485 to -830 MHz/V) and the spur
       bench has a case with 10 mV of 250 MHz ripple on vdd (spur_ripple_dbc).
   * - 18
     - About 11 mVpp of 15 GHz ripple sits on vctrl from the varactors' common-mode charge.
     - low
     - An RC at the varactors' control node.
     - Met. An RC of about 4 kOhm and 0.49 pF at the varactors' control node leaves 1.0 to 1.3 mVpp
       of ripple on vctrl at the corners (vco bench, filter held at vmid).
   * - 19
     - The divide-by-15 ring also holds 3- and 5-state cycles, and a miscount stays until reset.
     - medium
     - A self-correcting divide-by-3 at full rate, then divide-by-5.
     - Met on the schematic. tspc15 is a self-correcting divide-by-3 at full rate followed by a
       divide-by-5; the fbdiv block testbench starts it from all 17 wrong states at every corner
       and both crossings, and every one recovers.
   * - 20
     - Wire loads are missing on the tank, the sampler's main and dummy nodes, the gm cell and the
       filter.
     - medium
     - Estimated wire loads on main and dummy nodes alike, the dummy retuned.
     - Met. Estimated wire loads sit on the tank (20 fF a side), the varactor nodes, the sampler's
       main and dummy hold nodes alike, and the dummy is retuned with a gate replica of the gm cell
       input (tank load within 0.46 fF at every corner and crossing, ac of sampler and gm cell).
   * - 21
     - 549 MOS devices cost 38 to 47 s of CPU a reference cycle, and 348 of them sit in blocks
       that do no work in lock (the dividers, which still toggle, the pfd, pulser, vwin and hold
       decode).
     - high
     - Fewer devices in the pfd, pulser, divide-by-15, vwin and hold decode, and the CPU per cycle
       printed at every corner.
     - Partly met. pfd, tspc15, vwin, lpf, divmux and the pulser hold 446 MOS in the whole deck
       instead of 549 (doc/notes/idle-device-count.md). The loop bench prints cpu_s_per_cycle at
       every corner; it is about 15 to 23 s on this machine under load, against the 25 s aimed at
       tt.
   * - 22
     - The loop bench used tables measured at tt at every corner, so the ff_cold run started 36 ps
       out.
     - high
     - Every parameter measured at the corner in the same run.
     - Met in the loop and model benches, but for the start. The loop bench measures the detector's
       charge against held input at every gm code, the sampler's share of the swing, the filter's
       resistor and capacitors (2447 Ohm, 54.05 pF and 2.722 pF at ff_cold against 2.7 kOhm, 60 pF
       and 3 pF drawn) and the trim code at the corner in the same run, with the model bench's
       block decks, where each trim code
       starts on its own as in the transistor run (at ss_hot the loop keeps code 2 and spdiv
       divides, 15 cycles a reference cycle); the model bench
       takes every parameter at the corner. The settling run's start is placed 20 ps from the tt
       lock point, because the lock point moves by up to 7 ps between corners (lock_start_placement
       on the pending list).
   * - 23
     - Single changes to the lock judgement (window, tolerance, polarity, unwrap) left every test
       passing.
     - medium
     - Unit tests of the judgement on synthetic edges, both orders.
     - Met. tests/test_judge.py holds known-answer tests of the lock judgement on synthetic edges
       in both orders; they fail on a shortened window, a loosened tolerance, a swapped polarity
       and a wrong unwrap.
   * - 24
     - CI stops at a failed signoff before it prints the pending list.
     - low
     - Print the list whatever the verdict and keep the exit status.
     - Met. .ci/run prints signoff/pending whatever the verdict and keeps the exit status.
   * - 25
     - Loose ends: a figure name that differs from its row, a missing schematic skipped silently, a
       multiplier test that skips the top level, a plan target in the Limit column, no tests/cases.
     - low
     - Each mended.
     - Met. The loop bench prints agreement_pct, the row's own figure; the Makefile lists each
       schematic by name, so a missing one stops the build; tests/test_netlists.py checks
       ``spice/*.sp`` for m= on our own cells, with a case in tests/cases/; the README's Limit column
       holds the specification's limits only.

Review of the revised plan
--------------------------

The revised plan was read again and its cases worked by hand; nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status today
   * - 26
     - Kvco read at vwin's inward thresholds is known only within about 50 %, which can set gm two
       codes high.
     - high
     - Kvco points at 0.3 V and vdd - 0.3 V, separate from vwin's thresholds, with a count
       difference of at least 7.
     - Met. The logic counts at vlo and vhi (0.3 V and vdd - 0.3 V), apart from vwin's
       thresholds vwlo and vwhi, over windows of 16 pairs 176 edges apart. A replay of those windows
       on ideal edges reads Kvco within 11.5 % at 85 MHz/V and 0.6 % at 500 MHz/V (test in the
       pytest suite), and the logic bench's kvco_min and kvco_max cases choose gm 3 and 0.
   * - 27
     - Hold-in is fc times the linear input range over As, so a 2 MHz hold-in conflicts with the
       bandwidth row.
     - high
     - A hold-in of at least 1 MHz at the lowest-gain corner, against 0.5 MHz of settling and 0.15
       MHz of pull.
     - Partly met. The pd bench prints hold_in_mhz at each corner: 0.66 MHz at tt, 1.15 at ss_hot,
       1.64 at ff_cold, 0.21 at slow-cold and 1.25 at fast-hot-low, against 1 MHz. Pending as
       loop_pull_in.
   * - 28
     - With 16 bands over 7.0 to 8.0 GHz and 189 MHz/V at ss_hot, 102 MHz of fine range is
       available against 130 MHz needed.
     - medium
     - A mean Kvco of at least about 240 MHz/V at ss_hot.
     - Met at the process corners. Kvco near 7.5 GHz is 438 to 454 MHz/V and the mean over the band
       371 to 400 MHz/V at the corners (vco bench on the joined blocks). The band drift of finding
       16 grew with it, see there.
   * - 29
     - A 0.25 us band-search window resolves 3.1 %, so a wrong call at ss_hot can end 4 bands away.
     - medium
     - Windows of 1, 1, 2 and 2 us.
     - Met. The band search uses windows of 1, 1, 2 and 2 us (logic bench band-edge cases).
   * - 30
     - At the lowest-gain corner a transistor run needs about 100 cycles, 41 to 50 minutes even
       with fewer devices.
     - medium
     - The two-run scheme planned from the start, and the whole loop only where it fits in 30
       minutes.
     - Met. The loop bench uses the specification's two runs at every corner, planned from the
       start, and prints the settling run's length and the CPU per reference cycle.
   * - 31
     - A 0.2 MHz pull after hand-off gives a 1.07 ps peak phase error at the lowest gain.
     - low
     - Every state change after hand-off pulls by at most 0.15 MHz.
     - Partly met. The vco bench measures the pull of sel (at most 0.14 MHz) and of the gm cell's
       enable (at most 0.13 MHz in the pd bench); the divider stopping pulled by 0.028 MHz at ss_hot
       with vcobuf's PMOS neutralized, and is not measured at tt and ff_cold. The model does not yet
       take the pulls from block runs. Pending as vco_pull_divider and model_state_pull.

Corner and crossing runs of the first cut
-----------------------------------------

Each block bench of the first cut was run at tt, ss_hot, ff_cold and the two crossings (slow process at
-40 C and 1.14 V, slow-cold; fast process at 125 C and 1.14 V, fast-hot-low), schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status today
   * - 32
     - The bias current spreads from 30.9 to 78.7 uA over the crossings, so the gate pulse runs
       from 0.173 to 0.765 ns.
     - high
     - The pulse is timed by an R.C product, and every bench takes its currents from the real bias
       block.
     - Met for the pulse. The gate pulse is set by two gate-capacitor ramps against one rppd
       threshold, 0.345 to 0.452 ns over the corners and crossings on the real bias (pd bench).
       PMOS gate capacitors replace the MIM because the rppd and MIM product alone spreads by -20 %
       and +23 % over the corners. Every signoff bench takes its currents from the real bias block.
   * - 33
     - cmldiv2 cannot take its bias: it gets 1.0 uA at slow-cold and the feedback chain stops
       dividing.
     - high
     - A proper mirror input on cmldiv2.
     - Partly met. cmldiv2 takes its bias through a plain mirror input (46 of 49 uA at tt, 41 of
       56.5 uA at ss_hot, pin near 0.9 V), and the feedback chain divides 6.9 to 8.1 GHz at tt,
       ss_hot and ff_cold on the real bias (fbdiv block testbench). It fails at both crossings: at
       slow-cold divmux gives no CMOS clock, and at fast-hot-low cmldiv2's latches stay balanced
       (doc/notes/crossings-chain.md). A 1 um mirror diode with a split-bias divmux divides at both
       crossings, tt and ss_hot, but the whole transistor deck then fails its operating point at
       ss_hot, so it is not in the schematic. Pending as chain_crossings and cmldiv2_bias_ss_hot.
   * - 34
     - At slow-cold Kvco falls to 85 MHz/V and the least overlap to 7.1 %, and a lost start-up kick
       gave passing frequencies from a still tank.
     - high
     - A varactor bias that keeps the C-V step inside the vctrl range, and a bench that checks
       every band's amplitude.
     - Met. Varactor gates are coupled through MIMs and biased from a threshold replica, so Kvco
       near 7.5 GHz is 500 MHz/V and the least overlap 299 % at slow-cold (vco bench by hand). The
       vco bench fails when any band's tank swings below 0.3 V.
   * - 35
     - The lowest divided input is 7.369 GHz at ff_cold and 7.500 GHz at fast-hot-low, and outbuf
       gives 97 mVpp at ss_hot from the divider's own swing.
     - high
     - As 13 and 14, with the bank centred so that the fast corners keep codes.
     - Met on the schematic. The kept code divides past 7.35 and 7.65 GHz at every corner and both
       crossings, and outbuf gives 489 to 810 mVpp from the divider's own swing (divider and duty
       benches). The low edge at fast-hot-low clears 7.35 GHz by only 20 MHz.
   * - 36
     - Benches used ideal stimuli fixed over corners.
     - high
     - Each signoff bench drives its block from its real neighbour at the corner, with the real
       bias block.
     - Partly met. The vco, pd, spur, model and loop benches drive each block from its real
       neighbour at the corner and take currents from the real bias block. The divider and duty
       benches drive vcobuf from a source fitted to the real oscillator's swing, level and loss at
       the corner in the same run, because their bisection needs a swept frequency.
   * - 37
     - A failed measure kept its old value, sentinels were printed as counts, and the divider judge
       called 0.05 V in 16 ns a division.
     - medium
     - Every bench fails on a missing measure, prints no sentinel, and the divider's judge needs a
       settled swing and resolves 5 MHz or better.
     - Met. Every signoff bench fails on a missing measure, a tank that does not oscillate or a
       divider that does not divide, and prints no sentinel. The divider judge needs a settled
       swing of 0.4 Vpp over the last 14 ns of 36 ns, every period within 5 %, and resolves 4 MHz
       (tests/test_divjudge.py).
   * - 38
     - The pd bench found no operating point at slow-cold, so a node floats at DC.
     - medium
     - Every node has a DC path.
     - Met. The sampler's hold and dummy nodes leak to their bias through subthreshold devices, so
       the pd deck finds its operating point without rshunt at every corner (with gmin stepping at
       ss_hot and the crossings).

Second review
-------------

A second reading of the plan and the specification found five more cases. Nothing was simulated
for them. Each is entered here in short form, with what the design now does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or rule
     - Status today
   * - R1
     - The trim rule keeps an end code that barely divides, although a centred code exists.
       When the dividing codes reach the end of the bank, the end code may divide only up to
       7.545 GHz.
     - high
     - Keep the code two steps inside a non-dividing edge, the end code only if that is nearer,
       and a middle code when every code divides. Design the worst-code locking range for
       plus or minus 3.25 %.
     - Met. The logic keeps the code two steps inside a non-dividing edge, the end code only if
       that is nearer, and a middle code when every code divides (logic bench cases trim_low_end,
       trim_top_end, trim_all).
   * - R2
     - A positive DC level on the centre tap feeds the divider pair from the supply, which turns
       it into an ordinary injection-locked oscillator.
     - high
     - The ct coil returns to vss, and conduction is set by the pair's width and the ct
       amplitude. The bias block has no vct output.
     - Fixed. The divider's block bench shows the half-rate swing dying when vcobuf is off.
   * - R3
     - Two counts of about 1 us each read Kvco with an error of up to one cycle, so gm can be set
       two steps wrong.
     - medium
     - Time cnt edges to 2 ns with both edges of ref and count for 2 us at each level. Sweep the
       starting phase in the logic bench.
     - Met. The logic times cnt edges to 4 ns on both edges of clk125, because ref does not reach
       the logic, and counts 192 edges (6.1 us) at each level, so a replay of its windows on ideal
       edges reads Kvco within 11.5 % from 85 to 500 MHz/V (logic bench tests). The logic bench
       sweeps the starting phase at both ends of that spread (cases kvco_min and kvco_max).
   * - R4
     - A band accepted at -40 C leaves about 50 mV of control range, which drift to 125 C can
       use up, so lock is lost in operation.
     - high
     - Measure the drift of a fixed band over temperature and supply, widen the fine range and
       move the vwin thresholds inward to leave room for it at both ends.
     - Open. A fixed band drifts by 70 to 132 MHz from -40 to 125 C with the real bias block. A
       trial bias core for the oscillator cut that to 28 to 44 MHz with positive window margins at
       every corner (vco bench on the joined blocks), but its tt band sweep held three outlying
       runs, so it is not in the schematic. Three attempts are recorded. Pending as
       review_band_drift.
   * - R5
     - After trim, a divider fault and a loss of lock give the same count difference, and the
       response is undefined.
     - medium
     - When the count fails with sel = 1, set sel = 0 and count again. A correct count reports a
       divider fault and keeps lock; a wrong one sets lol and restarts from the band search.
     - Met. When the count fails with sel = 1 the logic sets sel = 0 and counts again (logic bench
       cases divider_fault_in_run and lock_lost_in_run).

Review of the corners
---------------------

The landed tree was read after its corner work, with a short run of the divider chain at ss_hot,
short model and Icarus runs on copies, CI's run of the tree and two whole transistor loops (tt
and ss_hot) by the ``make loop`` method on a copy. Each finding was checked against the code or
a run before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status today
   * - 39
     - The transistor run started 12 ns after the operating point, while the varactor gate bias
       still moved the tank by 2 to 4 MHz, beside a stand-in fitted before the reference ran.
       It walked 4 to 18 ps from lock over its 10 cycles and the judge still passed it.
     - high
     - Judge transistor runs only once settled, fit the stand-in with the reference running, and
       judge starts on both sides of lock that both end nearer it.
     - Met at tt, ss_hot and ff_cold. Every transistor run is held open with the reference
       running until the first reference edge after 100 ns and prints drift_mhz over the next
       10 ns at a fixed vctrl (0.15 to 0.32 MHz against 0.5). The stand-in is fitted to two
       such warm-ups. The whole transistor loop from its operating point locked at every corner
       and again after a 10 ps step (``make loop``, schematic, 149 to 162 cycles, plots
       ``doc/lock_transient_<corner>.png``). It takes 42 to 50 minutes of one core, so the
       loop bench runs the two-run scheme at every corner: two transistor runs placed 6 ps
       either side of lock, judged from three cycles after the gm cell's enable, each ending
       nearer lock (loop bench, CI's run, figures in the README).
   * - 40
     - agreement_pct compared the model with the settling run from its third edge, normalised by
       the error there, not from a step.
     - high
     - A phase step of the reference on a loop in lock, compared from the step as a share of the
       step, on transistors where the whole loop runs.
     - Met on the settling run, which the two-run scheme fixes at every corner: 9.4, 11.5 and
       6.8 % of the step at tt, ss_hot and ff_cold (loop bench by hand, schematic with the
       oscillator and dividers as stand-ins). The whole transistor loop (``make loop``) differs
       from the model by 27.7, 35.1 and 16.3 %, because the tank follows vctrl with a lag of about
       four reference cycles that the model leaves out (finding 41); pending as
       agreement_transistor_step.
   * - 41
     - The phase margin leaves out the oscillator's tuning network (about 4 kOhm into 1 pF at
       vctrl), which takes it to 54.3 to 55.3 deg at the corners' crossover.
     - high
     - Measure the impedance at vctrl with the oscillator attached, carry the tuning network in
       the model and the stand-in, and resize until every corner holds 55 deg.
     - Met. The model bench measures the network by AC with the oscillator attached at the
       lock vctrl, and the model, the plant and the stand-in carry vtune. R14 and C13 were
       shrunk, which moved the pole from 38.3 MHz to 229 to 246 MHz, and the margin is 60.3,
       60.4 and 59.6 deg at tt, ss_hot and ff_cold (53.4 deg at tt before; model bench, CI's
       run of c3a1162, schematic). The filter-slip fault still moved its row in that run.
   * - 42
     - The cold start ends about 5 us into qualification, before the trim search, whose
       divider-stop pull moves the phase by 2.5 ps at tt.
     - high
     - The plant takes the measured pull of every state change and the cold start runs through
       the trim search.
     - Met at every corner. The trim search runs at vmid after the band search, before the
       Kvco count, with the divider stopped by vcobuf and restarted at each code, so no state
       change follows the hand-off. The plant takes the model bench's pulls at the corner (vcobuf
       off +168.7 MHz, trim codes up to +5.5 MHz against code 3, sel +0.029 MHz at tt) and the gm
       cell's start charge, and the cold start runs to the end of the trim search: 26.49, 26.30
       and 26.96 us at tt, ss_hot and ff_cold, against 71.8 us for the previous sequence around
       the same plant at tt (RTL in Icarus around the plant, parameters of the model bench runs
       /work/scratch/handoff/model2_<corner>, schematic; doc/notes/logic-handoff-trim.md).
   * - 43
     - Hand-off by a 1 us timer left 1.33 MHz of error at a Kvco of 180 MHz/V, past the measured
       hold-in.
     - high
     - Hand off only once the helper has settled within the hold-in, by a lock detector on the
       PFD's pulses or a wait sized from the helper's model.
     - Met in the plant. The helper waits a time sized from the plant at the slowest helper for
       the lowest Kvco of each class of the Kvco count (doc/logic.md), and the plant reads the
       detector table measured at the corner. The logic bench cases at 180 and 480 MHz/V hand off
       within 0.012 MHz of lock and lock at 27.5 and 26.2 us, where the previous wait handed off
       2.74 MHz off at 180 MHz/V.
   * - 44
     - vcobuf's cascode sits in triode at ss_hot and its stack loses 28 % of the set current.
     - high
     - Take the diode Vsg out of the DC stack and print Vds - Vdsat of the stack.
     - Met at rest. vcobuf is a two-device push-pull stack with no tail and no cascode, and
       its operating-point testbench prints Vds - Vdsat of 0.259 and 0.380 V at ss_hot and
       0.314 and 0.491 V at slow-cold for M8 and M10 (schematic). ct is 0.617, 0.554 and
       0.687 V at tt, ss_hot and ff_cold (divider bench, CI's run of c3a1162), so ss_hot stays
       pending as vcobuf_ct_swing.
   * - 45
     - Off bank switches see about 1.6 V from plate to gate, and no figure is checked against
       the kit's rating.
     - medium
     - Print the largest plate and gate-drain voltages at ff_cold against the rating, and move
       off plates where they exceed it.
     - Met. Off bank plates are held at 0.6 vdd, and the vco bench prints bank_stress_v of
       1.234, 1.205 and 1.314 V and pair_stress_v of 1.090, 1.069 and 1.082 V at tt, ss_hot and
       ff_cold against the kit's 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2).
       In spdiv the worst case was the on trim switch, whose plates follow the common swing of
       dp and dn down to -0.67 V under a gate at vdd (1.93 V at ff_cold). Each trim gate is now
       fed through a 20 kOhm rppd, so it follows its plates, and the divider bench prints
       trim_stress_v of 1.386, 1.235 and 1.451 V and pair_stress_v of 1.164, 1.104 and 1.180 V
       (divider bench by hand on b540c4f, runs /work/scratch/trimstress/gate_<corner>,
       schematic; doc/notes/spdiv-trim-stress.md). The pair's junction current rose with it
       (finding 55).
   * - 46
     - The sampler's off switches conduct at the tank's trough at fast-hot-low, and the hold
       droops about 4 mV.
     - medium
     - Raise the sampler's input common level and print the hold droop at fast-hot-low.
     - Open. The pd bench prints the switch-side trough, the held level, the gm cell's tail
       margin and the hold droop. At fast-hot-low they read -0.243 V, 0.082 V, 0.155 V and
       34.5 mV over the sweep, 12.4 mV near the held zero (pd bench, schematic). Most of the
       droop near lock is the gm cell's input settling after the hold opens, not leakage. A
       trial at vdd/3 behind 60 fF raised the trough to 0.009 V but left the gm cell's tails
       at -0.002 V of margin and has not been run at ss_hot, so it is not in the schematic.
       The level that the fix needs calls for an NMOS input pair in the gm cell or a level
       shift (pending as sampler_hold_droop).
   * - 47
     - The divider and duty rows are driven by a fitted sine, not the oscillator, and divmux's
       second input does not load outbuf.
     - medium
     - Confirm both divider points and the duty figure with the transistor oscillator driving
       vcobuf, and load outbuf with divmux.
     - Met at tt, ss_hot and ff_cold. The divider and duty benches drive vcobuf from the
       transistor oscillator on its coil, with band and vctrl found at the corner for each point,
       and divmux's unselected input loads outbuf. The divider divided with the oscillator at
       7.340 and 7.667 GHz at tt, 7.338 and 7.661 GHz at ss_hot and 7.347 and 7.663 GHz at
       ff_cold, and the duty was 50.00, 50.01 and 49.99 % (divider and duty benches by hand on
       6ed47bf, runs /work/scratch/main/divider_<corner> and duty_<corner>, schematic). The
       fitted source now only bisects the edges beyond the oscillator's range, printed as
       fitted_low_ghz and fitted_high_ghz, and still chooses the trim code, which must then
       divide on the oscillator.
   * - 48
     - Benches read constants of an earlier state: the vco bench's trim codes, the spur bench's
       gm code and lock lag, and no bench judged the dividers at ss_hot or ff_cold.
     - medium
     - Choose trim, gm and the lock point at the corner in every bench, and judge one fb edge a
       reference cycle and one cnt edge in eight wherever the dividers run.
     - Met in the loop, spur, vco and pd benches, which choose band, trim, gm code and lock point
       at the corner in their own runs (loop bench, spur bench, signoff sim of a5d9277, vco and pd
       benches, signoff sim of a739522). The loop bench judges one fb edge a reference cycle,
       30 oscillator cycles a fb period and one cnt edge every eight fb edges in every run where
       the dividers toggle, and the power bench judges the fb and cnt periods.
   * - 49
     - The noise path is untested: halving kT/C or dropping a source leaves every model test
       passing, and two sources are missing.
     - medium
     - Closed-form tests and the pulser's clock jitter and spdiv's own noise as sources.
     - Met. tests/test_noise.py checks the sampler's kT/C in band (28.3 fF and 0.6 V/rad
       give -144.9 dBc/Hz at 7.5 GHz, and a halved kT/C fails), each source's transfer in and out
       of band, that every source is in the total, and sampled_share, output_crossing and
       first_edge on synthetic records with known answers and garbled inputs. The model bench
       now sums the pulser's sampling-edge jitter (each clock stage's noise at its trip point
       over its slew, 157, 256 and 106 fs an edge) and spdiv's own tank noise passed above its
       injection-lock corner (219, 178 and 332 MHz from the AC resonance of every trim code and
       the trim runs' dividing codes). They give 45, 69 and 29 fs and 7, 10 and 5 fs of the
       0.133, 0.149 and 0.124 ps at tt, ss_hot and ff_cold (model bench by hand on 5980674,
       runs /work/scratch/noise/model_<corner>, schematic block runs, about 30 s of CPU added a
       corner), and signoff sim of the model bench at tt on e74d1d2 gave the same 0.1333 ps
       with the jitter row met. The clock-path figure is a small-signal upper estimate, as the
       model guide says. Their forms and readers have known-answer tests.
   * - 50
     - Statements that runs contradict, among them blocks said to idle in lock, the ct shortfall
       put on the budget and CPU figures from a loaded machine.
     - low
     - Correct each from its run.
     - Corrected: the note on device counts says that the dividers toggle in lock, the
       serializer tail is 11:1, vcobuf's cascode is marked as in triode at ss_hot, the ct
       shortfall is put on the stack's headroom, finding 14 no longer claims a rating that no
       bench checks, finding 36 is partly met, and the README's CPU figures come from runs that
       name them.
   * - 51
     - CI takes 76 minutes against the 30 aimed at.
     - medium
     - Move figures that judge no row to make targets, stop non-starting codes early and keep
       faults on the shortest bench.
     - Open, pending as ci_time. The vco bench's settling, pull, held and drift runs moved
       to ``make vco-extra`` (vco bench 442 to 284 s of CPU at tt), trim codes that do not start
       stop at an early check, and the spur bench now passes its row, but the loop bench's
       settled start and two transistor runs take 48 to 66 minutes a corner, and CI's run of
       825a12e took 107 minutes.
   * - 52
     - At ss_hot the feedback divider miscounts in the whole loop (no fb edge in 16 of 98
       reference cycles) because divmux swings only 0.08 to 0.98 V.
     - high
     - divmux gives a full CMOS swing at ss_hot and slow-cold, or tspc15 takes the level it
       gets, and tspc15 is benched from its real driver.
     - Met at tt, ss_hot and ff_cold. divmux converts through resistor-loaded gain stages
       (-0.06 to 1.24 V at ss_hot), and the fbdiv testbench drives the chain from the
       oscillator's swing with outbuf's swing on the unselected pair, in which the old divmux
       miscounts. The whole transistor loop held one fb edge a cycle, 30 oscillator cycles a
       fb period and one cnt edge every eight at every corner (``make loop``, 149 to 162 cycles).
       At fast-hot-low and 6.9 GHz cmldiv2 still does not divide, pending as chain_crossings.
   * - 53
     - Lock was judged on a tail still moving 0.05 ps a cycle with 3.9 ps left to go.
     - medium
     - Judge the remaining approach from a fit of the last cycles, within 1 ps.
     - Met. The judge fits the last 20 cycles to a constant, a decaying and an alternating
       term and requires the remaining approach within 1 ps; its tests fail a tail still
       settling. The settling runs left 0.42 to 0.67 ps and the whole transistor loops 0.002 to
       0.30 ps (loop bench by hand and ``make loop``, schematic).
   * - 54
     - vctrl and the phase alternate every reference cycle, a 125 MHz sideband that no row
       measures.
     - medium
     - Report the 125 MHz sidebands beside the reference spur.
     - Measured. The spur bench prints spur_half_rate_dbc beside the row: -63.9, -65.3 and
       -68.9 dBc at tt, ss_hot and ff_cold (signoff sim of a5d9277). The pulser's own inverter
       stays open as pulser_clock_alternation.
   * - 55
     - spdiv's drains swing 0.6 V below vss and forward-bias their junctions.
     - low
     - Print the peak junction current and ring the pair with a substrate tie in the layout.
     - Printed, open. The divider bench reads PSP's junction currents of every NMOS in spdiv
       over its three oscillator points and prints junction_peak_ua: 697 uA at tt, 611 uA at
       ss_hot and 613 uA at ff_cold since the trim gates follow their plates (52, 244 and
       52 uA before; divider bench by hand on b540c4f, runs /work/scratch/trimstress/
       gate_<corner> and ref_divider_<corner>, schematic). The substrate tie comes with the
       spdiv layout, and the current is pending as spdiv_junction_current.
   * - 56
     - The bandwidth, margin and gm rows describe gm 0; the logic's count chose gm 1 at tt and
       ff_cold.
     - low
     - Say so beside the figures.
     - Met in the README and the model guide; no run gives the logic's code.
   * - 57
     - At slow-cold the trim count passed code 4, 3.6 % low, keeping trim 3, which fails
       7.67 GHz.
     - medium
     - Count the run's inner ends 80 cycles.
     - Met: trim 2 kept, divides 7.339 to 7.670 GHz (divcold bench, CI run of e16ffd9).
