# drawdownpump

drawdownpump is a regulated -6.0 V charge pump on SKY130 for the cathodic
stimulus driver of an implantable neurostimulator. It delivers 0.1 to 1 mA
from VDDH (3.0 to 3.6 V) with no off-chip parts. Three stages of the
four-phase cross-coupled all-NMOS negative cell (Lin and Ker, "Design of
Multiple-Charge-Pump System for Implantable Biomedical Applications",
Section II.B) pump charge out of a 400 pF MIM reservoir. Every NMOS of the
cell sits in its own deep n-well on VDDH, and its body is switched to the
lower of its channel terminals. A res_high_po divider with 5-bit trim, a
PMOS-input StrongARM comparator and a synthesised controller regulate VNEG
by running or skipping whole pump cycles. The pump stage is drawn in Magic,
and every top-level run simulates its extracted netlist. A real-number
SystemVerilog model, with its parameters taken from block benches at each
corner, carries the trim procedure over mismatch and the load sweeps. The
datasheet is `doc/datasheet.rst`.

## 1. Block diagram

The signal flow is shown below.

```
   EN  CLK (40 MHz)                 TRIM[4:0]
    |   |                               |
    v   v                               v
 +-----------+  CKG  +-----------+  12 plates  +---------------------+
 | pump_ctrl |------>| clocking  |------------>| pump_core           |---> VNEG
 | (kit      |       | phase_gen |             | 3 x pump_stage,     |
 |  cells)   |<--+   | shifters  |<- AA1, AB1 -| hold caps, 400 pF,  |
 +-----------+   |   | drivers   |  (detect)   | NPN and well models |
       ^ DEC     |   +-----------+             +---------------------+
       |         |        | SAMPLE                        |
 +-----------+   |        v                             |
 | strongarm |<--+--------+  SENSE/REF  +------------+  TAP[31:0]  +---------+
 |           |<-----------------------| tap_select |<------------| divider |<-- VREF, VNEG
 +-----------+                        +------------+             +---------+

  VREF --> +-------------+  VREF_OK
           | vref_detect |----------> pump_ctrl (READY only)
           +-------------+
```

Leaf cells are xschem schematics in `xschem/`; pump_core, clocking,
regulator and the top level are hand-written SPICE in `spice/`. The
controller `rtl/pump_ctrl.sv` is synthesised by Yosys to sky130_fd_sc_hd
cells and written as a SPICE subcircuit of kit cells (`flow/`), so the
whole circuit simulates at transistor level.

## 2. Ports

The top-level ports are listed below.

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | drivers, shifters, detectors, deep n-wells |
| VDDL | supply | 1.62 to 1.98 V | logic, comparator, phase generator |
| GND | ground | 0 V | substrate |
| VREF | input | 1.2 V | divider current (10 uA); must be valid before EN and slew at most 1.2 V/us (section 3.4) |
| CLK | input | 40 MHz | one pump cycle per period |
| EN | input | VDDL logic | asynchronous, synchronised inside |
| TRIM[4:0] | input | VDDL logic | code 15 at tt (section 3.2); a higher code gives a more negative VNEG |
| VNEG | output | -6.0 V | 0.1 to 1 mA |
| READY | output | VDDL logic | set at the first skip after 32 run cycles; held low from a loss of VREF (detector below about 0.6 V) until EN falls |

## 3. Results

### 3.1 Rows of the specification

All figures below come from one CI run on a clean clone (`.ci/run`, which
runs `signoff run` on signoff/pump_stage.toml and signoff/drawdownpump.toml)
on 2026-12-21, commit 8462390, whose verdicts were SIGNOFF PASS for
pump_stage and SIGNOFF OPEN for drawdownpump. The top-level decks
(startup, regulation, noload, timing) and the stage bench simulate the
extracted pump stage with every other block from its schematic; signoff's
own table says "schematic" for all of them, because a configuration of
kind models cannot tell the two apart. The regulator, divider and
detector benches are schematic. The model rows compare or run the
real-number model with parameters from block benches of the same run.
Corners are tt (3.3 V, 1.8 V, 27 C), slow (ss, res and cap low, 3.0 V,
1.62 V, 0 C) and fast (ff, res and cap high, 3.6 V, 1.98 V, 70 C). Where a
row is judged at two loads the table gives 1 mA / 0.1 mA. The rows from
junction_forward_startup down are the project's own. Every row that is
missed stands in `signoff/pending` with its reason. The table below gives
the worst figure of each row at each corner.

