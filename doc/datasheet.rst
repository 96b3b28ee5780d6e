========================================
drawdownpump: regulated -6 V charge pump
========================================

1. Description
==============

drawdownpump generates a regulated -6.0 V rail (VNEG) for the cathodic
stimulus driver of an implantable stimulator. It delivers 0.1 to 1 mA from
VDDH (3.0 to 3.6 V) with no off-chip parts, on SKY130.

Three stages of the four-phase cross-coupled all-NMOS negative cell (Lin
and Ker, "Design of Multiple-Charge-Pump System for Implantable Biomedical
Applications", Section II.B) pump charge out of a 400 pF MIM reservoir.
Every NMOS of the cell sits in its own deep n-well tied to VDDH, and its
body is switched to the lower of its channel terminals. A four-phase
sequencer on VDDL with level shifters and drivers on VDDH runs one pump
cycle per period of the 40 MHz clock. The drivers of each stage set the
order of its edges in the VDDH domain: a plate rises only once the other
plate of its stage is down, and an aux plate rises only as its own plate
passes a fixed level, so that no MOS of the pump sees more than 4.0 V.

A res_high_po divider from VREF (1.2 V) to VNEG carries 32 taps selected by
TRIM[4:0]. A PMOS-input StrongARM comparator samples the selected tap
against ground once a period. The controller runs or skips whole pump
cycles on its decision, so no phase is ever cut short, and raises READY
once the loop has pumped and then skipped.

2. Block diagram
================

The signal flow is shown below.

::

       EN  CLK (40 MHz)                 TRIM[4:0]
        |   |                               |
        v   v                               v
     +-----------+  CKG  +-----------+  12 plates  +---------------------+
     | pump_ctrl |------>| clocking  |------------>| pump_core           |---> VNEG
     |           |       | sequencer |             | 3 x pump_stage,     |
     |           |<--+   | shifters  |<- AA1, AB1 -| hold capacitors,    |
     +-----------+   |   | drivers   |  (detect)   | 400 pF reservoir    |
           ^ DEC     |   +-----------+             +---------------------+
           |         |        | SAMPLE                        |
     +-----------+   |        v                               |
     | strongarm |<--+--------+  SENSE/REF  +------------+  TAP[31:0]  +---------+
     |           |<-----------------------| tap_select |<------------| divider |<-- VREF, VNEG
     +-----------+                        +------------+             +---------+
    
      VREF --> +-------------+  VREF_OK
               | vref_detect |----------> pump_ctrl (READY only)
               +-------------+

3. Pins
=======

The pins of the IP are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Range
     - Function
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - drivers, level shifters, plate detectors and every deep n-well
   * - VDDL
     - supply
     - 1.62 to 1.98 V
     - controller, sequencer and comparator
   * - GND
     - ground
     - 0 V
     - substrate
   * - VREF
     - input
     - 1.2 V
     - divider reference, 10 uA; see section 9
   * - CLK
     - input
     - 40 MHz
     - one pump cycle per period
   * - EN
     - input
     - VDDL logic
     - asynchronous; low stops the pump at the end of the running cycle
   * - TRIM[4:0]
     - input
     - VDDL logic
     - divider tap; a higher code gives a more negative VNEG (section 8)
   * - VNEG
     - output
     - -6.0 V
     - 0.1 to 1 mA
   * - READY
     - output
     - VDDL logic
     - high once the loop has run 32 cycles and then skipped one, with
       VREF present since EN rose

4. Operating conditions
=======================

The IP is characterised at the three corners below. The MIM and poly
corners of the kit move together with the process corner.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 12 14 32

   * - Corner
     - Transistors
     - VDDH
     - VDDL
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.62 V
     - 0 C
     - low
   * - fast
     - ff
     - 3.6 V
     - 1.98 V
     - 70 C
     - high

The load is 0.1 to 1 mA (60 kOhm to 6 kOhm at -6 V). VREF must be valid
before EN rises (section 9).

5. Electrical characteristics
=============================

Every row of the specification is listed below at each corner. Where a
row is judged at two loads the cell gives 1 mA / 0.1 mA, and a row over
mismatch gives the range of its 20 samples. "CI" is the run of ``signoff
run`` on a clean clone of commit 8462390 on 2026-12-21. The top-level
decks and the stage bench simulate the
drawn pump stage from its extraction and every other block from its
schematic; the regulator benches are schematic; the model figures are the
real-number model with parameters from block benches of the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 18 14 14 14 20

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run and netlist
   * - function_typical
     - within +-3 %
     - -0.3052 %
     - 
     - 
     - CI, startup, extracted stage
   * - function_corners
     - within +-3 %
     - -0.3052 %
     - -0.5182 %
     - 0.3106 %
     - CI, startup, extracted stage
   * - vneg_error
     - within +-3 %
     - -0.7736 / 0.141 %
     - -1.224 / -0.3485 %
     - -0.8601 / 0.7297 %
     - CI, regulation, extracted stage
   * - ripple
     - at most 300 mV
     - 203.1 mV
     - 159.6 mV
     - 163.5 mV
     - CI, regulation, extracted stage
   * - backward_charge
     - at most 2 %
     - 0.7724 / 0.7841 %
     - 1.064 / 1.081 %
     - 0.6298 / 0.6471 %
     - CI, regulation, extracted stage
   * - startup
     - at most 10 us
     - 0.8258 us
     - 1.105 us
     - 1.726 us
     - CI, startup, extracted stage
   * - stress_startup
     - at most 4.0 V
     - 3.638 V
     - 3.397 V
     - 3.902 V
     - CI, startup, extracted stage
   * - stress_steady
     - at most 4.0 V
     - 3.623 / 3.636 V
     - 3.34 / 3.349 V
     - 3.903 / 3.897 V
     - CI, regulation, extracted stage
   * - dnw_startup
     - at most 0 V
     - -2.051 V
     - -1.969 V
     - -2.112 V
     - CI, startup, extracted stage
   * - dnw_steady
     - at most 0 V
     - -2.782 / -2.794 V
     - -2.611 / -2.622 V
     - -2.954 / -2.962 V
     - CI, regulation, extracted stage
   * - efficiency
     - at least 30 %
     - 32.73 %
     - 31.67 %
     - 32.73 %
     - CI, regulation, extracted stage
   * - efficiency_typical
     - at least 45 % (stretch)
     - 32.73 %
     - 
     - 
     - CI, regulation, extracted stage
   * - idle_current
     - at most 150 uA
     - 87.51 uA
     - 
     - 
     - CI, noload, extracted stage
   * - model_agreement
     - at most 2 %
     - 0.2368 %
     - 0.1574 %
     - 0.0458 %
     - CI, model bench, model and extracted stage
   * - trim
     - within +-1 %, every sample
     - -0.7166 to 0.8265 %
     - 
     - 
     - CI, trim bench, model
   * - untrimmed
     - within +-4 % (stretch)
     - -0.7166 to 2.331 %
     - 
     - 
     - CI, trim bench, model
   * - logic_bench
     - 0 failures
     - 0 
     - 
     - 
     - CI, logic bench, RTL and netlist
   * - logic_reset
     - 0 unknowns
     - 0 
     - 
     - 
     - CI, logic bench, netlist
   * - flow_violations
     - 0
     - 0 
     - 
     - 
     - CI, flow bench, routed
   * - flow_slack_slow
     - at least 0 ns
     - 0.6877 ns
     - 
     - 
     - CI, flow bench, routed
   * - flow_slack_fast
     - at least 0 ns
     - 0.2055 ns
     - 
     - 
     - CI, flow bench, routed

The project adds rows of its own, with the same runs: the largest forward
bias of any NMOS n+ junction (0.73 to 0.83 V against 0.5 V, missed), the
stage bench's node excursions (missed), stress (met, 3.90 V at fast) and
boost timing (met), the DEC set-up margin to CLK (1.68 ns at slow against
0.4 ns), the
comparator's offset (at most 0.58 mV), the trim span at every corner and
over mismatch (at least -8.34 % and +9.35 %), the VREF detector's trip
(0.573 to 0.617 V) and the model's regulated error at code 15 (at most
1.43 %). The project's table of results lists them all.

