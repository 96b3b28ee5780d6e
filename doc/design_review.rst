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
schematic unless marked. In sections 2 and 3, "CI run" is the run of
``signoff run`` on a clean clone on 2026-12-20, except where a result is
marked as the CI run of 2026-12-21, whose table is in section 3.1 of the
README and which simulates the extracted stage.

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
       fast in the CI run of 2026-12-20; 0.58 to 1.15 V in the CI run of
       2026-12-21 and 0.57 to 1.22 V at the four corner crossings
       (README, section 3.6).
   * - R7
     - Comparator kickback into a bare SENSE node, not common-mode.
     - breaks accuracy
     - Replica path on REF, 0.52 pF on SENSE and on REF.
     - Comparator bench on the real tap path, row comparator_offset
       (project, within 2.9 mV), CI run of 2026-12-21: 0.25 mV tt,
       0.13 mV slow, 0.58 mV fast. The vneg_error row is met at every
       corner.
   * - R8
     - Trim span short with 550 Ohm steps, or with the code reversed.
     - fails the trim span
     - 570 Ohm steps at W 1.41 um, 16 steps on the small-VNEG side.
     - Steps are now 635 Ohm (design failures, note 4.8). Divider bench,
       CI run of 2026-12-21: -9.43 / +10.25 % tt, -9.63 / +10.28 % slow,
       -9.26 / +10.23 % fast; regulator bench over 20 mismatch samples at
       tt: code 0 at -10.12 to -8.34 %, code 31 at +9.35 to +11.68 %. The
       trim row waits for the trim bench (pending).
   * - R9
     - READY rose with no VREF; a VREF drop could overstress the PMOS
       input.
     - false status, overstress
     - READY after 32 run cycles and a skip decision; SENSE clamp.
     - pump_ctrl RTL. VREF-drop bench with 12/1 um clamps (failure note
       4.6, run outside CI): SENSE stays above -0.3 V for drops of 600 ns or
       longer at every corner (-0.290 V at fast), so VREF must slew at most
       1.2 V/us; a 10 ns drop reaches -0.486 V at slow. The logic bench case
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

4. Findings after the first landing
===================================