| Row | Limit | tt | slow | fast | Run | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | within +-3 % | -0.31 % |  |  | CI, startup | extracted stage | met |
| function_corners | within +-3 % | -0.31 % | -0.52 % | 0.31 % | CI, startup | extracted stage | met |
| vneg_error | within +-3 % | -0.77 % / 0.14 % | -1.22 % / -0.35 % | -0.86 % / 0.73 % | CI, regulation | extracted stage | met |
| ripple | at most 300 mV | 203 mV | 160 mV | 164 mV | CI, regulation | extracted stage | met |
| backward_charge | at most 2 % | 0.77 % / 0.78 % | 1.06 % / 1.08 % | 0.63 % / 0.65 % | CI, regulation | extracted stage | met |
| startup | at most 10 us | 0.83 us | 1.10 us | 1.73 us | CI, startup | extracted stage | met |
| stress_startup | at most 4.0 V | 3.64 V | 3.40 V | 3.90 V | CI, startup | extracted stage | met |
| stress_steady | at most 4.0 V | 3.62 V / 3.64 V | 3.34 V / 3.35 V | 3.90 V / 3.90 V | CI, regulation | extracted stage | met |
| dnw_startup | at most 0 V | -2.05 V | -1.97 V | -2.11 V | CI, startup | extracted stage | met |
| dnw_steady | at most 0 V | -2.78 V / -2.79 V | -2.61 V / -2.62 V | -2.95 V / -2.96 V | CI, regulation | extracted stage | met |
| efficiency | at least 30 % | 32.73 % | 31.67 % | 32.73 % | CI, regulation | extracted stage | met |
| efficiency_typical | at least 45 % (stretch) | 32.73 % |  |  | CI, regulation | extracted stage | missed (stretch) |
| idle_current | at most 150 uA | 87.5 uA |  |  | CI, noload | extracted stage | met |
| model_agreement | at most 2 % | 0.24 % | 0.16 % | 0.05 % | CI, model | model against extracted stage | met |
| trim | within +-1 % every sample | -0.72 to 0.83 % (20 samples) |  |  | CI, trim | model, regulator schematic | met |
| untrimmed | within +-4 % (stretch) | -0.72 to 2.33 % (20 samples) |  |  | CI, trim | model, regulator schematic | met (stretch) |
| logic_bench | 0 | 0 |  |  | CI, logic | RTL and synthesised netlist | met |
| logic_reset | 0 | 0 |  |  | CI, logic | synthesised netlist | met |
| flow_violations | 0 | 0 |  |  | CI, flow | routed pump_ctrl | met |
| flow_slack_slow | at least 0 ns | 0.688 ns |  |  | CI, flow | routed pump_ctrl | met |
| flow_slack_fast | at least 0 ns | 0.205 ns |  |  | CI, flow | routed pump_ctrl | met |
| junction_forward_startup | at most 0.5 V | 0.79 V | 0.83 V | 0.81 V | CI, startup | extracted stage | missed |
| junction_forward_steady | at most 0.5 V | 0.81 V / 0.79 V | 0.77 V / 0.73 V | 0.78 V / 0.81 V | CI, regulation | extracted stage | missed |
| gate_lead | at most 0.7 V | 0.24 V / 0.24 V | 0.22 V / 0.22 V | 0.27 V / 0.27 V | CI, stage | extracted stage | met |
| boost_margin | at least 0 V | 0.29 V / 0.30 V | 0.14 V / 0.14 V | 0.46 V / 0.46 V | CI, stage | extracted stage | met |
| stress_stage | at most 4.0 V | 3.63 V / 3.63 V | 3.35 V / 3.35 V | 3.90 V / 3.90 V | CI, stage | extracted stage | met |
| receive_overshoot | at most 0.5 V | 0.77 V / 0.74 V | 0.72 V / 0.67 V | 0.86 V / 0.82 V | CI, stage | extracted stage | missed |
| deliver_undershoot | at most 0.5 V | 0.65 V / 0.61 V | 0.60 V / 0.54 V | 0.66 V / 0.63 V | CI, stage | extracted stage | missed |
| dec_setup_margin | at least 0.4 ns | 3.91 ns | 1.68 ns | 4.91 ns | CI, timing | extracted stage | met |
| comparator_offset | within +-2.9 mV | 0.25 mV | 0.13 mV | 0.58 mV | CI, comparator | schematic | met |
| divider_span_low | at most -8 % | -9.43 % | -9.63 % | -9.26 % | CI, divider | schematic | met |
| divider_span_high | at least 8 % | 10.25 % | 10.28 % | 10.23 % | CI, divider | schematic | met |
| regulator_span_low | at most -8 % every sample | -10.14 to -8.34 % (20 samples) |  |  | CI, trim | schematic | met |
| regulator_span_high | at least 8 % every sample | 9.35 to 11.69 % (20 samples) |  |  | CI, trim | schematic | met |
| model_regulation | within +-3 % | 0.49 % | -1.43 % | 1.16 % | CI, model | model | met |
| vref_detect_threshold | 0.3 to 0.9 V | 0.608 V | 0.573 V | 0.617 V | CI, vref_detect | schematic | met |
| pumped (pump_stage.toml) | at least 75 % | 83.17 % | 81.96 % | 84.07 % | CI, pump_stage | extracted stage | met |

