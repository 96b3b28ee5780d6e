==============================
drawdownpump design failures
==============================

Each note gives the symptom, its cause and the fix. Notes marked open are
also rows of signoff/pending.

1. Simulator and kit
====================

1.1 KLU stops the top level at its first step
---------------------------------------------

Symptom
    The whole-circuit transient aborted at 0.5 ps with "Timestep too
    small ... trouble with node vddh".
Cause
    The KLU solver (``.option klu``) on this netlist. The same deck runs
    with the default solver.
Fix
    The benches use the default solver. The top level runs at about
    4.5 CPU minutes per simulated microsecond at tt without it.

1.2 The kit's pw2dn diode stops the transient
---------------------------------------------

Symptom
    "Timestep too small ... trouble with node vddh#branch" at the first
    step, or steps near 1e-13 s, in the pump core.
Cause
    The p-well to deep n-well diode model carries a series resistance of
    about 1e-12 Ohm. With its anode on a floating p-well away from 0 V the
    step control fails. A copy with the series resistance removed runs.
Fix
    The pump core carries no pw2dn diode. The base to collector junction of
    the vertical npn_05v5 on every p-well stands for the p-well to deep
    n-well junction, and the stress measurement reads the wells from those
    NPNs as well as from pw2dn diodes.

1.3 A diode with series resistance and perimeter loses its anode current
------------------------------------------------------------------------

Symptom
    A ps2dn diode at 0.6 V forward showed 0 A at its anode and 56 uA at
    its cathode.
Cause
    ngspice-45 with both a series resistance and a perimeter on one diode.
Fix
    The perimeter of each ps2dn diode is folded into its area at the kit's
    sidewall-to-area capacitance ratio (10.5 um), and perim is 0.

1.4 The drain current of a reversed kit MOS has no sign
-------------------------------------------------------

Symptom
    An nfet_g5v0d10v5 with Vds of -0.5 V reported ``@m...[id]`` of
    +2.09 mA, while the source current showed the reversal.
Cause
    ngspice reports the BSIM4 drain current of a device in reverse mode as
    a magnitude.
Fix
    The backward-charge measurement takes the magnitude of ``[id]`` and the
    direction from the drain and source voltages. Its tests write the
    current as a magnitude and set the direction with the node voltages.

1.5 The first pump topology rule took the plates for pumping nodes
------------------------------------------------------------------

Symptom
    The list of saved vectors failed with "pumping node xdut.pa1 reaches
    1 chain nodes".
Cause
    A plate net also carries a large MIM to a non-ground net. Its driver
    NMOS joined it to ground, which looked like a chain node.
Fix
    A pumping node must reach two distinct chain nodes through MOS
    channels. Plate nets reach ground alone and drop out.

1.6 A 200 ps print step made the comparator decide late
-------------------------------------------------------

Symptom
    With ``tran 200p`` the regulation deck at tt (code 16, 1 mA) showed
    292 mV of ripple where ``tran 50p`` had shown 167 mV. VNEG rose about
    130 mV above the trip point, through several SAMPLE pulses, before DEC
    asked for a run.
Cause
    The print step also caps ngspice's time step. At 200 ps the StrongARM's
    integration and regeneration, which last a few hundred picoseconds, are
    resolved too coarsely and small inputs are decided wrongly. The stage
    bench, which has no comparator, gave the same figures at 20 ps and
    100 ps.
Fix
    The regulation and no-load decks keep a 50 ps step. At 100 ps the
    regulation deck at tt still read 33 % more ripple (205 mV against
    154 mV) with its other figures within 1.5 %, so only the start-up deck,
    which reads no ripple, runs at 100 ps. The stage bench runs at 100 ps.

2. Clocking
===========

2.1 One detector threshold cannot serve both edges
--------------------------------------------------

Symptom
    A falling plate was reported as down at 35 % of its swing.
Cause
    A rising plate must trip near 0.65 VDDH and a falling one near
    0.35 VDDH, and a plain skewed inverter has one trip point.
Fix
    plate_detect is a Schmitt trigger. Trips are 0.65/0.32 VDDH at tt.

2.2 A thick-oxide inverter on VDDL was a slow down-shift
--------------------------------------------------------

Symptom
    0.5 to 0.7 ns on the rising output at the slow corner.
Cause
    A thick PMOS with only 1.62 V of gate drive.
Fix
    A thick NMOS pair driven from VDDH sets and resets a thin PMOS latch
    on VDDL.

2.3 SAMPLE rises late at the slow corner (open)
-----------------------------------------------

Symptom
    SAMPLE rises 9.4 ns after CLK falls at slow (7.97 ns at tt), against
    the 4 to 6 ns of the architecture. The comparator and the clock-gate
    latch then have about 3 ns before CLK rises.
Cause
    Every handshake step passes a level shifter whose pull-up edge stays
    near 0.65 ns whatever its sizes, a driver and a detector. Four such
    steps do not fit in 6 ns with plate edges of 1 to 1.5 ns.
Fix
    None yet. The options are sequencing in the VDDH domain with one
    shifter for CKG, or a shorter chain to SAMPLE.