6. Typical curves
=================

The curves below are made by ``make plots`` (``doc/plots/data.tcl`` and
``doc/plots/curves.gp``) from the model's sweep at tt (``make sweeps``)
and from the transistor waveforms at tt of the CI run of section 5.

VNEG error and efficiency against load, model and transistors:

.. image:: curve_load.png

Start-up from enable at 1 mA, transistors:

.. image:: curve_startup.png

Ripple at 1 mA, transistors:

.. image:: curve_ripple.png

Load steps between 0.1 mA and 1 mA, model:

.. image:: curve_steps.png

7. Layout
=========

One pump stage is drawn in Magic by ``layout/pump_stage.tcl``: the two
4 x 4 C_P arrays on top, a met3 channel below them, then six deep n-well
tubs, each with its main switch and two body switches inside a p+ ring
and an n+ ring, and C_aux at the outer ends. It measures 277.33 x
214.25 um (59,418 um2) with its substrate ring, so the three stages take
0.178 mm2. It passes the kit's DRC and matches its schematic in LVS in
the stage's own sign-off configuration. The reservoir, hold capacitors,
clocking, regulator and controller are not drawn.

.. image:: pump_stage_layout.png

8. Trim procedure
=================

The part ships at code 16. Each part is trimmed once on the tester at
typical conditions (VDDH 3.3 V, VDDL 1.8 V, room temperature) in three
steps:

