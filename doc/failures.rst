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
    4.5 CPU minutes per simulated microsecond at tt without it. On the
    present netlist (extracted stage) KLU ran the first 60 ns of the
    regulation deck at tt and gave the same VNEG in 55.7 s against 58.8 s
    (2026-12-21), too little to change the solver.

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

2.3 SAMPLE rises late at the slow corner
----------------------------------------

Symptom
    SAMPLE rises 9.4 ns after CLK falls at slow (7.97 ns at tt), against
    the 4 to 6 ns of the architecture. The comparator and the clock-gate
    latch then have about 3 ns before CLK rises.
Cause
    Every handshake step passes a level shifter whose pull-up edge stays
    near 0.65 ns whatever its sizes, a driver and a detector. Four such
    steps do not fit in 6 ns with plate edges of 1 to 1.5 ns.
Fix
    None in the clocking. The timing bench (real clocking and pump core
    at 1 mA, regulator near its trip, synthesised controller with wire
    loads on every inner net) reads SAMPLE 7.77 ns after CLK falls at slow
    and a DEC set-up margin to CLK rising of 2.80 ns at slow, 5.18 ns at
    tt and 6.21 ns at fast (schematic, 2026-12-21), against the project
    row dec_setup_margin of 0.4 ns. The controller stays as it was.

2.4 Driver crossover current (open)
-----------------------------------

Symptom
    About 85 pC a cycle from VDDH beyond the plates' own charge on a hard
    plate load, against a budget of 91 pJ for the drivers.
Cause
    Not crowbar current, as first thought. Break-before-make plate and aux
    drivers (the stage-sequencing attempts of note 3.7) drew 301 pC a
    running cycle from VDDH at tt and 1 mA on the stage bench against
    300 to 308 pC before, while the VDDL charge fell by 22 %.
Fix
    None yet. The VDDH charge per cycle has not been broken down further.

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

3.2 Start-up stress above 4.0 V
-------------------------------

Symptom
    In a first-cut pump bench with ideal plate sources (not kept), at tt,
    MN2 of stage 1 saw 4.85 V from gate (N2 at +2.7 V) to body (BO1 at
    -2.2 V) at 42 ns, and the stress stayed above 4.0 V for about 0.8 us.
    The start-up deck of the whole circuit read 5.31 V at tt, 4.42 V at
    slow and 5.71 V at fast, on MN1 or MN2 of stage 1. With the bleeders
    of note 5.4 and the extracted stage it reads 5.23 V at tt (start-up
    deck, 100 ps, 2026-12-21).
Cause
    X1 and X2 sat at +1.7 V before enable (note 5.4), and while the
    reservoir lags, the full plate swing adds to the difference between
    the stage's nodes.
Fix
    The bleeders hold X1 and X2 at ground while EN is low. The edge
    ordering of note 3.7 brought the stress to 3.80 V at tt but stalled
    stage 3 in a start at fast. The interlock of note 3.9 meets the row at
    every corner without a soft start (3.90 V at fast), and it is the
    design's clocking from 2026-12-21 on (design review, section 9). The
    CI run of that day read 3.64, 3.40 and 3.90 V from rest at tt, slow
    and fast (start-up deck, extracted stage).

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

3.4 Steady stress above 4.0 V at light load
-------------------------------------------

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
    The edge ordering of note 3.7 met the row at every corner in steady
    state (regulation deck, extracted stage, 3.60 V at tt and 1 mA,
    3.89 V at fast and 0.1 mA, 2026-12-21) but stalled stage 3 in a start
    at fast. Its attempt 9 (note 3.9) is the design's clocking from
    2026-12-21 on, and the CI run of that day read 3.64, 3.35 and 3.90 V
    at tt, slow and fast (regulation deck, extracted stage).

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

3.7 Edge ordering within each stage (attempts 1 to 3)
-----------------------------------------------------