The stress rows are met at every corner since the edge ordering of
section 3.3 replaced the first-cut clocking, which read 5.70 V from rest
and 4.50 V in regulation at fast (CI run of commit bb67958). The ordering
costs efficiency (32.7 % at tt against 35.8 %) and idle current (87.5 uA
against 47.7 uA); the split of the extra supply charge between its
drivers, latches and time-outs was not measured. The excursion rows are still missed by 0.04 to 0.36 V (design
failures, note 3.10), and the junction rows read the StrongARM's reset
nodes below ground (note 4.10) and the clamp body switches during fast
plate edges (design review E2 and E3). The start-up figure at fast is the
last return of the one-period average into the 2 % band before the
deck's stop (note 5.8).

### 3.2 Trim code

The benches run at code 15, the typical trim. It comes from a sweep of
codes 14 to 18 with the regulation deck at tt (`signoff sim
signoff/drawdownpump.toml regulation --corner tt --at trim_code=14,15,16,17,18`,
schematic, run outside CI on 2026-12-20). That run had 45 um clamps,
1.22 pF aux capacitors, 570 Ohm trim steps and a 200 ps step, which reads
ripple high (design failures, note 1.6) but the mean within 0.1 %. The
table below lists the mean VNEG error.

| Code | 1 mA | 0.1 mA |
|---|---|---|
| 14 | -1.49 % | +0.79 % |
| 15 | -0.95 % | +1.30 % |
| 16 | -0.69 % | +1.69 % |
| 17 | +0.29 % | +2.29 % |
| 18 | +1.15 % | +2.93 % |

Code 15 gives the smallest error over both loads and is the code of
`benches/trim.spice`. The trim step is now 635 Ohm (design failures, note
4.8), which moved the static trip of code 15 from about -0.65 % to
-0.72 % (divider bench, tt). The sweep has not been repeated on the
transistors. The production trim procedure and its run over mismatch on
the model are in section 3.7 and in the datasheet, section 8.

### 3.3 Stage benches

The stage bench drives the three pump stages (extracted) from the real
clocking (schematic) at 1 mA and 0.1 mA. Its clock gate is a trip at
-6.0 V on VNEG inside the bench: CKG follows CLK, through 50 Ohm, in each
period after a CLK fall that found VNEG above -6.0 V, so the load sets the
run and skip pattern and VNEG stays at the regulated level (-5.97 to
-6.09 V over the window). The window holds periods 4 to 17 at 1 mA and 4
to 77 at 0.1 mA, where a firing is one cycle every 15 to 37 periods.
Every figure is the worst over every edge of every branch of the three
stages in the window, and the bench prints none unless every measure
exists and the window holds two running periods, two first cycles after a
skip and a skipped period. Its rows are gate_lead, boost_margin,
stress_stage, receive_overshoot and deliver_undershoot (section 3.1). The
fixed pattern used before (four periods running, three skipped)
over-pumped VNEG to -6.8 V at slow and -7.6 V at fast at 0.1 mA (design
review C4, design failures note 5.10).

The clocking orders each stage's edges in the VDDH domain (design review
R13): attempt 9 of the thirteen recorded attempts, described with every
run in "drawdownpump pump stage sequencing" (design failures, notes 3.7,
3.9 and 3.10). It replaced the first-cut clocking on 2026-12-21, once the
stage bench with its trip read its boost margin at the regulated level,
and after the review of section 9 of the design review record. The table
gives the stage bench for the first cut, attempt 9 and attempt 13, as the
worst of 1 mA and 0.1 mA (extracted stage, schematic clocking, runs of
2026-12-21 before the CI run).