1. Load VNEG with 6 kOhm (1 mA), set code 16, enable the pump and measure
   the mean VNEG over at least 2 us after READY rises. Express it as the
   error e16 = 100 (VNEG / -6.0 - 1) in percent.
2. Compute the code as 16 - round((e16 + 0.54) / 0.72), limited to 0 to
   31. The target of -0.54 % at 1 mA is half the model's spread between
   1 mA and 0.1 mA at tt, so that both ends of the load range land near
   the middle of the band, and 0.72 % is the change of VNEG for one code
   (model bench, tt, with the first-cut clocking; with the edge ordering
   the spread reads 0.92 %, and the target was kept).
3. Apply the code and measure again. If the error is more than half a
   code (0.36 %) from -0.54 %, measure the neighbouring code towards the
   target once and keep whichever of the two lands nearer. Store the code.

The trim bench runs this procedure on the model for each of 20 fixed-seed
mismatch samples at tt, with each sample's trip at every code taken from
its own regulator simulation (section 5).

9. Timing rules
===============

The rules below must be kept by the system around the IP.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value and reason
   * - VREF before EN
     - VREF must be within its range before EN rises. A detector on VREF
       (trip 0.57 to 0.62 V) holds READY low while VREF is absent, and a
       loss of VREF while EN is high holds READY low until EN falls.
       READY reports regulation to the VREF present: a VREF that sags but
       stays above the trip moves VNEG with it and is not flagged.
   * - VREF slew
     - At most 1.2 V/us in either direction while the pump runs. A drop
       of VREF from 1.2 V to 0 V in 600 ns keeps SENSE above -0.3 V at
       every corner (-0.290 V at fast); a drop in 10 ns reaches -0.486 V
       at slow (vref_drop bench, schematic, run by hand on 2026-12-21).
   * - EN
     - Asynchronous and synchronised by two registers, so the first pump
       cycle starts two to three CLK periods after EN rises. EN falling
       stops the pump after the running cycle and clears READY at once.
       EN should stay low for at least 200 us before it rises again
       (section 10, re-enable).
   * - READY
     - Rises at the first skip after 32 running cycles. After a start
       from 0 V this is the end of the first burst at 1 mA. At 0.1 mA,
       and after EN returns on a charged reservoir, the running cycles
       after the first skip are few, so READY can come several
       microseconds after VNEG has settled (532 periods in the
       controller testbench at 0.1 mA).
   * - Clock stopped
     - With CLK stopped or EN low, VNEG droops at (load current + 10 uA)
       / 400 pF: 2.5 V/us at 1 mA and 25 mV/us with no load.

10. Open limits
===============

The limits below are not met by this version of the IP, or are met only
in part. Each stands in the project's list of open items with its best
figure.

- **Re-enable.** EN low for a few microseconds at 1 mA and then high
  again puts up to 4.94 V across an output switch of stage 3 in the first
  cycle (design review E1), because VNEG decays into the load while the
  bleeders hold X2. Until a reverse clamp is designed, EN should stay low
  for at least 200 us before it rises again, about four time constants of
  the bleeders, so that the pump restarts from rest. That figure comes from
  the time constant and was not simulated. No soft start is designed.
- **Junction forward bias.** The project's limit of 0.5 V on any NMOS n+
  junction is missed by about 0.3 V, at the comparator's reset nodes and
  at the clamp body switches during fast plate edges.
- **Node excursions in a stage.** A receiving node rises up to 0.86 V
  above VIN and a delivering node falls up to 0.66 V below VOUT (stage
  bench, fast), against 0.5 V aimed at.
- **Efficiency.** 33 % at 1 mA, against the stretch goal of 45 %.
- **Start-up figure at fast.** The regulated mean wanders by about 1.5 %
  at fast, so the one-period average of VNEG keeps returning into the
  2 % band, and the start-up time there is the last return before the
  deck's stop.
- **Load steps.** In the model, a step from 1 mA to 0.1 mA at fast
  overshoots VNEG to 3.09 % beyond -6.0 V before the loop skips.
- **READY and VREF.** A VREF that sags but stays above the detector's
  trip (about 0.6 V) moves VNEG with it without clearing READY.
- **Junction model.** The extracted stage brings back the junction areas
  of the main switches that the schematic models with vertical NPNs, so
  each n+ junction of the drawn stage is counted twice in simulation.
- **Model fidelity.** The model's unregulated VNEG agrees with the
  transistors within 0.24 %, but its regulated mean differs from the
  transistor runs by up to 1.0 % of VNEG at 1 mA (fast), and the trim
  figures come from the model.