Symptom
    The stage bench (four periods running and three skipped, 1 mA and
    0.1 mA, schematic, 2026-12-21) read a receiving node up to 1.66 V
    above VIN at tt and 1.96 V at fast, a delivering node up to 1.16 V
    below VOUT, and 4.06 V (tt) and 4.44 V (fast) of stress.
Cause
    Each step of the sequence waits 1.2 to 1.55 ns for a round trip
    through the detectors, the sequencer and the shifters after a plate
    edge of 0.1 to 0.2 ns (design review R13). A floating node moves at
    about 7 V/ns, so a weaker plate driver alone did not help (1.61 V at
    tt, 1.88 V at fast in an exploratory run).
Fix
    Three attempts on the stage bench, each recorded with its figures in
    the README. Attempt 1 ordered each stage's edges in the VDDH domain:
    two-strength plate drivers whose rise waits for the stage's other
    plate and goes strong once the aux plate is up, aux drivers released
    by their own plate, break-before-make output stages and a 300 um aux
    pull-down. It missed boost_margin at 0.1 mA (-0.016 V at fast).
    Attempt 2 retimed the aux driver's break-before-make and moved its
    plate trip later: stress 3.60 V (tt), 3.32 V (slow) and 3.89 V
    (fast), excursions 0.48 to 0.80 V, junction bias 0.47 to 0.58 V, and
    every stage row met. Attempt 3 (8 um weak plate pull-down) broke
    boost_margin at 0.1 mA at every corner. Attempt 2 then passed the
    regulation deck (3.60 V at tt and 1 mA, 3.89 V at fast and 0.1 mA)
    and the start-up deck at tt (3.80 V), but a start at fast stalled
    stage 3: a plate held by the weak pull-down against C_P and the
    reservoir hovered at the other plate's interlock level and its aux
    plate never rose (design review C1). That start-up deck read 4.64 V,
    -3.21 % and 93 % backward charge in the first cycles, so the attempt
    did not land (commit d547435). Attempts 4 to 10 repaired the start-up
    interlock (note 3.9), and attempt 9 landed once the stage bench read
    its boost margin at the regulated level (note 5.10). The excursion
    rows are still missed (note 3.10).

3.8 Inner nodes of the attempt's drivers
----------------------------------------

Symptom
    In the attempts of note 3.7, a NOR stack and the Schmitt detector's
    inner node rose 0.48 V above VDDH (4.08 V at fast), a level-shifter
    node was kicked 0.54 V below ground (4.14 V), and the aux output was
    kicked 0.34 V above VDDH at its fall (3.94 V).
Cause
    Inputs that switch together lift a stacked inner node. The shifter's
    node B carried less load than node A. The break-before-make gap left
    the aux output floating.
Fix
    An inverter of the other plate and a plain inverter detector, equal
    loads on both shifter nodes, and retimed pre-drivers. A dip of 0.29 V
    below ground remained on the shifter (3.89 V at fast).

3.9 A weak plate edge stalled a start (attempts 4 to 10)
--------------------------------------------------------

Symptom
    In a start from rest at fast with the edge ordering of note 3.7, PA3
    rose once, AA3 never rose and the stress reached 4.48 V (start of the
    pump and clocking alone, 600 ns, 2026-12-21). With a first latch and
    time-outs, a fall time-out of 4.7 ns gave 4.25 V in the first cycle,
    and the strong pull-down, which followed the other plate's level,
    pulled a latched rising plate down.
Cause
    Early in a start the reservoir lags, so a stage's output sits above
    its input. A gate left high keeps the input switch on, so the node
    cannot float and the 25 um rise cannot lift the plate. A falling plate
    pushed back over the interlock level made the other plate chatter.
Fix
    Attempt 9 latches the interlock, holds the strong pull-down off
    during a latched rise, and takes the rise strong after about 3 ns
    (the fall after about 10 ns). The start-up deck read 3.90 V at fast,
    3.94 V at tt with VDDH 3.6 V, 3.40 V at slow and 3.64 V at tt, every
    start settled, and the regulation deck at 1 mA read 3.90 V at fast
    and 3.62 V at tt. The stage bench still missed receive_overshoot
    (0.75 V), deliver_undershoot (0.63 V) and boost_margin (-0.131 V at
    slow and 0.1 mA; the drivers of d547435 read -0.133 V on the same
    bench), so the change did not land then (commit f4371fc). On the
    stage bench with its trip at -6.0 V (note 5.10) its boost margin is
    +0.141 V at worst, and it is the design's clocking from 2026-12-21
    on, described in "drawdownpump pump stage sequencing" and reviewed in
    section 8 of the design review.

