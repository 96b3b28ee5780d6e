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

The order of the edges inside a stage is set in the VDDH domain by the
drivers of that stage, and the sequencer only arms the phases.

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

3. Start-up interlock
=====================

In a start from rest a stage's output sits above its input until the
reservoir follows, so a weak plate edge moves charge through a conducting
switch instead of a floating node. The plate driver therefore latches the
interlock and bounds both weak phases in time.

- Latch. Once the other plate has fallen below the interlock level and
  the rise has begun (X2 high), the rise holds until the plate's own
  input falls (MN1C and MP1C). A falling plate that the cross-coupled
  switch pushes back above the interlock level can no longer stop the
  rise. The strong pull-down is held off through a latched rise for the
  same reason (MN5C and MP5C), so it cannot fight the rising plate.
- Rise time-out. The 300 um PMOS joins a rise either when the aux plate
  is up or when the rise has lasted about 3 ns (MNTR and MCTR on TRB). A
  plate whose node cannot float, because a gate left high by an earlier
  cycle holds the input switch on, therefore still completes its edge,
  and its aux driver then releases the boost at the usual plate level.
- Fall time-out. The 150 um NMOS joins a fall either when the other plate
  has risen or when the plate's input has been low for about 10 ns (MPTF
  and MCTF on TFP). It is a backstop for a plate that stays above the
  interlock level. It is cleared as the input rises, which comes ahead of
  the interlock by the other plate's weak fall, so the strong pull-down is
  off before the rise begins.

The time-outs were read from a start from rest of the pump and clocking
alone (attempt 8 of section 5, 1 mA, 600 ns). The table gives the time
from the start of the weak phase to the time-out signal's mid-rail
crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise time-out
     - Fall time-out
   * - tt, VDDH 3.6 V
     - 2.8 ns
     - 9.9 ns
   * - slow
     - 3.5 ns
     - beyond the half period
   * - fast
     - 2.9 ns
     - 10.4 ns

At slow the fall time-out does not act within a half period, so there the
latch and the rise time-out alone carry the start. The stacked inner nodes
of the latch (NP, NR and NQ) are ordered so that the device whose gate
rises first isolates the node from VDDH, and each has a small MOS
capacitor to ground. Without these they were kicked 0.3 to 0.46 V above
VDDH.

4. Expected figures
===================

The start-up bench runs the whole circuit from rest at 1 mA with the
extracted stage and schematic drivers. The table gives its figures for
attempt 9 of section 5, run on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final error
     - Start-up time
     - Stress, every MOS
     - Backward charge, first 20 cycles
     - Junction forward bias
   * - tt
     - -0.18 %
     - 0.83 us
     - 3.64 V
     - 0.43 %
     - 0.80 V
   * - tt, VDDH 3.6 V
     - -0.06 %
     - 1.76 us
     - 3.94 V
     - 0.47 %
     - 0.80 V
   * - slow
     - -0.62 %
     - 1.10 us
     - 3.40 V
     - 0.75 %
     - 0.83 V
   * - fast
     - -0.18 %
     - 1.91 us
     - 3.90 V
     - 0.35 %
     - 0.82 V

The worst stress at fast and tt is the inner node NS of a plate driver's
strong-rise NAND, 0.3 V below ground. The worst junction is the
StrongARM's reset node at fast and tt (design failures, note 4.10) and the
clamp body switch of stage 3 at slow (design review, C2).

The stage bench drives the three stages from the real clocking with four
periods running and three skipped, at 1 mA (6 kOhm) and 0.1 mA (60 kOhm).
The table gives its figures for attempt 9, run on 2026-12-21, with 1 mA
first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node above VIN
     - Node below VOUT
     - Gate lead
     - Boost margin
     - Stress
     - Junction
   * - tt
     - 0.73 / 0.63 V
     - 0.62 / 0.50 V
     - 0.24 V
     - +0.152 / -0.113 V
     - 3.64 V
     - 0.64 V
   * - slow
     - 0.75 / 0.58 V
     - 0.62 / 0.46 V
     - 0.22 V
     - +0.121 / -0.131 V
     - 3.33 V
     - 0.68 V
   * - fast
     - 0.75 / 0.69 V
     - 0.58 / 0.51 V
     - 0.27 V
     - +0.170 / -0.106 V
     - 3.90 V
     - 0.56 V

At slow and 0.1 mA the drivers of commit d547435 read -0.133 V of boost
margin and 0.580 V of overshoot on the present stage bench, against
-0.131 V and 0.582 V with the interlock. The stage rows are therefore
missed by the fixed-level release and the over-pumped pattern of the
edge ordering itself (design review, C3 and C4), not by the interlock.

5. Status
=========