2.4 Driver crossover current (open)
-----------------------------------

Symptom
    About 85 pC a cycle from VDDH beyond the plates' own charge on a hard
    plate load, against a budget of 91 pJ for the drivers.
Cause
    Most likely crowbar current in the 240/620 um output stage.
Fix
    None yet. Break-before-make drive of the last stage is the candidate.

3. Pump
=======

3.1 Body switches leave a dead band (open)
------------------------------------------

Symptom
    An n+ to p-well junction inside a deep n-well is forward biased by
    0.63 to 0.76 V in a first-cut pump bench with ideal plate sources (not
    kept), and by 0.78 to 0.90 V in the start-up and regulation decks at
    every corner, mostly the body of an input switch above its pumping
    node. The project's limit is 0.5 V.
Cause
    A body switch gated by the far channel terminal turns on only once
    the terminals differ by a threshold. While a plate falls the body
    floats on its capacitance to VDDH, and the node passes below it by up
    to a threshold.
Fix
    None yet. The charge the junction carries has not been measured at the
    top level. One attempt was made in the stage bench at tt and not kept.
    A MIM of 1 pF (then 2 pF) from each input-switch body and each clamp
    body to its plate made the body fall with its node. The input-switch bodies of
    stages 2 and 3 came down to 0.46 to 0.64 V, stage 1 stayed at 0.72 V,
    the clamp bodies rose to 0.82 to 0.90 V against their gates (the
    coupling lifts them when the plate rises) and the stress rose from
    3.94 V to 4.09 V. The remaining candidate is body switches driven from
    signals that lead the node, such as the boosted gates.

3.2 Start-up stress above 4.0 V (open)
--------------------------------------

Symptom
    In a first-cut pump bench with ideal plate sources (not kept), at tt,
    MN2 of stage 1 saw 4.85 V from gate (N2 at +2.7 V) to body (BO1 at
    -2.2 V) at 42 ns, and the stress stayed above 4.0 V for about 0.8 us.
    The start-up deck of the whole circuit (CI run) reads 5.31 V at tt,
    4.42 V at slow and 5.71 V at fast, on MN1 or MN2 of stage 1.
Cause
    While the reservoir lags, the full plate swing adds to the difference
    between the stage's nodes.
Fix
    None yet. A soft start (reduced plate swing or a slower first ramp) is
    needed.

3.3 The input switch's gate lagged a falling plate
--------------------------------------------------

Symptom
    In the regulation deck at tt and 0.1 mA (old 45 um clamps, 200 ps
    step) the input switch of stage 1 passed 2.98 % backward charge in the
    first cycle after a long skip, above the 2.0 % of backward_charge. The
    stage bench showed the gate up to 1.10 V above its falling node at tt
    and 1.27 V at fast.
Cause
    A plate whose node floats falls at about 30 V/ns. The 45 um clamp that
    ties the gate to the node could not discharge the gate and its aux
    capacitor as fast, so the switch turned on while its node was below
    VIN and fed VIN into the node.
Fix
    Clamps MN3 and MN6 of 150 um. The gate now leads by at most 0.56 V at
    tt, 0.51 V at slow and 0.63 V at fast (stage bench), and the regulation
    deck at tt reads 0.51 % at 1 mA and 0.62 % at 0.1 mA (50 ps step).

3.4 Steady stress above 4.0 V at light load (open)
--------------------------------------------------

Symptom
    The regulation deck reads 4.14 V at tt and 4.62 V at fast from gate to
    body of MN1 in stage 3 (gate N1, body BO2) at 0.1 mA, and 4.47 V on MN2
    of stage 2 at fast and 1 mA. At tt and 1 mA the worst, 4.05 V, is the
    output PMOS of the aux driver of stage 3, whose output is pulled about
    0.75 V below ground through the 1.8 pF C_aux. Slow reads 3.62 V. With
    1.22 pF aux capacitors tt read 3.94 V at 1 mA.
Cause
    When a plate rises, its node rises by the plate swing (about 3.07 V at
    3.3 V) from near VOUT, and passes VIN by the swing less the stage step
    (about 1 V) before the aux boost turns the input switch on. The
    cross-coupled output switch of the other side then sees that node as
    its gate while its own node, and body, sit a swing below VIN. The
    stress is about twice the swing less the stage step, and grows with
    VDDH.
Fix
    None yet. The input switch must conduct while its plate rises (an
    earlier boost, or slower plate edges that the boost can follow), or
    the swing must shrink near regulation. The aux driver needs a pull-down
    that holds its output at ground against C_aux.

3.5 A precharged deck read its own start as stress
--------------------------------------------------

Symptom
    The regulation deck read 5.43 V of stress at 86 ns at every trim code
    and load.
Cause
    The deck starts from .ic values on VNEG, X1 and X2 only, and the stage nodes
    start from the operating point and the first cycles jump. That is the
    deck's start, not a state the pump reaches in regulation.
Fix
    The stress measurement takes a window (``-from``), and the regulation
    deck reads stress, like its other figures, from 0.6 us on. Stress from
    0 V is the start-up deck's row.

