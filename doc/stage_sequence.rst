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

The stage bench drives the three extracted stages from the schematic
clocking at 1 mA (6 kOhm) and 0.1 mA (60 kOhm). Its clock gate is a trip
at -6.0 V on VNEG, in the bench. CKG follows CLK in each period after a
CLK fall that found VNEG above -6.0 V, so the load sets the run and skip
pattern and VNEG stays at the regulated level. At 1 mA the pump runs one
to three periods between skips, and the window is periods 4 to 17 (105
to 455 ns). At 0.1 mA each firing is a single cycle, every 15 periods at
slow, 25 at tt and 37 at fast, and the window is periods 4 to 77 (105 to
1955 ns). No figure is printed unless the window holds two running
periods, two first cycles after a skip and a skipped period. The mean
of VNEG over the window is -5.97 to -6.09 V at every corner and load.

The fixed pattern used before (four periods running and three skipped)
over-pumped VNEG to -6.8 V at slow and -7.6 V at fast by the end of its
window at 0.1 mA, and attempt 9's boost margin fell with every running
period, from +0.093 V in the first to -0.131 V at slow (design review C4,
design failures note 5.10). The table gives the landed clocking and
attempt 9 on the trip, with the 1 mA figure first (extracted stage,
schematic clocking, 2026-12-21, runs from 13:19 to 13:42 UTC).

.. list-table::
   :header-rows: 1

   * - Clocking
     - Corner
     - Stress
     - Node above VIN
     - Node below VOUT
     - Gate lead
     - Boost margin
     - Junction
   * - landed
     - tt
     - 4.01 / 4.01 V
     - 1.748 / 1.689 V
     - 1.065 / 1.017 V
     - 0.57 / 0.57 V
     - +1.138 / +1.145 V
     - 0.78 / 0.78 V
   * - landed
     - slow
     - 3.60 / 3.60 V
     - 1.318 / 1.244 V
     - 0.839 / 0.763 V
     - 0.50 / 0.50 V
     - +0.835 / +0.835 V
     - 0.80 / 0.80 V
   * - landed
     - fast
     - 4.48 / 4.46 V
     - 2.173 / 2.129 V
     - 1.263 / 1.233 V
     - 0.64 / 0.64 V
     - +1.439 / +1.440 V
     - 0.80 / 0.80 V
   * - attempt 9
     - tt
     - 3.63 / 3.63 V
     - 0.772 / 0.740 V
     - 0.654 / 0.614 V
     - 0.24 / 0.24 V
     - +0.291 / +0.300 V
     - 0.63 / 0.63 V
   * - attempt 9
     - slow
     - 3.35 / 3.35 V
     - 0.721 / 0.667 V
     - 0.598 / 0.538 V
     - 0.22 / 0.22 V
     - +0.144 / +0.141 V
     - 0.67 / 0.67 V
   * - attempt 9
     - fast
     - 3.90 / 3.90 V
     - 0.858 / 0.821 V
     - 0.658 / 0.631 V
     - 0.27 / 0.27 V
     - +0.460 / +0.462 V
     - 0.55 / 0.55 V

Attempt 9 meets stress_stage, gate_lead and boost_margin at every corner
and load, and misses receive_overshoot and deliver_undershoot. The landed
clocking misses stress_stage at tt and fast and both excursion rows
everywhere, by 0.26 to 1.67 V.

5. Status
=========