3.10 Node excursions of the edge ordering (attempts 11 to 13, open)
-------------------------------------------------------------------

Symptom
    On the stage bench with its trip at -6.0 V (note 5.10), attempt 9 of
    note 3.9 reads a receiving node up to 0.72 V (slow), 0.77 V (tt) and
    0.86 V (fast) above VIN, and a delivering node up to 0.60, 0.65 and
    0.66 V below VOUT, against 0.5 V. Its stress, gate lead and boost
    margin rows are met (extracted stage, 2026-12-21).
Cause
    Two parts add up. Once the input switch conducts, the strong plate
    edge drives C_P through it, and with 1.3 to 1.9 V of boosted gate the
    switch is about 70 Ohm, so the plate current alone lifts the node
    0.25 to 0.35 V. The rest is timing. The node reaches VIN at a plate
    level of about 2.13 V at every corner (the stage step over the
    coupling ratio), while the aux driver's plate trip followed VDDH
    (1.62 V at slow, 1.87 V at fast) and the boost arrived about 0.5 ns
    later, so at fast the node was already 0.55 V above VIN. Stages 2 and
    3 receive from a hold capacitor that the stage before is charging in
    the same half period, so their VIN falls during the rise and the node
    reaches it about 0.2 V of plate earlier than in stage 1. On the
    delivering side the weak fall carried the node past VOUT before the
    other plate's rise turned the output switch on, and at fast the
    strong fall then added the same kind of current drop.
Fix
    Three attempts on the stage bench at every corner and both loads,
    recorded in "drawdownpump pump stage sequencing", section 5. Attempt
    11 (100 um strong rise, 10 um weak fall) met deliver_undershoot at
    slow and tt and brought the overshoot to 0.47 to 0.79 V. Attempt 12
    (aux plate trip set by the NMOS threshold, 75 um strong fall) met
    deliver_undershoot everywhere, with the overshoot at 0.47 to 0.64 V.
    Attempt 13 (an earlier boost release for stages 2 and 3) met every
    stage row except receive_overshoot, which read 0.500 V at slow,
    0.516 V at tt and 0.558 V at fast at 1 mA and 0.509 V at fast and
    0.1 mA. Attempt 13 was then run from rest with the whole circuit
    (start-up deck, extracted stage, 2026-12-21). At fast it read 4.02 V
    of stress (the rise time-out node TR of a plate driver below ground)
    and 3.50 % of backward charge in the first 20 cycles, and VNEG hung at
    -5.81 V from 0.9 to 1.8 us with one firing every four periods, so no
    start-up time was found. At tt with VDDH 3.6 V it read 4.02 V and
    3.56 %. The regulation deck at fast read 3.96 V, 0.68 % and 0.68 % of
    backward charge at 0.1 mA, and at 1 mA it held a single PFM period in
    0.5 us. None of attempts 11 to 13 is kept, and the design's clocking
    is attempt 9. A larger boost (C_aux, in the
    drawn stage) or a current-limited final plate edge are the candidates
    left, together with a hold capacitor large enough to keep VIN of
    stages 2 and 3 from falling during the receive.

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

4.6 A fast VREF drop passes the SENSE clamp
-------------------------------------------

Symptom
    A VREF drop over 10 ns pulled SENSE to -0.56 V. A drop over 2 us
    stayed at -0.32 V. With the 2/1 um clamps the VREF-drop bench read
    -0.679 V for a 10 ns fall and -0.351 V for a 1 us fall at slow, and
    SENSE settled at -0.250 V (schematic, 2026-12-21).