| Clocking | Corner | Stress | Node above VIN | Node below VOUT | Boost margin |
|---|---|---|---|---|---|
| first cut | tt | 4.01 V | 1.75 V | 1.07 V | +1.138 V |
| first cut | slow | 3.60 V | 1.32 V | 0.84 V | +0.835 V |
| first cut | fast | 4.48 V | 2.17 V | 1.26 V | +1.439 V |
| attempt 9 (design) | tt | 3.63 V | 0.77 V | 0.65 V | +0.291 V |
| attempt 9 (design) | slow | 3.35 V | 0.72 V | 0.60 V | +0.141 V |
| attempt 9 (design) | fast | 3.90 V | 0.86 V | 0.66 V | +0.460 V |
| attempt 13 | tt | 3.67 V | 0.516 V | 0.483 V | +0.205 V |
| attempt 13 | slow | 3.38 V | 0.5005 V | 0.455 V | +0.106 V |
| attempt 13 | fast | 3.97 V | 0.558 V | 0.464 V | +0.278 V |

Attempt 13 misses only receive_overshoot on the stage bench, by up to
0.058 V, but from rest it put 3.5 to 7.1 % of backward charge through an
input switch in the first cycle, read 4.02 V of stress at fast, and at
fast VNEG hung at -5.81 V (start-up deck, extracted stage; design review
section 8), so it is not in the design. The capability bench
(`stage_capability`, every period, 2 us, slow, 1 mA, run by hand)
reached an unregulated VNEG of -6.711 V with attempt 9 (hand run of
2026-12-21, extracted stage), against -6.667 V with the first cut and the
-6.4 V that section 4.1 of the architecture asks for.

### 3.4 Regulator benches and mismatch

The comparator bench drives the regulator from VNEG through 50 Ohm and
loads DEC with the two controller cells that read it. The divider bench
sweeps VNEG with the comparator in reset. Both run in CI at every corner;
the figures below are from runs outside CI on 2026-12-21 (schematic).

| Corner | Offset | Decision time | Code 0 | Code 16 | Code 31 |
|---|---|---|---|---|---|
| tt | 0.249 mV | 0.80 ns | -9.43 % | -0.08 % | +10.25 % |
| slow | 0.127 mV | 1.41 ns | -9.63 % | -0.18 % | +10.28 % |
| fast | 0.581 mV | 0.54 ns | -9.26 % | +0.01 % | +10.23 % |

The regulator bench (`benches/regulator.sp`, now run by hand) finds the
VNEG trip by bisection at codes 15, 0, 31 and 16 for each of 20
fixed-seed mismatch samples at tt. In a run outside CI on 2026-12-21 the
trip at code 15 ranged from -1.48 to +0.52 %, the comparator offset had a
sigma of 4.3 mV, code 0 tripped between -10.12 and -8.34 % and code 31
between +9.35 and +11.68 %. In CI the trim bench makes the same decisions
at codes 16, 0 and 31 for each sample, and the span rows read it
(section 3.1); the model bench makes them at every corner (decision at
code 0 at -9.45, -9.71 and -9.26 % and at code 31 at +10.22, +9.89 and
+10.23 % at tt, slow and fast), so the comparator's decision at the end
codes has now been run at slow and fast.

A VREF drop from 1.2 V to 0 V keeps SENSE above -0.3 V when it takes
600 ns or longer (-0.290 V at fast, the worst corner; vref_drop bench, run
by hand), so VREF must not slew faster than 1.2 V/us. A 10 ns drop reaches
-0.486 V at slow.

### 3.5 Drawn pump stage

`layout/pump_stage.tcl` draws one stage in Magic from the kit's device
generators, wired by explicit coordinates. The two 4 x 4 C_P arrays sit on
top, a met3 channel below them, then the six deep n-well tubs, each with
its main switch and two body switches inside a p+ ring and an n+ ring,
and C_aux at the outer ends. Branch B mirrors branch A. The stage is
277.33 x 214.25 um (59,418 um2) with its substrate ring.

![pump_stage layout](doc/pump_stage_layout.png)

