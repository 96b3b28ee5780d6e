=================================
drawdownpump design review record
=================================

1. Scope
========

The plan was reviewed before design. The review worked concrete cases
through the plan and reported the faults it could show (R1 to R12). A
second reading of the plan and the specification added three more cases
(S1 to S3). The table below keeps each case, its severity, the fix in the
design and the run or test that checks it. Every figure comes from the
schematic. "CI run" is the run of ``signoff run`` on a clean clone on
2026-12-20 whose table is in section 3.1 of the README.

2. Findings of the first review
===============================

The cases of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A plate edge moves its node about 0.935 VDDH while a stage holds
       2.0 V, so the node passes its far terminal by 0.8 to 1.4 V and the
       n+/p-well junction (emitter of the kit's npn_05v5) takes the charge
       from VDDH.
     - blocks the design
     - Body switching of every NMOS of the cell (the fallback of the plan
       made the baseline, see S1), vertical NPN on every n+ terminal in
       pump_core, hold capacitors on X1 and X2.
     - Rows junction_forward_startup and junction_forward_steady (project,
       at most 0.5 V) from the stress measurement. CI run, schematic: 0.78
       to 0.90 V at every corner, so still open and pending (failure note
       3.1). The efficiency rows (35.0 to 36.9 %) and backward-charge rows
       run with the NPNs in the netlist.
   * - R2
     - After AA falls the boosted gate must follow a fast falling plate;
       a small clamp lets the input switch turn on halfway down the edge.
     - breaks backward_charge
     - Clamps MN3 and MN6 of 150 um. With the planned 45 um the gate led
       its falling node by 1.10 V at tt and 1.27 V at fast, and the input
       switch of stage 1 passed 2.98 % backward charge in the first cycle
       after a long skip (regulation deck, tt, 0.1 mA; failure note 3.3).
     - Stage bench (clocking and pump_core), row gate_lead (project, at
       most 0.7 V): 0.59 V tt, 0.52 V slow, 0.67 V fast in the CI run, with
       1.8 pF aux capacitors. Backward charge of the regulation deck 0.46
       to 1.09 %, and of the first 20 cycles of the start-up deck 0.54 to
       0.88 %.
   * - R3
     - A decision taken at CLK falling saw one of the two transfers, giving
       316 mV of ripple at fast.
     - breaks ripple
     - SAMPLE rises after the falling sequence has completed (t1 state),
       in every period.
     - Ripple and vneg_error rows at every corner. CI run: ripple 118 mV
       slow, 165 mV tt, 197 mV fast at 1 mA; vneg_error -1.32 to +1.79 %.
   * - R4
     - With 24 pF the unregulated VNEG at slow was about -6.1 V.
     - degrades margin
     - C_P of 28.1 pF, C_aux of 1.8 pF (failure note 3.6).
     - A first-cut pump bench with ideal plate sources, run while the stage
       was designed and not kept, gave -7.00 V at 1 mA unregulated at slow.
       CI run: the regulation deck at slow holds -5.92 V at 1 mA, and the
       start-up deck at slow settles 1.42 us after enable. The model bench
       is not built yet.
   * - R5
     - At the plan's rate, start-up and no-load decks exceed every time
       limit.
     - blocks the design
     - Rate measured on the top level first; start-up ends at 2.5 us and
       fails if unsettled, regulation at 2.0 us, no-load current from one
       firing and the quiet time after it.
     - README, section 4: 8.5 CPU minutes per microsecond at slow, wall
       time of every run (at most 24.9 minutes) and of the whole CI run
       (36 minutes).
   * - R6
     - Detectors on VDDL tripped at 22 to 33 % of the plate swing, so the
       boost could land while the node was below VIN.
     - breaks backward_charge
     - plate_detect on VDDH, Schmitt trigger at 65 % rising and 32 %
       falling, shifted down to VDDL.
     - Stage bench, row boost_margin (project, node minus VIN when the gate
       passes VIN + 0.7 V, at least 0 V): 0.77 V slow, 0.96 V tt, 1.16 V
       fast in the CI run. The crossings of VDDH 3.6 V with VDDL 1.62 V and
       of VDDH 3.0 V with code 31 are not run yet (pending).
   * - R7
     - Comparator kickback into a bare SENSE node, not common-mode.
     - breaks accuracy
     - Replica path on REF, 0.52 pF on SENSE and on REF.
     - A first-cut regulator bench, not kept, gave an offset under 0.5 mV
       at SENSE at tt, slow and fast for codes 0, 16 and 31. In the top
       level the trip is set by the trim code (section 3.2 of the README)
       and the vneg_error row is met at every corner.
   * - R8
     - Trim span short with 550 Ohm steps, or with the code reversed.
     - fails the trim span
     - 570 Ohm steps at W 1.41 um, 16 steps on the small-VNEG side.
     - The first-cut regulator bench, not kept, gave code 0 tripping at
       -5.478 V (-8.7 %) and code 31 at -6.536 V (+8.9 %) at tt. The trim
       row waits for the trim bench (pending).
   * - R9
     - READY rose with no VREF; a VREF drop could overstress the PMOS
       input.
     - false status, overstress
     - READY after 32 run cycles and a skip decision; SENSE clamp.
     - pump_ctrl RTL. Slow VREF drop: SENSE stays above -0.32 V; a 10 ns
       drop reaches -0.56 V (failure note 4.6, open). The logic bench case
       with VREF absent is not built yet.
   * - R10
     - At 0.1 mA idle cycles make the backward ratio meaningless.
     - breaks backward_charge
     - Ratio only over cycles in which CKG pulsed.
     - Measurement tests: idle stretch, known answer, edge order swapped,
       current written with the other sign, directions reversed, worst
       switch first and last, missing and garbled input. All 24 pass.
   * - R11
     - Output and input switch labels swapped against the pump paper.
     - confusion in review
     - Labels as in Section II.B of the pump paper.
     - pump_stage schematic: MN1, MN2 output, MN4, MN5 input, MN3, MN6
       clamps.
   * - R12
     - Deep n-well figures are negative when healthy.
     - breaks the dnw rows spuriously
     - dnw_forward_v and junction_forward_v listed in as_printed.
     - Stress measurement test with a forward-biased junction that reads
       positive (0.3 V and 1.3 V).

3. Cases of the second reading
==============================

The three cases of the second reading are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - At slow the boost path (detector, shifters, phase generator,
       driver) cannot arrive before the node passes its far terminal, so
       the junctions take the pumped charge.
     - blocks the design
     - Body switching of all six NMOS of each cell is the baseline. The
       detectors only order the phases.
     - Same rows as R1. The residual junction bias comes from the body
       switches' dead band (failure note 3.1, pending). The start-up deck
       showed the case at slow as a stalled stage 1, fixed with a larger
       C_aux (failure note 3.6); function_corners is now met at slow
       (-0.87 %, 1.42 us).
   * - S2
     - A skip decision stopped the comparator clock, so the pump never
       restarted.
     - blocks the design
     - phase_gen takes the free-running CLK; SAMPLE rises in every period
       once CLK is low and the plates rest in t1, and falls when CLK rises.
     - A first-cut clocking bench, not kept, showed SAMPLE in a skipped
       period at tt. The regulation deck at 0.1 mA skips most periods and
       restarts the pump at every corner (vneg_error +0.22 to +1.79 %).
   * - S3
     - pump_stage had no pins for its pumping nodes, so the NPNs could not
       be attached above it and would vanish with extraction.
     - degrades the extracted rows
     - pump_stage brings out N1, N2, G1, G2 and the six body nets; the NPNs
       sit in pump_core.
     - The backward-charge measurement, run after every start-up and
       regulation deck, fails when a main switch lacks a vertical NPN on
       either n+ terminal (measurement test backward-missing-npn passes);
       the same NPN lines serve a schematic or an extracted stage.
