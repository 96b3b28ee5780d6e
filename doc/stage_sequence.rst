==================================
drawdownpump pump stage sequencing
==================================

1. Design
=========

Each of the three pump stages is a four-phase cross-coupled all-NMOS cell
(Lin and Ker, "Design of Multiple-Charge-Pump System for Implantable
Biomedical Applications", Section II.B). Branch A has C_P (28 pF) on plate
PA and C_aux (1.8 pF) on aux plate AA, branch B the same on PB and AB. MN1
and MN2 are the cross-coupled output switches, MN4 and MN5 the aux-boosted
input switches and MN3 and MN6 the gate clamps, all nfet_g5v0d10v5 in their
own deep n-wells on VDDH, with bodies switched to the lower channel
terminal. Every switch has a vertical NPN on each n+ terminal in the
netlist. The clock sequence is the paper's: on CK rising AB falls, then PB
falls, then PA rises, then AA rises, and CK falling mirrors it. A branch
receives from VIN while its plate is high and delivers to VOUT while its
plate is low. The plates rest in t1 (PB and AB high) while the clock is
gated.

In regulation a stage holds about 2.0 V while a plate edge moves its node
by about 0.935 VDDH (3.1 V at 3.3 V), so the difference (D, 0.8 to 1.4 V)
must pass through a conducting channel during the edge. In the first cut
each step of the sequence waited 1.2 to 1.55 ns for a round trip through
the plate detectors, the VDDL sequencer and the level shifters, after a
plate edge of 0.1 to 0.2 ns. The receiving node overshot VIN and the
delivering node undershot VOUT by 1.0 to 2.0 V, and the cross-coupled
switch saw the stage step plus both excursions: 4.62 V at fast against
the 4.0 V that the specification allows between any two MOS terminals.

2. Repaired sequence
====================

The order of the edges inside a stage is now set in the VDDH domain by
the drivers of that stage, and the sequencer only arms the phases.

- The sequencer (VDDL) drops AB on CK rising. When the AB detector of
  stage 1 reports AB down, it lowers PB and raises PA and AA together
  through the level shifters. CK falling mirrors this, armed from the AA
  detector. Only the aux plates of stage 1 are sensed. The plate
  detectors of PA and PB are removed.
- A plate driver starts a rise only when the other plate of its own
  stage has fallen below about 0.6 VDDH. It drives the rise through a
  25 um PMOS, which moves the plate 10 to 90 % in about 2 ns at tt while
  its node floats. A 300 um PMOS joins once the plate's aux plate is up.
- An aux driver releases its boost when its own plate passes a fixed
  level, so the input switch's gate rises as the node reaches VIN and not
  1.2 to 1.55 ns after it.
- A falling plate is driven by a 15 um NMOS until the other plate has
  risen and turned the cross-coupled output switch on. A 150 um NMOS then
  finishes the fall.
- Both drivers break before they make. The aux driver has a 300 um
  pull-down that holds its plate at ground against C_aux.
- X1 and X2 have 2 MOhm res_high_po bleeders to ground, so that they sit
  at ground while EN is low (the first cut's operating point put them at
  +1.7 V).

3. Expected figures
===================

The stage bench drives the three stages from the real clocking with four
periods running and three skipped, at 1 mA (6 kOhm) and 0.1 mA (60 kOhm),
schematic, on 2026-12-21. The table gives the worst of both loads before
and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node above VIN
     - Node below VOUT
     - Stress, every MOS
     - Stress, pump core
     - Junction forward bias
   * - tt
     - 1.66 to 0.75 V
     - 1.01 to 0.65 V
     - 4.06 to 3.60 V
     - 3.76 to 3.03 V
     - 0.85 to 0.58 V
   * - slow
     - 1.37 to 0.71 V
     - 0.87 to 0.66 V
     - 3.63 to 3.32 V
     - 2.89 V after
     - 0.87 to 0.58 V
   * - fast
     - 1.96 to 0.80 V
     - 1.16 to 0.61 V
     - 4.44 to 3.89 V
     - 4.33 to 3.21 V
     - 0.79 to 0.49 V

The worst stress after the change is off the pump core, at a level-shifter
node 0.29 V below ground at fast. The boost is released at a fixed plate
level, so the margin between the node and the boosted gate follows VDDH
and load: +0.013 V at slow and 0.1 mA, and -0.159 V at fast with VDDH at
3.0 V and 0.1 mA, a crossing where the boost comes early.

4. Status
=========

This change is not in the design. Its review (design review record,
section 5) showed stage 3 stalling in a start at fast, and the top-level
start-up deck at fast confirmed it (4.64 V of stress, VNEG 3.21 % off).
The figures of section 3 are the stage bench's before the review, and
the review measured 0.63 V of junction bias at tt and 0.758 V of
overshoot at slow where the table gives 0.58 V and 0.71 V. The change
stays in the project's history (commit d547435: spice/clocking.spice and
the driver, detector, shifter and sequencer schematics) until its
interlock is mended.