Cause
    The compensation MIMs couple the VREF edge onto the taps, and the
    clamp's 10 uA needs about 1 us to remove that charge.
Fix
    Clamps MCS and MCR of 12/1 um on a 120/1 um bias diode, whose bias is
    about 50 mV lower. A first try with 6/1 um clamps held -0.250 V for a
    1 us fall at slow but cut the SENSE gain to 0.097 of VNEG at fast and
    took the worst mismatch sample's code 0 to -8.13 %. With 12/1 um the
    1 us fall reads -0.245 V at slow and -0.268 V at fast, a 600 ns fall
    -0.290 V at fast, and a 300 ns fall -0.324 V at fast. The datasheet
    gives 1.2 V/us as the largest VREF slew. The clamp conducts a little
    at SENSE = 0 V, so SENSE moves by 0.135 of VNEG at tt (0.168 before)
    and the comparator's offset weighs about 1.3 times more at VNEG.

4.8 The trim span closed up over comparator mismatch
----------------------------------------------------

Symptom
    In the regulator bench's 20-sample mismatch run at tt with 570 Ohm
    steps, samples 2, 8 and 14 tripped at code 0 above -8 %, the worst at
    -7.58 % (sample 8, comparator offset -9.48 mV; schematic, 2026-12-21).
Cause
    The comparator's offset has a sigma of 4.3 mV, against about 3 mV in
    the accuracy budget, and it shifts every code alike.
Fix
    Steps of 635 Ohm (L 1.55 um), with the lower and upper segments
    shortened to 78.83 and 78.75 um so that code 16 stays at -6.0 V. The
    worst sample now trips at -8.34 % at code 0 and the best end at code
    31 is +9.35 %. The margin at the low end is small.

4.9 The trip point moves between run and skip periods
-----------------------------------------------------

Symptom
    On the timing bench at slow, with VNEG at SENSE alternating by 1 mV
    around the static trip, DEC stayed low, and at tt from 30 mV above the
    static trip the loop never ran.
Cause
    In a skip period SAMPLE rises 0.2 ns after CLK falls, while SENSE is
    still pulled down by the reset kick (about -8 mV). An evaluation kicks
    SENSE by +15 to +21 mV and REF by -40 to -60 mV. Run periods trip
    15, 25 and 40 mV above the static trip at VNEG (slow, tt, fast).
Fix
    None in the design. The hysteresis is part of the regulation deck's
    figures, and the one trim at tt removes its typical part. The timing
    bench ramps VNEG through the trip instead of dithering around it.

4.10 The StrongARM's reset nodes go below ground
------------------------------------------------

Symptom
    With the junction measurement extended to every n+ to substrate
    junction, the regulation deck read 0.80 V of forward bias at tt and
    1 mA and 0.81 V at fast and 0.1 mA, at the drains of the comparator's
    reset NMOS (node XN against the substrate), and the start-up deck
    0.82 V at node XP (extracted stage, 2026-12-21).
Cause
    Not analysed yet. The nodes are pulled to ground in reset, and an
    edge of the clock or the input pair kicks them below it.
Fix
    None yet. The junction rows are listed as open.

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

5.3 The regulation window held part of a PFM period
---------------------------------------------------

Symptom
    The regulation deck printed 84.0 % efficiency at tt and 0.1 mA, above
    the 60.6 % that VNEG over three times VDDH allows.
Cause
    The window (0.6 to 2.0 us) held about one and a half PFM periods and
    began at the lowest VNEG after the precharged start, so the energy
    that the reservoir gave up counted as output.
Fix
    The window runs from one firing to a later firing, at least two
    whole PFM periods, and the change of the reservoir's stored energy
    (1/2 C VNEG^2) counts as output. The same first-cut design then read
    33.4 % at tt and 32.9 % at fast at 0.1 mA (regulation deck, schematic,
    2026-12-21). A run with fewer than two periods has no figure.

5.4 X1 and X2 started at +1.7 V
-------------------------------

