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
     - Loop bench, at every corner: over the last reference cycles of its transistor run it
       prints the divider's cycles in each reference cycle (15 when it divides), ct_peak_v and
       vcobuf_ma.
       The whole-loop run at tt (attempt 2) showed 15 in every cycle, ct at 0.638 V peak and
       vcobuf at 4.12 mA. Not yet covered at slow-cold.
   * - 2
     - 100 fF hold capacitors switched onto the tank pull the oscillator by about 2 % in each
       track phase, a spur far above the limit.
     - high
     - Hold capacitors of 25 to 50 fF and a dummy sampler in antiphase keep the tank load
       constant.
     - The dummy sampler is part of the sampler leaf, so it is present in the loop bench. The
       spur bench does not exist yet.
   * - 3
     - A pulse made of gate delays spreads the loop gain so far that the bandwidth leaves
       2.5 to 7.5 MHz at the slow and fast corners.
     - high
     - The pulse is timed by a bias current into a MIM, and the logic sets gm[1:0] from a
       measured Kvco.
     - Not yet covered. The model bench and the logic bench do not exist yet.
   * - 4
     - A fine range of 1.3 steps at tt leaves an overlap near 6 % at ss_hot.
     - high
     - Fine range of at least 1.6 steps at tt and 1.43 at ss_hot.
     - Not yet covered by a signoff bench. The oscillator's block bench was run at three
       corners during design.
   * - 5
     - A TSPC divide-by-15 with two gates in the full-rate loop drops edges at ss_hot.
     - medium
     - One gate in the full-rate loop, and the divider must work up to 4.5 GHz at ss_hot.
     - The divider chain's block bench was run at ss_hot during design. Not yet a signoff row,
       and the logic's divider-fault case does not exist yet.
   * - 6
     - Band search ties at a band edge keep a band with no fine range left.
     - high
     - vwin checks vctrl after frequency lock and the band steps once. The budget counts every
       window.
     - Not yet covered. The logic bench does not exist yet.
   * - 7
     - Powering down cmldiv2 after hand-off steps the oscillator by 21 to 42 MHz.
     - high
     - cmldiv2 stays on after start-up, and every later state change must move the oscillator
       by at most 0.2 MHz.
     - cmldiv2 is on in the loop bench. The pull figures from a vco bench in each state do not
       exist yet.
   * - 8
     - With no code dividing, a count window never ends and the IP hangs.
     - medium
     - Every window has a time-out. On a trim failure sel returns to 0, lock is kept and the
       flag sticks.
     - Not yet covered. The logic bench does not exist yet.
   * - 9
     - Drift between cnt and clk125 makes an exact-count lock check restart a locked loop.
     - medium
     - A free-running difference of four cnt counts against clk125, with lol at plus or minus 2.
     - Not yet covered. The logic bench does not exist yet.
   * - 10
     - Seven trim steps of 1.2 % cannot span the MIM spread, and a centre taken from a set cut
       short by the bank end misses 7.65 GHz.
     - high
     - Step about 1.5 %, span at least plus or minus 5.25 %, worst-code locking range at least
       plus or minus 2.85 %. The end code is kept at a bank end and trim_edge is set.
     - The divider's block bench measures the trim steps at tt. The divider signoff bench and
       the logic's cut-short cases do not exist yet.
   * - 11
     - A transistor loop of 40 reference cycles cannot show that a slow loop has settled.
     - high
     - The run length comes from a linear loop estimate made from the oscillator gain and
       amplitude that the bench measures, and locked is judged on the last 10 cycles. A 20 ns
       slice is timed first.
     - Loop bench at every corner (rows lock_tt and lock), by the specification's two runs,
       because the whole loop with its preset runs takes over 30 minutes of one core a corner.
       The settling run (oscillator and dividers as stand-ins fitted at the corner) takes its
       length from the loop estimate and is judged on its last 10 cycles after a start at least
       10 ps away; ten cycles on transistors alone, started near the lock point, must count
       exactly 30 and correct with the right sign. The transistor run times 20 ns for the CPU per
       reference cycle. At tt both runs pass in CI; at ss_hot and ff_cold the settling run does
       not lock (see the note on the gm cell at a low vctrl), so row lock stays pending. The
       whole loop run outside CI locked at tt on its third attempt; its fifth, with the bench as
       it is now, had not settled after the 91 cycles that the estimate set.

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
     - Not built yet. The rule belongs to the trim search in the logic, and the case stands on
       the pending list.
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
     - Not built yet. The case stands on the pending list.
   * - R4
     - A band accepted at -40 C leaves about 50 mV of control range, which drift to 125 C can
       use up, so lock is lost in operation.
     - high
     - Measure the drift of a fixed band over temperature and supply, widen the fine range and
       move the vwin thresholds inward to leave room for it at both ends.
     - Still open and listed. The drift bench (benches/blocks/vco_drift.sp, schematic, tt)
       shows band 8 falling by 35.7 MHz from -40 to 125 C at fixed vctrl, which needs 0.10 V of
       vctrl, twice the 50 mV left past a threshold. A band accepted at 0.84 V at -40 C can no
       longer reach 7.5 GHz at 125 C.
   * - R5
     - After trim, a divider fault and a loss of lock give the same count difference, and the
       response is undefined.
     - medium
     - When the count fails with sel = 1, set sel = 0 and count again. A correct count reports a
       divider fault and keeps lock; a wrong one sets lol and restarts from the band search.
     - Not built yet. The rule belongs to the lock detector in the logic, and the case stands on
       the pending list.