`signoff/pump_stage.toml` signs the stage off on its own: zero DRC errors
(KLayout deck and Magic's rules; density and antenna rules are not run),
LVS match (22 devices, 18 ports), the planted missing-via fault caught by
LVS, and the row pumped (VOUT below ground over VDDH after 40 cycles from
rest into 28 pF and 3 kOhm, at least 75 %): 83.17 % tt, 81.96 % slow,
84.07 % fast (extracted, run outside CI on 2026-12-21). The extraction
gives N1 and N2 1.51 pF each of wiring (1.29 pF of it to their own plates,
beside the MIM itself) and G1 and G2 0.17 pF; the bottom plate to substrate is 0.8 % of
C_P. The picture is generated by `layout/render.py` (`make
doc/pump_stage_layout.png`).

Every top-level deck simulates the extracted stage: drawdownpump.toml
lists only leaf cells, pump_stage with its layout, and the benches include
the SPICE levels above it.

### 3.6 Corner crossings

`make crossings` runs the stage, timing and divider benches at the
crossings of `benches/crossings.toml`, outside CI: slow and cold at VDDH
3.6 V (slow_hv), fast and hot at VDDH 3.0 V (fast_lv), slow transistors
with the MIM and poly high (slow_mim_high) and fast transistors with them
low (fast_mim_low). The kit ties the MIM and poly corners together. The
stage and timing benches were run on 2026-12-21 with the edge ordering in
the design (commit 8462390, extracted stage, the rest schematic). The
table gives the stage bench's figures as the worst of 1 mA and 0.1 mA.
The trim span comes from the divider bench's run on the first-cut
clocking, whose regulator is the same.

| Crossing | gate_lead | boost_margin | stress_stage | Node above VIN | Node below VOUT | DEC margin | Trim span |
|---|---|---|---|---|---|---|---|
| slow_hv | 0.24 V | +0.544 V | 3.96 V | 1.08 V | 0.85 V | 2.91 ns | |
| fast_lv | 0.24 V | +0.032 V | 3.30 V | 0.56 V | 0.46 V | 3.76 ns | |
| slow_mim_high | 0.23 V | +0.093 V | 3.35 V | 0.67 V | 0.56 V | 1.47 ns | -9.43 / +10.26 % |
| fast_mim_low | 0.26 V | +0.505 V | 3.90 V | 1.00 V | 0.73 V | 5.21 ns | -9.45 / +10.25 % |

No block stopped working at a crossing, and every row that is met at the
corners (gate_lead, boost_margin, stress_stage, dec_setup_margin, the
trim span) is met at every crossing. Two margins are small: the boost
margin at fast_lv (+0.032 V, because the aux trip is a fixed fraction of
VDDH; design review E6) and the stress at slow_hv (3.96 V, the inner node
NS of a plate driver; design review E5). The excursion rows miss at every
crossing, as at the corners. The trim codes 0 and 31 at slow and fast are
the divider bench's static trips in CI (section 3.1). The comparator's
decision at codes 0 and 31 is run by the model bench at tt, slow and fast
(section 3.4), not at the crossings.

### 3.7 Model, trim and load sweeps

`model/drawdownpump_model.sv` is the real-number model. Each stage is an
open-circuit step with an output resistance, and a running period moves
(step - (VIN - VOUT)) / R times the clock period from the stage's output
to its input before the comparator samples. The hold capacitors, the
400 pF reservoir, the bleeders, the divider's current and the load are
integrated 32 times a period. A running cycle adds a fixed VDDH charge
and a VDDH charge in proportion to the charge pumped, and VDDL charges for
running and idle periods. The divider's share at each code comes from its
static trip, and the comparator decides once a period, SAMPLE_DELAY_NS
after CLK falls, against an offset at the tap. The controller is
`rtl/pump_ctrl.sv` itself, and a threshold on VREF stands for the
reference detector.

The model bench (`benches/model.tcl`, in CI at every corner) takes every
parameter from two block benches that it runs at the same corner through
signoff's netlist. `benches/model_stage.sp` drives the three extracted
stages, each between sources, from the real clocking with every period
running, at two output levels (2.0 V and 2.8 V below VIN) and then idle.
`benches/model_regulator.sp` finds the static trip of every code by three
secant steps and the comparator's decision by bisection at codes 16, 0
and 31. The bench then runs the transistor pump (clocking and pump core,
every period running, 1 mA drawn from VNEG) from the levels that the model
predicts, and extrapolates its settled VNEG from three window means. No
parameter comes from that run. The table below gives the fitted
parameters and the agreement (CI run of section 3.1, extracted stage).

| Corner | Step (stage 3) | Output resistance | VDDH per cycle | Offset at tap | Model VNEG, 1 mA open loop | Transistors | Agreement |
|---|---|---|---|---|---|---|---|
| tt | 3.047 V | 391.7 Ohm | 184.1 pC + 0.899 of pumped | +0.15 mV | -7.942 V | -7.924 V | 0.24 % |
| slow | 2.766 V | 460.0 Ohm | 148.5 pC + 0.889 | +3.96 mV | -6.890 V | -6.879 V | 0.16 % |
| fast | 3.335 V | 352.1 Ohm | 227.5 pC + 0.900 | -0.05 mV | -8.928 V | -8.924 V | 0.05 % |

The model's regulated figures at code 15 sit beside the transistors' in
the next table (model: model bench; transistors: regulation deck in CI,
section 3.1). The model's mean error agrees within 1.0 % of VNEG and its
ripple within 62 mV. The row model_regulation holds the model's mean
within the specification's 3 % at every corner, and it is the row that
the planted divider fault moves.

| Corner | Model error, 1 mA / 0.1 mA | Transistors | Model ripple, 1 mA | Transistors | Model efficiency, 1 mA | Transistors |
|---|---|---|---|---|---|---|
| tt | -0.43 % / +0.49 % | -0.77 % / +0.14 % | 159 mV | 203 mV | 32.9 % | 32.7 % |
| slow | -1.43 % / -0.46 % | -1.22 % / -0.35 % | 108 mV | 160 mV | 31.8 % | 31.7 % |
| fast | +0.13 % / +1.16 % | -0.86 % / +0.73 % | 226 mV | 164 mV | 32.3 % | 32.7 % |

The trim bench (`benches/trim.tcl`, 20 fixed-seed mismatch samples at tt
in CI) runs the same block benches for each sample, with that sample's
mismatch, and applies the production procedure of the datasheet (section
8) to the model: VNEG at code 16 and 1 mA, a code from the error and a
step of 0.72 %, a check of the code and of one neighbour. Over the 20
samples of the CI run the shipped code read -0.72 to +2.33 % over both
loads (row untrimmed, stretch, met), the procedure chose codes 13 to 16,
and the trimmed error was -0.72 to +0.83 % over both loads (row trim,
met). The same runs give the span rows: the decision at code 0 lay
between -10.14 and -8.34 % and at code 31 between +9.34 and +11.69 %.

`make sweeps` runs the model over load at every corner, outside CI
(2026-12-21, code 15, commit 8462390). VNEG and efficiency against load are below; the
load steps switch 60 kOhm to 6 kOhm and back, 4 us each.

| Corner | Error 0.1 / 0.3 / 0.5 / 1 mA | Efficiency 0.1 / 0.3 / 1 mA | PFM period 0.1 / 1 mA | Load steps, VNEG range |
|---|---|---|---|---|
| tt | +0.49 / +0.25 / +0.07 / -0.43 % | 29.7 / 32.0 / 32.9 % | 0.59 / 0.067 us | -1.80 to +1.86 % |
| slow | -0.46 / -0.68 / -0.84 / -1.43 % | 28.2 / 30.6 / 31.8 % | 0.37 / 0.063 us | -2.43 to +0.39 % |
| fast | +1.16 / +0.84 / +0.74 / +0.13 % | 29.6 / 31.6 / 32.3 % | 0.83 / 0.092 us | -1.84 to +3.09 % (miss) |

The load steps stay within 3 % of -6.0 V except at fast, where the step
from 1 mA down to 0.1 mA overshoots to +3.09 % (VNEG -6.19 V) before the
loop skips. That is a transient of the model; the specification's rows
judge the mean. The sweeps were run with the edge ordering in the design
(attempt 9), after the CI run of section 3.1.

### 3.8 Controller: testbench, reset test and flow

The controller's testbench (`tb/pump_ctrl_tb.sv`, bench `logic`) runs
pump_ctrl around the model's stages, with each DEC decision arriving at a
seeded random time in the low phase, within 1 ns of CLK rising or in the
high phase. It runs on the RTL and on the synthesised netlist that signoff
supplies, converted back to Verilog. A reference model checks CKG and
READY at every CLK edge: every CKG pulse is a whole CLK high time, EN
falling ends the pulsing after a whole pulse, EN pulses shorter than a
period leave no state, READY follows a start at 1 mA and at 0.1 mA and a
re-enable on a charged reservoir at both loads, READY stays low with VREF
absent at comparator offsets of +1 mV and -1 mV, also when EN is retried,
and READY stays low after VREF is lost and returns (as a step and as a
2 us ramp) until EN is cycled. The reset test (`tb/pump_ctrl_reset_tb.sv`)
runs the same netlist in Icarus from unknown registers. The run of
`signoff sim signoff/drawdownpump.toml logic` on 2026-12-21 gave 0
failures and 0 unknown outputs. The planted fault
`clock_gate_without_latch` takes CKG as CLK AND the decision; the
testbench reported 730 failures under it in an earlier version of the
bench.

The READY rule changed twice on 2026-12-21, each time after a review
(design review record, sections 6 and 7): a reference detector
(`xschem/vref_detect.sch`, two inverters on VREF from VDDL, trip 0.57 to
0.62 V at the three corners, row vref_detect_threshold) now gates READY,
and a loss of VREF while enabled holds READY low until EN falls. The
synthesised controller has 32 cells (411.6 um2).

pump_ctrl is placed and routed by the kit's stock ORFS flow for sky130hd
(`flow/flow.tcl`, bench `flow`, two threads). The clock period is 25 ns
with derates of 0.95 early and 1.05 late, and the flow repairs timing at
a slow corner (ss_n40C_1v60, slower for these paths than ss_100C_1v60) and
a fast corner (ff_n40C_1v95). DEC is taken to settle 2.5 ns before CLK
rises and to hold until 2 ns after CLK falls; EN and VREF_OK are
synchronised inside. The bench times the routed database with the flow's
extracted parasitics one corner at a time, and checks that the routed
netlist has the ports and registers of the synthesised netlist that the
benches simulate. The run of 2026-12-21 with the final RTL gave no routing
or antenna violation, 0.689 ns of slack at slow (hold) and 0.206 ns at
fast (hold), on a 60 x 60 um die. The transistor benches simulate the
synthesised netlist without the flow's clock tree, in which CKG lags CLK
by 1.1 to 1.2 ns at slow; the flow's timing covers that path.

## 4. Simulation time

The top level holds 1,120 MOS (449 of them in the synthesised controller,
whose 12 registers run from CLK), 36 NPNs, the divider and the extracted
stage (count of the flattened regulation deck). Every deck runs one
thread and saves only the vectors that its measurements read. KLU runs
this netlist but was no faster (design failures, note 1.1). Nearly every
time step sits at the cap that the print step sets.

Top-level runs share the processor's caches and memory. The 1 mA
regulation deck at tt took 178 s of CPU time with four runs on the
machine and 295 s with nine (2026-12-21), and 8.0 minutes in the CI run
of commit bb67958, which started eight at once. `signoff run` therefore
starts at most four runs at once (`SIGNOFF_JOBS`). The light-load
regulation deck runs at 100 ps at tt and slow, where it read the 50 ps
figures within 0.001 % of VNEG, 1 mV of stress and 10 mV of junction bias
in 53 % of the CPU time (tt, 2026-12-21); at fast, 100 ps moved the first
firing from 0.12 to 0.68 us and the mean error from 0.76 to 1.94 %, so
fast keeps 50 ps. The 1 mA deck keeps 50 ps for its ripple, which read
150 mV at 100 ps against 165 mV (tt). The no-load deck runs at 100 ps
with a quiet window of six clock periods, which read 47.80 uA and a PFM
period of 12.30 us against 47.7 uA and 12.3 us at 50 ps with twelve
periods (first-cut clocking, tt). The light-load regulation deck starts
from the state of a CI run 130 ns before a firing, boosted gates, p-wells
and divider taps included, so its window starts at the first firing and
needs two PFM periods after it.

The table below gives the wall time of each run in the CI run of section
3.1 (commit 8462390), from its run folder, with at most four runs at once
and nothing else running.

| Bench | Simulated | Step | tt | slow | fast |
|---|---|---|---|---|---|
| startup | 1.8 / 1.8 / 2.0 us | 100 ps | 11.6 min | 12.9 min | 12.2 min |
| regulation, 1 mA | 0.5 us | 50 ps | 4.8 min | 5.0 min | 4.5 min |
| regulation, 0.1 mA | 1.5 / 1.1 / 1.9 us | 100 / 100 / 50 ps | 6.1 min | 5.3 min | 17.0 min |
| noload | 0.6 us | 100 ps | 2.5 min | | |
| timing | 320 ns | 50 ps | 4.1 min | 4.3 min | 3.8 min |
| stage, 1 mA | 460 ns | 100 ps | 1.4 min | 2.4 min | 1.9 min |
| stage, 0.1 mA | 1.96 us | 100 ps | 2.8 min | 3.4 min | 4.2 min |
| comparator | | 50 ps | 0.5 min | 0.6 min | 0.5 min |
| model (three block runs and the model) | 180 / 280 ns | 200 / 100 ps | 1.2 min | 1.1 min | 1.0 min |
| trim, 20 samples | 180 ns each | 200 ps | 7.9 min in all | | |

The whole CI run took 52 minutes of wall time on the machine's 8 cores
and 151.1 CPU minutes, against the 200 that a 2-core machine allows within
CI's 120 minutes. The spec runs took 33 minutes, and the three planted
faults 19 minutes at the end, because signoff reruns a fault's row one
run at a time. The aim of 30 minutes is missed. The longest run took 17.0
minutes with four runs at once. No run of this design was timed with
eight at once; in the CI run of commit bb67958, which started eight, the
light-load regulation deck at fast took 26.2 minutes against 25
(`signoff/pending`, `ci-time`). signoff's time-outs are doubled
(`patience = 2`).

The step of the decks was checked outside CI on 2026-12-21 with the
first-cut clocking and the extracted stage. The regulation deck at fast
and 1 mA gave -0.756 and -0.759 % of error, 197.1 and 197.2 mV of ripple
and 35.67 and 35.60 % of efficiency at 25 and 50 ps. The start-up deck at
tt gave 0.806 and 0.804 us, -0.69 and -0.85 % and 5.23 V of stress at 50
and 100 ps, so the start-up deck keeps 100 ps.

## 5. Build and test

The project needs the machine's ngspice 45, xschem, Yosys (with read_slang),
Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the stock ORFS flow
in `$FLOW_HOME`, tclsh with tcllib, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. The datasheet's curves need
gnuplot, which CI does not use. Only a last
line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, synthesises pump_ctrl, draws and extracts the pump stage, writes the saved-vector list and runs the typical start-up |
| `make test` | what CI runs: the build, the measurement tests, `signoff run signoff/pump_stage.toml` and `signoff run signoff/drawdownpump.toml` |
| `make measure-test` | known-answer tests of the pump measurements |
| `make layout` | the drawn stage in `build/layout/` (GDS and Magic views) |
| `make crossings` | the stage, timing and divider benches at the corner crossings of `benches/crossings.toml`, outside CI |
| `make logic` | the controller's testbench and reset test in Icarus |
| `make flow` | the controller through the kit's stock ORFS flow in `build/flow/` |
| `make sweeps` | load sweep and load steps on the model at tt, slow and fast, outside CI |
| `make plots` | the datasheet's curves in `doc/` from the last sweeps and `signoff run` (needs gnuplot) |
| `signoff sim signoff/drawdownpump.toml BENCH --corner tt` | one bench at one corner while designing |

CI runs `bash .ci/run`, which installs its Debian packages, prints
`signoff/pending`, calls `make test`, and then prints the CPU time of all
its runs and repeats signoff's verdict as its last line. `signoff run`
starts at most four runs at once, or as many as the machine has cores if
fewer (`SIGNOFF_JOBS` in the Makefile, section 4).

## 6. Measurements

The pump measurements are product code in Tcl (`tools/`). They read the
deck that was simulated, flatten it, and find the twelve main switches and
every MOS by their terminals, so the renamed devices of the extracted
stage are found. MIM units between the same two nets are added up, and a
pumping node is a net with more than 5 pF of MIM to a non-ground net that
reaches two chain nodes (ground, X1, X2 or VNEG) through MOS channels; the
chain order from ground tells input from output switches. Fingers that
join the same pumping node to the same chain node are one switch, and
their currents are added. ngspice reports the drain current of a reversed
kit MOS as a magnitude, so the direction of each current is taken from
its drain and source voltages. A main switch without a vertical NPN on
each n+ terminal fails the measurement.

| Tool | Figures |
|---|---|
| `tools/vneg.tcl regulation` | mean error, ripple and efficiency over whole PFM periods, from one firing to a later one; the change of the reservoir's stored energy counts as output |
| `tools/vneg.tcl startup` | start-up time as the last exit of the one-period average of VNEG from the 2 % band, and the final error |
| `tools/backward.tcl` | worst backward over forward charge of a main switch in a cycle in which CKG pulsed |
| `tools/stress.tcl` | largest voltage between two terminals of any MOS, deep n-well forward bias, and the forward bias of every NMOS n+ junction to its p-well or to the substrate |

Every tool fails when the waveform stops before the deck's stop time, a
vector it needs is missing, or the window holds too little. The deep
n-well and junction figures are negative when healthy. The list of saved
vectors is generated from the same netlist, with the extracted stage, by
`tools/saves.tcl`. The tests and their inputs in `tests/cases/` run with
`make measure-test`.

## 7. Documents

- `doc/datasheet.rst`: the IP as a user receives it, with its pins,
  characteristics, curves, trim procedure and timing rules.
- `doc/design_review.rst`: the review findings, fixes and the runs that
  check them.
- `doc/failures.rst`: design failures met so far, with symptom, cause and
  fix.
- `doc/stage_sequence.rst`: the edge ordering within each stage (design
  review R13) and the start-up interlock, with every recorded attempt.
- `signoff/pending`: every open row and every part not yet built.