The interlock removes the stall of design review C1, and a start from rest
meets the start-up stress of 4.0 V at every corner, and at tt with VDDH
3.6 V, without a soft start. The change has still not landed, because
the stage bench misses receive_overshoot, deliver_undershoot and
boost_margin (C3 and C4 are open), and boost_margin is met by the landed
design. Attempt 9 stays in the project's history (commit f4371fc). The sequencer still senses stage 1
only, and the release of the boost when the node reaches VIN (C3) was
not attempted. The regulation deck at 1 mA was run
beside the stage bench and was not used to judge the attempt. It read the
figures below (extracted stage, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - VNEG error
     - Ripple
     - Efficiency
     - Stress
     - Backward charge
     - Junction
   * - tt
     - -0.79 %
     - 205 mV
     - 33.2 %
     - 3.62 V
     - 0.78 %
     - 0.80 V
   * - fast
     - -0.93 %
     - 163 mV
     - 32.6 %
     - 3.90 V
     - 0.63 %
     - 0.78 V

The attempts on the interlock are numbered after the three of design
failures note 3.7. Attempts 4 to 8 were judged on a start from rest of the
pump and clocking alone (every period running, 1 mA, 600 ns, extracted
stage, quick deck in the build folder), and attempts 9 and 10 on signoff's
benches. Every run was on 2026-12-21; times are UTC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Change
     - Run
     - Result
   * - 4
     - Latch on the interlock (MN1C, MP1C). Rise time-out from X2, fall
       time-out from X1, each on a long-channel device into the gates
       it drives.
     - Quick deck at fast, tt with VDDH 3.6 V and slow, 07:27.
     - Every plate cycles at every corner and VNEG reaches -5.68, -5.62
       and -4.44 V at 600 ns. Pump-core stress 4.48, 4.35 and 3.71 V in
       the first cycle. The rise time-out came after about 1 ns, ahead of
       the boost, and the fall time-out after more than 10 ns.
   * - 5
     - Time-out nodes buffered by a small inverter: 3.0 ns rise and 4.7 ns
       fall at fast.
     - Quick deck, three corners, 07:32.
     - Stress 4.25 V (fast), 4.21 V (tt, 3.6 V), 3.70 V (slow), on stage
       1 in the first cycle: the fall time-out cut the weak fall short
       while the other node peaked. After 30 ns, 4.06 V on the latch node
       NP, kicked above VDDH.
   * - 6
     - Fall time-out taken from the input and lengthened to about 10 ns;
       latch and NAND stacks reordered.
     - Quick deck, three corners, 07:39.
     - Stress 4.33 V (fast, stage 3 first cycle), 4.27 V (tt, 3.6 V, TR
       kicked 0.67 V below ground by MP3C), 3.63 V (slow).
   * - 7
     - Stronger TR and TFN inverters, MOS capacitors on NP and NQ.
     - Quick deck, three corners, 07:45.
     - Stress 4.34 V (fast), 3.96 V (tt, 3.6 V), 3.47 V (slow). At fast
       PA3 collapsed in the first cycle, because the strong pull-down
       followed the other plate's level against a latched rise.
   * - 8
     - Strong pull-down also held off through a latched rise (MN5C,
       MP5C).
     - Quick deck, three corners, 07:52.
     - Stress 3.93 V (fast, NR above VDDH), 3.97 V (tt, 3.6 V), 3.40 V
       (slow). VNEG -5.64, -5.60 and -4.43 V at 600 ns.
   * - 9
     - MOS capacitor on NR of 6 um.
     - Start-up bench at fast, tt with VDDH 3.6 V and slow, 07:59 to
       08:34. Stage bench, every corner and both loads, 08:31 to 08:40.
       Quick deck at 0.1 mA, three corners, 08:43 to 08:52. Regulation
       deck at 1 mA, fast 08:35 and tt 08:48. Start-up bench at tt,
       08:48 to 09:21.
     - Start-up met at every corner (section 4). Stage bench: gate_lead
       and stress_stage met; receive_overshoot 0.746 V, deliver_undershoot
       0.625 V and boost_margin -0.131 V (slow, 0.1 mA) missed, so the
       attempt stops at the stage bench. At 0.1 mA the quick deck
       completes every cycle (VNEG -6.02, -6.01 and -4.80 V at 600 ns,
       stress 3.91, 3.94 and 3.39 V at fast, tt with 3.6 V and slow).
   * - 10
     - MPTF of 0.42 by 4 um, to lighten the shifter outputs.
     - Stage bench at slow and 0.1 mA, 08:40, beside the drivers of
       commit d547435 on the same bench.
     - Boost margin -0.130 V against -0.133 V for the old drivers, so the
       load was not the cause. Not kept; the design stays at attempt 9.