Symptom
    With EN low, the operating point of the start-up deck put X1 at
    +1.698 V and X2 at +1.695 V (tt, schematic, 2026-12-21), so the first
    cycles pumped against a negative stage step.
Cause
    With the clock stopped nothing ties X1 and X2. They settle wherever
    the junction and channel leakages put them.
Fix
    2 MOhm res_high_po bleeders from X1 and X2 to ground in pump_core. The
    same operating point then reads 3.7 mV and 3.9 mV. They cost 1 and
    2 uA in regulation.

5.5 The pump measurements did not read an extracted stage
---------------------------------------------------------

Symptom
    With the drawn stage in the top-level runs, the list of saved vectors
    named switch currents that the extracted netlist does not have, and
    the measurements stopped with "no pumping node".
Cause
    Extraction renames the devices, gives each MIM unit as its own
    1.77 pF device (below the 5 pF that marks a pumping capacitor), and
    each finger of a switch as its own MOS.
Fix
    The list of saved vectors is made from the extracted stage. MIM units
    between the same two nets are added up, and fingers that join the
    same pumping node to the same chain node count as one switch, their
    currents added. Measurement tests with C_P in separate units and with
    two fingers per switch, one of them reversed, cover both.

5.6 The light-load trip drifted while the divider settled
---------------------------------------------------------

Symptom
    Started from the state of a firing, the 0.1 mA regulation deck moved
    its trip by up to 40 mV over 2.5 us at fast (2026-12-21).
Cause
    The divider's compensation capacitors settle with a time constant of
    about 1.3 us, and they started at rest while regulation holds them at
    a lower mean.
Fix
    The deck sets the divider's taps 0, 8, 16, 24 and 31 with .ic values
    from the same firing as the pump's nodes.

5.7 A conditional block stopped a deck
--------------------------------------

Symptom
    An .if block that chose the start values by load made ngspice report
    undefined kit parameters (crdlp1 and others) and exit.
Cause
    Not analysed; the block broke the kit's parameter expressions.
Fix
    The start values are chosen inside each .ic expression, by VDDH, with
    no conditional block.

5.8 The start-up figure at fast follows the stop time
-----------------------------------------------------

Symptom
    Cut at 1.4, 1.5 and 1.8 us, the CI start-up waveform at fast read
    1.30, 1.42 and 1.66 us of start-up time, and 1.6, 1.7 and 1.9 us
    failed the measurement's own checks (2026-12-21).
Cause
    The regulated mean wanders by about 1.5 % at fast, so the one-period
    average returns into the 2 % band again and again (1.32, 1.45, 1.55,
    1.68 and 1.92 us). The figure is the last return before the stop, not
    the end of the start.
Fix
    None in the design yet. The deck keeps 2.0 us at fast, so that no
    shorter run reads an earlier time there, and says what the figure
    covers. The drift check in the final window has thin margin there
    (1.54 % against 2 %).

5.9 The replayed start fired one clock early
--------------------------------------------

Symptom
    From the replayed state, the first firing of the light-load deck came
    one clock earlier at tt and fast than in the run it was taken from,
    and the tt ripple read 152.7 mV against 161.7 mV.
Cause
    The divider chain's inner nodes were not saved in that run, so they
    start static and put the taps about 0.25 mV off.
Fix
    None needed; every figure stays within its tolerance. The .ic values
    are this design's and must be taken again after a change that moves
    the regulation levels.

5.10 The stage bench's fixed pattern over-pumped VNEG
-----------------------------------------------------

Symptom
    With four periods running and three skipped, VNEG on the stage bench
    (extracted stage, attempt 9, 2026-12-21) fell from -6.0 V to -6.8 V at
    slow and -7.6 V at fast by 455 ns at 0.1 mA, and to -6.9 V at fast and
    1 mA. The boost margin of attempt 9
    fell with each running period, from +0.093 V in the first to
    -0.131 V in the last at slow and 0.1 mA (design review C4).
Cause
    A fixed pattern cannot match the charge of a firing to the load. At
    0.1 mA a single cycle lowers VNEG by 0.09 V (slow) to 0.2 V (fast),
    which the load restores only after 15 to 37 periods.