Attempt 9, described in sections 2 and 3, is the design's clocking from
2026-12-21 on. It was reviewed before it landed (design review, section
9), and the CI run of that day on commit 8462390 read 3.64, 3.40 and
3.90 V of stress from rest and at most 3.90 V in regulation at tt, slow
and fast (project results, section 3.1). The interlock removes the stall of design review C1, and a start from
rest meets the start-up stress of 4.0 V at every corner, and at tt with
VDDH 3.6 V, without a soft start. On the stage bench with its trip at
-6.0 V it meets stress_stage, gate_lead and boost_margin, but it misses
receive_overshoot and deliver_undershoot (design review C3). Attempts 11
to 13 below went after the two excursions, and the last met every stage
row except receive_overshoot, which it missed by at most 0.058 V. Attempt
13 was then run from rest with the whole circuit, and it lost what
attempt 9 had gained there: 4.02 V of stress at fast and at tt with VDDH
3.6 V, 3.50 and 3.56 % of backward charge in the first 20 cycles, and at
fast a VNEG that hung at -5.81 V from 0.9 to 1.8 us (start-up deck,
extracted stage, 2026-12-21). Attempts 11 to 13 (attempt 13 is commit
1378fa9) are therefore not in the design. The sequencer still senses
stage 1 only. For attempt 9 the regulation deck at
1 mA was run beside the stage bench and was not used to judge it. It read
the figures below (extracted stage, 2026-12-21).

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
stage, quick deck in the build folder), and attempts 9 to 13 on signoff's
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
       load was not the cause. Not kept; the attempts went on from attempt 9.
   * - 9, again
     - None. The stage bench now gates CKG by a trip at -6.0 V on VNEG
       (section 4).
     - Stage bench with the fixed pattern at slow and 0.1 mA, 13:06,
       which read -0.131 V of boost margin as before. Stage bench with
       the trip, every corner and both loads, 13:19 to 13:41, beside the
       landed clocking on the same bench, 13:19 to 13:42.
     - stress_stage, gate_lead and boost_margin met (+0.141 V at worst,
       slow and 0.1 mA); receive_overshoot 0.86 V and
       deliver_undershoot 0.66 V missed (fast, 1 mA).
   * - 11
     - Strong rise MPS of 100 um instead of 300 um, so that the plate
       current through the input switch after the boost is smaller.
       Weak fall MNW of 10 um instead of 15 um, so that the node passes
       VOUT as the other plate starts up.
     - Stage bench, every corner and both loads, 13:20 to 13:25.
     - receive_overshoot 0.47 to 0.79 V, missed except at slow and
       0.1 mA. deliver_undershoot met at slow and tt, missed at fast
       (0.522 V at 1 mA, 0.50001 V at 0.1 mA).
       Boost margin +0.156 V at worst. Not kept.
   * - 12
     - As 11, and MP1B of the aux driver 3 um instead of 9 um, so that
       its plate trip follows the NMOS threshold instead of VDDH (DC trip
       1.10, 1.12 and 1.14 V at slow, tt and fast against 1.27, 1.36 and
       1.47 V). Strong fall MNS of 75 um instead of 150 um, because at
       fast the undershoot came during the strong fall.
     - Stage bench, every corner and both loads, 13:26 to 13:30.
     - deliver_undershoot met everywhere (0.483 V at worst).
       receive_overshoot 0.47 to 0.64 V, missed at every corner at
       1 mA and at fast at 0.1 mA. Boost margin +0.107 V at worst. Not
       kept.
   * - 13
     - As 12, and the aux drivers of stages 2 and 3 in a second cell
       (aux_driver_early) with MP1B of 2 by 1 um, which releases the
       boost about 0.1 to 0.2 V of plate earlier, because the VIN of
       those stages falls while they receive.
     - Stage bench, every corner and both loads, 13:31 to 13:35.
     - Every stage row met except receive_overshoot: 0.5005 V (slow),
       0.516 V (tt) and 0.558 V (fast) at 1 mA, 0.509 V at fast and
       0.1 mA. Not kept.
   * - 13, top level
     - Attempt 13 in the whole circuit.
     - Start-up deck at fast and at tt with VDDH 3.6 V, regulation deck at
       fast and both loads, 13:55 to 14:17.
     - Start-up at fast: 4.02 V of stress (node TR of the rise time-out in
       the PB2 driver), 3.50 % backward charge in the first 20 cycles,
       VNEG hung at -5.81 V from 0.9 to 1.8 us, no start-up time. tt
       with VDDH 3.6 V: 4.02 V, 3.56 %, 1.86 us, +0.08 %. Regulation at
       fast and 0.1 mA: 3.96 V, +0.68 %, 0.68 %; at 1 mA one PFM period
       in 0.5 us (-1.17 %, 151 mV, 33.3 %). Not kept.

The table gives attempts 11 to 13 on the stage bench with its trip, with
the 1 mA figure first (extracted stage, schematic clocking).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Stress
     - Node above VIN
     - Node below VOUT
     - Gate lead
     - Boost margin
     - Junction
   * - 11
     - tt
     - 3.65 / 3.64 V
     - 0.640 / 0.574 V
     - 0.483 / 0.439 V
     - 0.21 / 0.21 V
     - +0.316 / +0.316 V
     - 0.60 / 0.60 V
   * - 11
     - slow
     - 3.37 / 3.36 V
     - 0.510 / 0.469 V
     - 0.456 / 0.396 V
     - 0.20 / 0.20 V
     - +0.161 / +0.156 V
     - 0.65 / 0.65 V
   * - 11
     - fast
     - 3.92 / 3.92 V
     - 0.790 / 0.748 V
     - 0.522 / 0.5000 V
     - 0.23 / 0.23 V
     - +0.466 / +0.467 V
     - 0.52 / 0.52 V
   * - 12
     - tt
     - 3.67 / 3.66 V
     - 0.557 / 0.485 V
     - 0.483 / 0.437 V
     - 0.21 / 0.21 V
     - +0.204 / +0.205 V
     - 0.60 / 0.60 V
   * - 12
     - slow
     - 3.38 / 3.37 V
     - 0.504 / 0.466 V
     - 0.455 / 0.395 V
     - 0.20 / 0.20 V
     - +0.111 / +0.107 V
     - 0.65 / 0.65 V
   * - 12
     - fast
     - 3.96 / 3.96 V
     - 0.637 / 0.590 V
     - 0.464 / 0.434 V
     - 0.24 / 0.24 V
     - +0.274 / +0.276 V
     - 0.52 / 0.52 V
   * - 13
     - tt
     - 3.67 / 3.67 V
     - 0.516 / 0.443 V
     - 0.483 / 0.437 V
     - 0.21 / 0.21 V
     - +0.205 / +0.207 V
     - 0.60 / 0.60 V
   * - 13
     - slow
     - 3.38 / 3.38 V
     - 0.5005 / 0.463 V
     - 0.455 / 0.395 V
     - 0.20 / 0.20 V
     - +0.111 / +0.106 V
     - 0.65 / 0.65 V
   * - 13
     - fast
     - 3.97 / 3.97 V
     - 0.558 / 0.509 V
     - 0.464 / 0.435 V
     - 0.24 / 0.23 V
     - +0.278 / +0.279 V
     - 0.52 / 0.52 V