3.6 Stage 1 stalled in a start at slow
--------------------------------------

Symptom
    The start-up deck at slow crept to only -4.0 V after 2 us at 1 mA, with
    X1 near -0.65 V. VDDH drew about 6 mA.
Cause
    In a start, X1 is near 0 V, so a rising plate lifts node N1 about
    2.3 V above VIN. The aux boost left the input switch's gate only about
    1.35 V above VIN at slow, and the weak switch emptied a third of that
    before the plate fell again. A precharged regulation deck at slow does
    not show it, because the overshoot is then under 1 V.
Fix
    C_aux of 1.8 pF instead of 1.22 pF. A pump-only bench at slow that
    starts from the stalled state (VNEG -4.0 V, X1 -0.65 V) reached X1 of
    -1.87 V and VNEG of -5.41 V in 400 ns, against -0.36 V and -4.68 V
    before.

4. Regulator
============

4.1 Comparator kickback set the trip point
------------------------------------------

Symptom
    With bare 1/0.15 um pass gates and no capacitance on SENSE and REF,
    both kicked +0.35 V at each evaluation and DEC flipped at 15 mV
    (VNEG -5.91 V at code 16).
Cause
    The 8/1 um input gates follow the tail's rise, and the two paths
    recover at different rates.
Fix
    0.52 pF MIM on SENSE and on REF, and 2/0.15 um pass gates. The offset
    is now below 0.5 mV at SENSE.

4.2 Compensating only the ends of the string
--------------------------------------------

Symptom
    By analysis, the middle taps moved by about half a VNEG step at first
    and settled over about 15 ns.
Cause
    The 17.7 kOhm chain of tap resistors between the two compensated ends.
Fix
    MIM pairs land on taps 0, 8, 16, 24 and 31, each matched to its own
    tap's ratio.

4.3 A diode clamp cannot hold SENSE at -0.3 V
---------------------------------------------

Symptom
    A diode-connected 10/0.35 um lvt NMOS passed 0.07 to 0.46 uA at
    -0.3 V, where 7 to 10 uA is needed.
Fix
    A gate-biased NMOS clamp on SENSE, with an identical copy on REF.

4.4 A clamp on a tap shifts the other codes
-------------------------------------------

Symptom
    With the clamp on TAP16, code 0 moved by about 0.4 %.
Cause
    TAP16 sits near +90 mV at code 0's trip, where the clamp still draws.
Fix
    The clamp is on SENSE, which is at 0 V at the trip of every code.

4.5 A long, narrow PMOS fails the ss model check
------------------------------------------------

Symptom
    pfet_01v8 of W 0.42 um, L 20 um aborted the run at ss (negative pclm).
Fix
    W 0.5 um.

4.7 The divider anchors slowed the tap's settling
-------------------------------------------------

Symptom
    After a start-up ramp VNEG overshot to -6.36 V at tt and was still
    1.3 % off its final value 2 us later. A divider alone, with VNEG ramped
    to -6.0 V in 1 us, left TAP15 51 mV high, decaying over about 2 us.
Cause
    The anchor capacitors matched the resistance ratio but not the
    string's own capacitance to substrate (the p2ps part of the
    res_high_po model). The mismatch decays through about 100 kOhm into
    the anchors' 12 pF.
Fix
    Each lower anchor is 11 % larger (W 14.9 um). TAP15 is then within
    1.5 mV of its final value from the end of the ramp, at tt, slow and
    fast. With the anchors removed it settled within 0.2 us, but the tap
    would lose the low source impedance that design review R7 needs.

4.6 A fast VREF drop passes the SENSE clamp (open)
--------------------------------------------------

Symptom
    A VREF drop over 10 ns pulled SENSE to -0.56 V. A drop over 2 us
    stayed at -0.32 V.
Cause
    The compensation MIMs couple the VREF edge onto the taps, and the
    clamp's 10 uA needs about 1 us to remove that charge.
Fix
    None yet. The datasheet must give a maximum VREF slew, or the anchors
    must shrink.

5. Benches
==========

5.1 A no-load deck that never fired read 13.9 uA
------------------------------------------------

Symptom
    With trim code 15 the no-load deck printed 13.9 uA and a negative PFM
    period.
Cause
    The deck started VNEG at -5.97 V, below the new trip point, so the loop
    never fired. The formula still gave a number.
Fix
    The deck starts at -5.8 V and prints idle_ua only when a firing and a
    droop were seen, so such a run fails.

5.2 The start-up deck ran out of time at slow
---------------------------------------------

Symptom
    With 8 runs sharing the machine, the 2.5 us start-up deck at slow, at
    50 ps, was stopped at signoff's 30-minute limit.
Cause
    The top level runs at about 5 CPU minutes per microsecond alone at
    50 ps, and about twice that when every core is busy.
Fix
    The deck ends at 2.5 us (VNEG crossed 98 % of its final value 1.45 us
    after enable at slow) and runs at 100 ps, which gave the figures it
    prints within 1.5 % of a 50 ps run. It prints them only when the means
    of VNEG over its last two 0.4 us windows agree within 0.5 %.