Fix
    The bench gates CKG by a trip at -6.0 V on VNEG, sampled at each CLK
    fall, so the load sets the pattern. The window runs to period 18 at
    1 mA and to period 78 at 0.1 mA, and the bench prints no figure
    unless it holds two running periods, two first cycles after a skip
    and a skipped period. Window means are -5.97 to -6.09 V. A first
    version gave the trip a band of 0.2 mV, and at slow and 0.1 mA VNEG
    sat inside it at one CLK fall, so the latch went unknown and CKG sat
    at half VDDL for a period. The trip has no band now, and a CKG sample
    more than 10 % of VDDL away from both levels counts as a missing
    measure.

5.11 The start-up deck at slow held no PFM period in its windows
----------------------------------------------------------------

Symptom
    With the edge ordering in the design, the start-up deck at slow
    printed no figure: "the window before it holds no whole PFM period
    between 1e-06 and 1.4e-06 s" (CI run of 2026-12-21, commit 2d56ab8).
Cause
    The pump runs every period until 1.21 us at slow, and the next
    firings after a skip come at 1.28 and 1.41 us, so the window before
    the final one (1.0 to 1.4 us) held no whole period.
Fix
    Final windows of 350 ns. On the same waveform they read 1.105 us and
    -0.52 %, and the tt and fast waveforms read the same figures with
    350 and 400 ns.

5.12 Planted faults that left the benches without a figure
----------------------------------------------------------

Symptom
    Two planted faults were not caught in the CI run of 2026-12-21 on
    commit 2d56ab8. The aux driver of stage 3 released by the wrong plate
    left the stage bench without a figure in all six runs, and signoff
    counts a run with no value as no catch. With the divider fault, the
    model bench at tt stopped with "the open-loop run does not settle as
    one exponential" (window means -7.92305, -7.92316 and -7.92329 V).
Cause
    With the wrong plate the boosted gate of stage 3 never reached VIN +
    0.7 V in its half period, so the boost measure found no crossing and
    the bench printed nothing. The open-loop run of the model bench
    started at its final level and drifted by about 0.1 mV a window, just
    above the 0.1 mV that counted as settled, which no single exponential
    fits.