The first landing was reviewed again from its netlists, benches and
measurement code, and its regulation and start-up decks were rerun with
the pump's inner nodes saved. The findings are numbered on from R12. The
results name their run. "CI run" is the run of section 3.1 of the README,
on the extracted stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R13
     - Fast, 0.1 mA: MN1 of stage 3 saw 4.62 V from gate to body. Each
       handshake step waits 1.2 to 1.55 ns after a 0.1 to 0.2 ns plate
       edge, so the receiving node overshoots VIN and the delivering node
       undershoots VOUT by up to 2 V.
     - breaks stress_steady
     - Three recorded attempts ordered each stage's edges in the VDDH
       domain (design failures, note 3.7). The kept attempt met the
       stress rows in steady state, but stalled stage 3 in a start at
       fast (C1 below), so the first-cut clocking stays and the row is
       open.
     - Stage bench rows stress_stage, receive_overshoot and
       deliver_undershoot, at every corner and both loads. Attempt 2:
       3.60, 3.32 and 3.89 V of stress, excursions 0.48 to 0.80 V
       (schematic). Regulation deck with attempt 2: 3.60 V at tt and
       1 mA, 3.89 V at fast and 0.1 mA (extracted stage). Landed design
       (first-cut clocking), CI run: 4.01 V tt, 3.60 V slow, 4.50 V fast;
       stage bench 4.01, 3.63 and 4.39 V. Rows pending.
   * - R14
     - Start-up at tt: 5.31 V gate to body of MN2 of stage 1; X1 and X2
       float to +1.7 V before enable.
     - breaks stress_startup
     - 2 MOhm bleeders hold X1 and X2 at ground while EN is low (3.7 and
       3.9 mV at the operating point against +1.70 V). No soft start.
     - Start-up deck with the bleeders, CI run: 5.26 V tt, 4.75 V slow,
       5.70 V fast. With attempt 2 of R13: 3.80 V at tt, 4.64 V at fast
       (runs outside CI). Row stress_startup pending.
   * - R15
     - Driver crossover current suspected to cost efficiency.
     - degrades efficiency
     - Break-before-make plate and aux drivers were built in the R13
       attempts. The VDDH charge per running cycle did not fall (301 pC
       against 300 to 308 pC at tt, 1 mA), so crossover was not the loss.
     - Stage bench VDDH and VDDL charge per cycle (design failures, note
       2.4). Efficiency rows met; the 45 % stretch row is missed.
   * - R16
     - The aux driver's output was pulled 0.75 V below ground through
       C_aux, and no figure read an n+ junction in the substrate.
     - hides a loss path
     - The junction figure now covers every NMOS n+ junction to the
       substrate as well as to its p-well. The aux pull-down was built in
       the R13 attempts (aux plates within 0.056 V of ground) and is not
       in the landed design.
     - Measurement test stress-substrate-junction: 0.3 and 1.3 V forward
       read 0.3000 and 1.3000. The top level now reads the StrongARM's
       reset nodes 0.80 V below ground (design failures, note 4.10).
   * - R17
     - Junction forward bias of 0.86 V set by edge rate.
     - breaks the project junction rows
     - Slower, ordered edges in the R13 attempts gave 0.47 to 0.58 V on
       the stage bench. Not in the landed design.
     - Junction rows pending.
   * - R18
     - The stage bench's figures started at passing values, read one edge
       of each branch, and never skipped a period.
     - a check that cannot fail
     - Every measure of every edge of every running period is taken; a
       missing one stops the bench with no figure. CKG runs and skips
       periods, through 50 Ohm, at first as four and three and now by a
       trip at -6.0 V in the bench (C4). Loads of 1 and 0.1 mA.
     - A shortened copy of the tt deck printed "measures found: 60 of
       70" and no figure. The planted circuit fault's aux-phase variants
       also stopped it with no figure.
   * - R19
     - No figure read DEC's set-up margin to CLK rising, and the
       controller had no wire loads.
     - can truncate a phase
     - Timing bench with the real clocking and pump core, the regulator
       near its trip and the synthesised controller with 3 fF plus 1 fF a
       pin on every inner net. The controller stays as it was.
     - Row dec_setup_margin (at least 0.4 ns), CI run: 5.09 ns tt,
       2.71 ns slow, 6.10 ns fast.
   * - R20
     - startup_us was the first crossing of 98 % of the final value.
     - weakens startup
     - Last exit of the one-period average of VNEG from the 2 % band,
       against the mean of the last 250 ns; no figure while VNEG moves.
     - Measurement tests startup-ramp (0.4051 us) and startup-overshoot
       (0.5166 us, where the first crossing is near 0.19 us), and
       startup-still-moving, which has no figure. CI run: 0.79 us tt,
       1.07 us slow, 1.90 us fast, where the regulated mean wanders by
       about 1.5 % and the average leaves the band late.
   * - R21
     - The comparator's decisions depended on the time step, and the
       start-up deck ran at a coarser step than the regulation deck.
     - weakens every function row
     - Step study, first-cut clocking with the extracted stage, outside
       CI (README, section 4).
     - Regulation deck at fast, 1 mA: 25 and 50 ps gave -0.756 and
       -0.759 %, 197.1 and 197.2 mV, 35.67 and 35.60 %. Start-up deck at
       tt: 50 and 100 ps gave 0.806 and 0.804 us, -0.69 and -0.85 %,
       5.23 V both.
   * - R22
     - The measurement tests could not catch an average in place of a
       worst cycle, a late backward cycle, a binary-file fault, a wrong
       window or a waveform that stopped early.
     - tests that cannot catch their fault
     - Tests with unequal backward charge rising and falling, a backward
       cycle in the fifth running cycle with and without -first 4, -from,
       binary copies of the known cases, and waveforms that stop before
       the deck's stop time. Both tools now read that stop time.
     - make measure-test: 45 of 45 pass in the CI run.
   * - R23
     - Each main-switch junction was counted twice (MOS areas and the
       NPN's cje), the NPN's cjc gave each p-well 0.9 pF, and no plate
       had its bottom-plate capacitance.
     - biases efficiency and junction figures
     - Schematic junction areas of the main switches set to zero under
       the NPNs; NPNs of 1 x 2 um (0.42 pF to each p-well); kit MIMs of
       about 2 % of C_P from every plate to ground. The extracted stage
       brings its junction areas back, so the double count remains in
       the top-level runs (pending).
     - Stage bench before and after, tt and 1 mA: stress 4.055 and
       4.065 V, junction 0.852 and 0.790 V, VDDH charge 299.8 and
       307.9 pC a cycle (schematic).
   * - R24
     - The regulation window held part of a PFM period; the deck printed
       84.0 % efficiency at tt and 0.1 mA.
     - a figure wrong by more than its margin
     - Window from one firing to a later firing, at least two whole PFM
       periods; the change of the reservoir's stored energy counts as
       output; no figure over a shorter window.
     - Measurement tests regulation-known (mean, 200 mV ripple, 35.9712 %),
       regulation-stored-energy (40.4506 %) and regulation-skip; the same
       first-cut design read 33.4 % at tt and 0.1 mA. The light-load deck
       now starts from the state of a CI run 130 ns before a firing, so
       the window starts at the first firing (its backward charge 0.646,
       0.916 and 0.508 % at tt, slow and fast against 0.650, 0.927 and
       0.512 % for later firings). CI run: efficiency 35.77 % tt,
       34.68 % slow, 34.66 % fast.

5. Review of the stage sequencing change
========================================

The edge ordering of R13 changes the clocking, so it was described in
"drawdownpump pump stage sequencing" and reviewed before it could land, by a reviewer
given only the specification and that description, who ran cases on the
stage bench and on copies of its deck. The review ran while the change
was being tried in the top-level decks. Its findings are listed below.
C1 was confirmed by the top-level start-up deck at fast, so the change
did not land then. Attempt 9 repaired C1 and landed after the review of
section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - Start from rest at fast (1 and 0.1 mA) and at tt with VDDH 3.6 V:
       PB3 falls through the weak pull-down against C_P and the
       reservoir and hovers at the interlock level, PA3 chatters, AA3
       never rises, and G1 of stage 3 latches 4.0 V above X2. Stress 4.48,
       4.44 and 4.27 V; still stuck after 1.5 us.
     - blocks the design
     - Hysteresis or a latch on the plate interlock, a time-out to full
       strength, sensing the last stage.
     - Top-level start-up deck at fast with the change: 4.64 V, -3.21 %,
       93 % backward charge in the first cycles. The change did not land
       (design failures, note 3.7). Attempt 9 latched the interlock and
       timed out both weak phases: start-up deck 3.90 V at fast, 3.94 V
       at tt with VDDH 3.6 V, 3.40 V at slow, every start settled (design
       failures, note 3.9). It was reviewed in section 9 and is the
       design's clocking from 2026-12-21 on.
   * - C2
     - Clamp body switch junctions 0.63 V forward at tt in steady state
       and 0.79 V in a start.
     - breaks the project junction rows
     - Wider MN3 and MN6 body switches, or a slower strong plate fall.
     - Junction rows pending.
   * - C3
     - Node excursions 0.56 to 0.81 V at every corner.
     - breaks the excursion rows
     - Release the boost when the node reaches VIN, not at a fixed plate
       level.
     - On the stage bench with its trip at -6.0 V attempt 9 reads 0.72
       to 0.86 V above VIN and 0.60 to 0.66 V below VOUT. Attempts 11 to
       13 slowed the strong plate edges, set the aux plate trip by the
       NMOS threshold and released stages 2 and 3 earlier (design
       failures, note 3.10). deliver_undershoot was met, and
       receive_overshoot read 0.5005 to 0.558 V at 1 mA. Rows pending.
   * - C4
     - The stage bench's fixed pattern over-pumps VNEG to -6.3 to
       -7.0 V, so its boost margin (-0.112 V at fast and 0.1 mA with the
       change) and excursions are not those of regulation.
     - degrades a margin
     - A pattern for each load, or a trip at -6.0 V.
     - The stage bench gates CKG by a trip at -6.0 V on VNEG (design
       failures, note 5.10). The window mean is -5.97 to -6.09 V at
       every corner and load, and attempt 9 reads +0.141 V of boost
       margin at slow and 0.1 mA against -0.131 V on the fixed
       pattern.
   * - C5
     - Boost margin +0.023 V at fast, VDDH 3.0 V, 0.1 mA at regulation;
       first-cycle overshoot 2.5 to 3.0 V at start-up.
     - degrades a margin
     - As C3.
     - Open with the change.
   * - C6
     - The description's figures differed from the reviewer's runs
       (junction 0.63 V at tt, slow overshoot 0.758 V).
     - cosmetic
     - Figures from runs only.
     - The description now states that the change did not land.

6. Review of the READY rule
===========================

The controller's testbench found READY rising with VREF absent when the
comparator's offset fires at a tap of 0 V: isolated single runs added up
to 32 and READY rose about 215 us after EN (model, 6 kOhm). A first
change held READY low when the first decision after EN was a run that
stopped after one cycle. It was described and reviewed, by a reviewer
given only the specification and the description, who ran concrete cases
on the model and controller in Icarus. The findings are listed below.
They showed that no rule on DEC alone can tell a missing VREF from a
charged reservoir, so the change was replaced by a VREF detector (section
7) before it landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - VREF absent, offset -10 mV, 6 kOhm: after the flag set, EN
       dropped for 100 ns or 1 us. VNEG was still -0.21 V from the last
       run, the first decision was a skip, the flag could not set, and
       READY rose 148 us later with no rail. At 0.1 mA with EN low for
       10 us, READY rose 1.37 ms later.
     - breaks a requirement
     - Detect VREF itself, or give the comparator a designed offset.
     - VREF detector (section 7). The controller's testbench retries EN
       after 100 ns, 1 us and 10 us with VREF absent: READY stays low
       (logic bench, 0 failures).
   * - L2
     - Offset -65 mV or -100 mV: the first burst from 0 V is two runs, so
       the flag stays clear and READY rises after 32 to 46 us.
     - degrades a margin
     - As L1.
     - VREF detector; READY no longer depends on the burst length.
   * - L3
     - VREF present, EN dropped for 25 ns to 2.4 us: at 0.1 and 0.3 mA
       (tt) and at 1 mA (fast parameters) many phases gave a first burst
       of one run, the flag set, and READY stayed low while VNEG
       regulated (for example fast parameters, 6 kOhm, EN low 25 ns:
       VNEG -5.876 V at the first decision, READY low at 200 us).
     - breaks a requirement
     - Remove the flag.
     - The flag is removed. The testbench re-enables on a charged
       reservoir at 0.1 mA and 1 mA and requires READY (met: 532 and 59
       periods).
   * - L4
     - The testbench's re-enable case drew its EN-low time at random,
       inside the window of L3, and passed only for its seed; its
       VREF-absent case never re-enabled.
     - degrades a margin
     - Fixed cases, and an EN retry with VREF absent.
     - With the flag gone the re-enable no longer depends on the draw;
       the retries of L1 are in the testbench.

7. Review of the VREF detector
==============================

The detector that replaced the flag of section 6 is two inverters on VREF
from VDDL, whose first stage trips at 0.57 to 0.62 V (vref_detect bench,
tt, slow and fast). Its output is retimed by two flops in pump_ctrl and
gates READY. It was described and reviewed in the same way, with DC
sweeps of the detector at 11 corner crossings (trip 0.538 to 0.671 V, at
most 8.1 nA from VDDL with VREF at 1.2 V), transients with VREF left open
while regulating (VREF settles at -0.15 to -0.18 V and the detector reads
it as absent) and model runs in Icarus. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - Regulating with EN high, VREF lost and then ramped back from 0 to
       1.2 V in 2, 20 or 200 us. The loop follows VREF, the run count is
       still full, and READY rose at the next skip with VREF at 0.60 to
       0.64 V and VNEG at -3.0 to -3.3 V (model, 1 mA and 0.1 mA).
     - breaks a requirement
     - A loss of VREF while enabled holds READY low until EN falls.
     - Done. The testbench loses VREF in regulation, brings it back as a
       step and as a 2 us ramp, requires READY low until EN is cycled
       and READY after it (logic bench, 0 failures).
   * - V2
     - VREF sags from 1.2 V to 0.7 V and stays there: the loop follows it
       to VNEG of about -3.5 V and READY stays high.
     - degrades a margin
     - None on chip, because no reference more accurate than VREF
       exists there. The datasheet states that READY reports regulation
       to the VREF present and that the detector catches only a VREF
       below about 0.6 V.
     - Datasheet, timing rules.

8. Review of attempt 13 of the stage sequencing
===============================================

Attempt 13 (design failures, note 3.10) met every stage row but one on
the stage bench, so it was described in "drawdownpump pump stage
sequencing" and reviewed before it could land, by a reviewer given only
the specification and that description. The reviewer ran the stage,
start-up and regulation benches and copies of them (pump and clocking
alone from rest, VDDH and VDDL crossings, a 3 us skip at 0.1 mA), beside
the same decks with attempt 9's sizes. D1, D2, D3, D5 and D6 confirmed
the start-up runs of the change, so attempt 13 did not land.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - Start from rest at fast and at tt with VDDH 3.6 V: the 10 um weak
       fall leaves PB1 and PB2 at 2.0 to 2.2 V until CKG falls, PA2 rises
       late and falls back, and stage 2's input switch conducts from X1
       into its node in the first cycle: 3.50 % backward charge
       (start-up deck, fast), 3.34 and 3.42 % on the reviewer's deck.
     - blocks the design
     - Attempt 9's plate driver sizes (0.32 to 0.35 % on the same decks).
     - Attempt 13 not landed; attempt 9 is the design (section 9).
   * - D2
     - Start from rest at slow: the aux driver fires on a falling plate,
       so AB1 rises with PB1 at 0.69 V and its node 0.79 V below VIN
       (boost margin -0.768 V), and 7.07 % backward charge in the first
       cycle (25.2 % on the reviewer's deck).
     - blocks the design
     - Gate the aux driver on its plate driver's latched rise.
     - Attempt 13 not landed. Attempt 9's sizes read 0.78 % and
       +1.06 V on the reviewer's deck.
   * - D3
     - The 100 um strong rise lightens node GS, whose fall kicks the
       rise time-out node TR to -0.37 to -0.44 V through MP3C: 4.024 V
       across MPTI (start-up deck, fast), 4.004 V on the stage bench at
       ss, 0 C, VDDH 3.6 V.
     - breaks a row
     - Swap MP3C and MP3B so that the TR-gated device sits at VDDH
       (3.902 V on the reviewer's deck).
     - Attempt 13 not landed; attempt 9's sizes read 3.902 V.
   * - D4
     - ff, 70 C, VDDH 3.0 V on the stage bench: boost margin -0.085 V
       (1 mA) and -0.100 V (0.1 mA); on a deck that runs every period
       -0.17 to -0.23 V, and -0.11 V in stage 1 with attempt 9's sizes.
     - breaks a row at a crossing
     - An aux trip that follows VDDH, or a release sensed at the node.
     - Open for attempt 9 too (section 9 and the corner crossings of
       the project's results).
   * - D5
     - Start-up deck at fast: VNEG cycles between -5.74 and -5.93 V from
       1.1 to 1.9 us and never settles in the band; at slow the deck
       holds no whole PFM period between 1.0 and 1.4 us, so the start-up
       rows cannot be read.
     - breaks rows
     - None found.
     - Attempt 13 not landed; attempt 9's sizes settled at 1.73 us.
   * - D6
     - Regulation deck at fast and 1 mA: one whole PFM period in 0.5 us,
       so no figure; 270 mV of ripple read by hand.
     - breaks rows
     - None suggested.
     - Attempt 13 not landed.
   * - D7
     - Stage bench at ss, 0 C, VDDH 3.6 V: deliver_undershoot 0.653 V,
       receive_overshoot 0.885 V.
     - breaks a row at a crossing
     - None tested.
     - Attempt 13 not landed.
   * - D8
     - n+ junctions 0.52 V forward on the stage bench at fast and 0.80
       to 0.83 V in a start (clamp body against its gate, StrongARM
       node), with attempt 9's sizes as well.
     - breaks the project junction rows
     - None from the clocking.
     - Junction rows pending.

9. Review of attempt 9 of the stage sequencing
==============================================

Attempt 9 (design failures, note 3.9) is the edge ordering of sections 2
and 3 of "drawdownpump pump stage sequencing". Once the stage bench gated
its clock by a trip at -6.0 V (C4), it met every stage row that the first
cut meets, and the stress rows as well. It was reviewed before it landed
by a reviewer given only the specification and sections 1 to 3 of that
description, who ran the stage, start-up and regulation benches at the
corners and at the VDDH crossings, and a copy of the stage bench that
disables the pump for 6 us and enables it again. No finding blocks the
change against the first cut, so it landed. E1 is a fault of the
disabled state that the first cut shares, and E2 and E3 add to the
junction rows that were already missed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - E1
     - EN low for 6 us at 1 mA, then high again: VNEG decays into the
       load (2.4 us) while the 2 MOhm bleeders hold X2 (about 56 us), so
       VNEG sits 3.8 V above X2 at re-enable and the first cycle puts
       4.94 V across MN1 of stage 3 at tt (4.65 V at fast).
     - breaks a row
     - Keep each stage's output from rising above its input while
       disabled (a reverse clamp per stage, or switches that empty X1 and
       X2 while EN is low), and a re-enable case on the start-up bench.
     - Not fixed. Pending (disabled-state). The start-up deck starts
       from rest and does not cover it.
   * - E2
     - First fall of an aux plate after a start from rest: G2 is taken
       about 1.8 V below N2 and the clamp's p-well BC2 lags, 0.72 V of
       forward bias at fast and 0.79 V at tt with VDDH 3.6 V, hidden at
       fast behind the StrongARM's 0.81 V.
     - breaks the project junction rows
     - Rest with the aux plates low until the first CKG, or stronger
       clamp body switches.
     - Junction rows pending.
   * - E3
     - A falling plate in regulation: the 15 um weak pull-down does not
       slow a plate whose node floats, so the clamp body of stage 1 lags
       its node, 0.55 V at fast and 0.1 mA (stage and regulation
       benches) and 0.69 V at ss, 0 C, VDDH 3.6 V.
     - breaks the project junction rows
     - Start the fall after the other plate, or stronger clamp body
       switches.
     - Junction rows pending.
   * - E4
     - Node excursions on the stage bench: 0.82 / 0.63 V at fast and
       0.1 mA, 1.08 / 0.85 V at ss, 0 C, VDDH 3.6 V.
     - breaks the excursion rows
     - None from these runs.
     - Rows receive_overshoot and deliver_undershoot pending.
   * - E5
     - The strong-rise NAND's inner node NS floats at -0.35 V through the
       low phase: 3.957 V from GS to NS at ss, 0 C, VDDH 3.6 V, and 3.90
       to 3.94 V at the corners.
     - degrades a margin
     - The X2 device at the ground end of the stack, or a MOS capacitor
       on NS.
     - Open; stress rows met at every corner in CI.
   * - E6
     - ff, 70 C, VDDH 3.0 V: the aux trip is a fixed fraction of VDDH, so
       the boost arrives as the node reaches VIN: +0.032 V of boost
       margin in stage 1.
     - degrades a margin
     - A trip referenced to the node's step.
     - Met at the crossing; see the corner crossings in the project's
       results.