Fix
    The stage bench reads a boost that never reaches VIN + 0.7 V in a
    running half period as the gate's shortfall below that level, a
    negative margin (-0.95 to -1.28 V with the fault at tt, slow and
    fast; the design's figures are unchanged). The model bench counts
    window means that move by less than 1 mV as settled, and the divider
    fault then read 16.8 to 18.5 % at the three corners.

6. Layout
=========

6.1 Faults met while drawing the stage
--------------------------------------

Symptom
    Extraction and LVS of the first drawings showed VIN, N1, N2, G1 and
    G2 shorted together, then the drains and gates of MN1 and MN2 open, a
    130 um sheet of met3 and met4, and devices placed 0.155 um off their
    grid.
Cause
    A body-switch gate bar drawn towards the wrong collector (a sign
    error) shorted source to drain in every tub. The channel bands stopped
    at the edge of the lead, so the via2 fell off the band. The via3 of
    C_aux had its arguments in the wrong order. With only the top gate
    contact, the device generator centres the bounding box rather than
    the diffusion.
Fix
    Each corrected in layout/pump_stage.tcl, which also empties
    build/layout before it runs so that Magic never reads stale views.
    LVS then matched 22 devices and 18 ports.

6.2 Rules that set the drawing
------------------------------

Symptom
    DRC of the capacitor arrays and the tubs.
Cause
    The generator's bottom-plate strips join C_P's bottom plates on met4
    (bconnect), the top-plate bar under each array sat 0.26 um from the
    bottom-plate contacts (met4.2, met4.5b), and met4.5a flagged notches
    at the column feet. Deep n-well spacing is 6.3 um, and the n-well
    ring must overlap the deep n-well by 0.4 um outside and 1.03 um inside.
Fix
    The bottom plates meet on met3 filled across each array, the bar
    stays 0.56 um clear, the notches are filled with met4, and the tub
    pitch (25.44 um) follows from the well rules. The bottom plate to
    substrate is 0.8 % of C_P in the extraction.

7. Model
========

7.1 A line through two operating points missed the end codes
-------------------------------------------------------------

Symptom
    The model bench's static trip of code 0 read -5.249 V, where the
    comparator decided at about -5.43 V and the divider bench's sweep
    gave -5.434 V (tt, schematic, 2026-12-21).
Cause
    The trip came from a line through SENSE less REF at -6.0 and -5.9 V.
    The input clamps bend that curve far from -6 V, so the line missed
    the trips of the end codes by up to 180 mV.
Fix
    Three secant steps from -6 V, each from two operating points 10 mV
    apart. Code 0 then lands within 12 mV of the decision and code 16
    within 2 mV.

7.2 A simulator note split a figure's line
------------------------------------------

Symptom
    The model bench at slow stopped with "no figure static_trip_26",
    although the value was in the log (2026-12-21).
Cause
    ngspice wrote "Note: Starting dynamic gmin stepping" to its error
    stream, which the bench merged into the log, in the middle of the
    echo that carried the figure.
Fix
    The error stream goes to its own file next to the log.

7.3 A mismatch sample's decision search found no trip
-----------------------------------------------------

Symptom
    In one of the 20 samples of a trim run, every trial of the decision
    search said "run" at codes 16, 0 and 31, so no figure came out. The
    same deck rerun by hand converged at -5.980 V for code 16, 16 mV
    above its static trip (tt, schematic, 2026-12-21).
Cause
    Not established. The search read its bracket centre from a vector
    kept across analyses, and the first trial of the failing run behaved
    as if VNEG sat near 0 V.
Fix
    The centre of each search is kept in a control variable, and the
    bracket is 300 mV wide (nine trials), near six sigma of the
    comparator's offset. The rerun of that sample converged at all three
    codes.

8. Controller flow
==================

8.1 The flow put delay cells on the ports
-----------------------------------------

Symptom
    ORFS placed clkdlybuf4s15_1 cells on DEC, EN, CKG and READY, which
    added 0.37 ns to DEC and 0.72 ns to EN at the slow corner and cut the
    setup slack from 1.41 to 1.21 ns (ss_100C_1v60).
Cause
    buffer_ports chose its own buffer cell.
Fix
    BUFFER_PORTS_ARGS names sky130_fd_sc_hd__clkbuf_2.

8.2 The flow bench's figures were refused
-----------------------------------------

Symptom
    signoff refused the figures of the first flow bench, because it never
    read the netlist that signoff supplies.
Cause
    A command bench with a cell must show that its figures belong to that
    cell's netlist.
Fix
    The bench compares the routed design's ports and registers with
    pump_ctrl in the supplied netlist and fails on any difference.

8.3 Clean reports are empty files
---------------------------------

Symptom
    The routing DRC and antenna reports are empty when the design is
    clean, so they cannot be told from reports that were never written.
Cause
    The flow writes a report only when it has something to report.
Fix
    Each count is checked against the last count in the route log (DRT
    and ANT messages), and the bench fails when the two disagree.

9. Controller
=============

9.1 READY rose with VREF absent
-------------------------------

Symptom
    In the controller testbench, with VREF absent and the comparator's
    offset at -1 mV at the tap, READY rose after 32 single runs, about
    215 us after EN (model, 6 kOhm, 2026-12-21).
Cause
    The run counter added up runs that came far apart. A comparator that
    fires at a tap of 0 V gives one run, the tap goes negative, and VNEG
    decays back through the load to the next run.
Fix
    Two rules on DEC alone were tried and reviewed (a count that restarts
    on a skip before eight unbroken runs, and a flag on a first burst of
    one run). Neither can tell a missing VREF from a charged reservoir
    (design review record, section 6). A VREF detector now gates READY,
    and a loss of VREF holds READY low until EN falls (section 7 of that
    record).
