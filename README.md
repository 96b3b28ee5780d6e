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
by running or skipping whole pump cycles.

## 1. Block diagram

The signal flow is shown below.

```
   EN  CLK (40 MHz)                 TRIM[4:0]
    |   |                               |
    v   v                               v
 +-----------+  CKG  +-----------+  12 plates  +---------------------+
 | pump_ctrl |------>| clocking  |------------>| pump_core           |---> VNEG
 | (kit      |       | phase_gen |             | 3 x pump_stage,     |
 |  cells)   |<--+   | shifters  |<-- plates --| hold caps, 400 pF,  |
 +-----------+   |   | drivers   |  (detect)   | NPN and well models |
       ^ DEC     |   +-----------+             +---------------------+
       |         |        | SAMPLE                        |
 +-----------+   |        v                             |
 | strongarm |<--+--------+  SENSE/REF  +------------+  TAP[31:0]  +---------+
 |           |<-----------------------| tap_select |<------------| divider |<-- VREF, VNEG
 +-----------+                        +------------+             +---------+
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
| VREF | input | 1.2 V | divider current (10 uA); must be valid before EN |
| CLK | input | 40 MHz | one pump cycle per period |
| EN | input | VDDL logic | asynchronous, synchronised inside |
| TRIM[4:0] | input | VDDL logic | code 15 at tt (section 3.2); a higher code gives a more negative VNEG |
| VNEG | output | -6.0 V | 0.1 to 1 mA |
| READY | output | VDDL logic | set after 32 run cycles and a skip decision |

## 3. Results

### 3.1 Rows of the specification

Every figure below comes from the schematic, because no block is drawn
yet. All come from one CI run on a clean clone (`.ci/run`, which runs
`signoff run signoff/drawdownpump.toml`) on 2026-12-20, whose verdict was
SIGNOFF OPEN. Corners are tt (3.3 V, 1.8 V, 27 C), slow (ss, res and cap
low, 3.0 V, 1.62 V, 0 C) and fast (ff, res and cap high, 3.6 V, 1.98 V,
70 C). Where a row is judged at two loads the table gives 1 mA / 0.1 mA.
The gate_lead, boost_margin and junction_forward rows are the project's
own. Every row that is missed or not built stands in `signoff/pending`
with its reason. The specification judges vneg_error, ripple,
backward_charge and efficiency on the extracted pump; until the stages are
drawn they are judged on the schematic. The table below gives the worst
figure of each row at each corner, with "CI" for the run named above.

| Row | Limit | tt | slow | fast | Run | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | within +-3 % | -0.71 % |  |  | CI, startup deck | schematic | met |
| function_corners | within +-3 % | -0.71 % | -0.87 % | -0.69 % | CI, startup deck | schematic | met |
| vneg_error | within +-3 % | -1.11 / 1.09 % | -1.32 / 0.22 % | -0.66 / 1.79 % | CI, regulation deck | schematic | met |
| ripple | at most 300 mV | 165 mV | 118 mV | 197 mV | CI, regulation deck | schematic | met |
| backward_charge | at most 2 % | 0.58 / 0.76 % | 0.81 / 1.09 % | 0.46 / 0.58 % | CI, regulation deck | schematic | met |
| startup | at most 10 us | 0.83 us | 1.42 us | 0.67 us | CI, startup deck | schematic | met |
| stress_startup | at most 4.0 V | 5.31 V | 4.42 V | 5.71 V | CI, startup deck | schematic | missed |
| stress_steady | at most 4.0 V | 4.05 / 4.14 V | 3.62 / 3.62 V | 4.47 / 4.62 V | CI, regulation deck | schematic | missed |
| dnw_startup | at most 0 V | -1.01 V | -0.58 V | -1.82 V | CI, startup deck | schematic | met |
| dnw_steady | at most 0 V | -2.83 / -2.98 V | -2.71 / -2.77 V | -2.89 / -3.09 V | CI, regulation deck | schematic | met |
| efficiency | at least 30 % | 36.9 % | 35.0 % | 35.9 % | CI, regulation deck | schematic | met |
| efficiency_typical (stretch) | at least 45 % | 36.9 % |  |  | CI, regulation deck | schematic | missed |
| idle_current | at most 150 uA | 43.4 uA |  |  | CI, noload deck | schematic | met |
| junction_forward_startup | at most 0.5 V | 0.87 V | 0.90 V | 0.80 V | CI, startup deck | schematic | missed |
| junction_forward_steady | at most 0.5 V | 0.86 / 0.83 V | 0.86 / 0.85 V | 0.80 / 0.78 V | CI, regulation deck | schematic | missed |
| gate_lead | at most 0.7 V | 0.59 V | 0.52 V | 0.67 V | CI, stage bench | schematic | met |
| boost_margin | at least 0 V | 0.96 V | 0.77 V | 1.16 V | CI, stage bench | schematic | met |
| untrimmed (stretch), trim |  |  |  |  | none | none | not built |
| model_agreement |  |  |  |  | none | none | not built |
| logic_bench, logic_reset |  |  |  |  | none | none | not built |
| flow_violations, flow_slack_slow, flow_slack_fast |  |  |  |  | none | none | not built |

The three missed rows of stress and junction bias share one cause. A
rising plate lifts its pumping node past VIN by the swing less the stage
step before the aux boost turns the input switch on, and the body switches
act only a threshold after their node passes a terminal. The design
failures record (notes 3.1, 3.2 and 3.4) gives the figures and the
candidate fixes.

### 3.2 Trim code

Until the trim bench exists, the typical code comes from a sweep of codes
14 to 18 with the regulation deck at tt (`signoff sim
signoff/drawdownpump.toml regulation --corner tt --at trim_code=14,15,16,17,18`,
schematic, run outside CI on 2026-12-20). That run had 45 um clamps,
1.22 pF aux capacitors and a 200 ps step, which reads ripple high (design
failures, note 1.6) but the mean within 0.1 %. The table below lists the
mean VNEG error.

| Code | 1 mA | 0.1 mA |
|---|---|---|
| 14 | -1.49 % | +0.79 % |
| 15 | -0.95 % | +1.30 % |
| 16 | -0.69 % | +1.69 % |
| 17 | +0.29 % | +2.29 % |
| 18 | +1.15 % | +2.93 % |

Code 15 gives the smallest error over both loads and is the code of
`benches/trim.spice`. The CI run above, with the final sizes, reads
-1.11 % and +1.09 % at tt with it.

### 3.3 Stage benches

The stage bench drives the three pump stages from the real clocking chain
with every period running (CKG tied to CLK). Its figures are the rows
gate_lead and boost_margin above. The stall bench starts the same circuit
from the state in which stage 1 stalled at slow with the first aux
capacitors (VNEG -4.0 V, X1 -0.65 V) and is run by hand. At slow it reaches
X1 of -1.87 V and VNEG of -5.41 V after 400 ns (`signoff sim
signoff/drawdownpump.toml stall --corner slow`, schematic, 2026-12-20).

## 4. Simulation time

The top level holds about 1,100 MOS, 36 NPNs and the divider. KLU stops
this netlist at its first step (design failures, note 1.1), so every deck
runs the default solver on one thread and saves only the vectors that its
measurements read. At slow, a start-up deck of 2 us at a 50 ps step took
16.9 CPU minutes, 8.5 CPU minutes per simulated microsecond. At tt the
regulation deck (2 us) took 15.7 CPU minutes at 50 ps and 11.5 at 100 ps.
Those runs shared the machine with one to three others, and with 8 runs
on the 8 cores each run takes about 1.4 times as long again. Each deck's
length is set from these rates so that no run reaches signoff's 30-minute
limit.

The table below lists each bench's wall time in the CI run of section 3.1,
with the machine's 8 cores shared by up to 8 runs.

| Bench | Simulated | Step | tt | slow | fast |
|---|---|---|---|---|---|
| startup | 2.5 us | 100 ps | 22.0 min | 24.9 min | 19.6 min |
| regulation, 1 mA | 2.0 us | 50 ps | 21.8 min | 22.6 min | 20.8 min |
| regulation, 0.1 mA | 2.0 us | 50 ps | 19.1 min | 19.0 min | 15.8 min |
| noload | 1.2 us | 50 ps | 9.7 min | | |
| stage | 250 ns | 100 ps | 0.5 min | 0.5 min | 0.5 min |

The whole CI run took 36 minutes of wall time.

## 5. Build and test

The project needs the machine's ngspice 45, xschem, Yosys (with read_slang),
tclsh with tcllib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, synthesises pump_ctrl, writes the saved-vector list and runs the typical start-up (`signoff sim ... startup --corner tt`) |
| `make test` | what CI runs: the build, the measurement tests and `signoff run signoff/drawdownpump.toml` |
| `make measure-test` | known-answer tests of the backward-charge and stress measurements |
| `signoff sim signoff/drawdownpump.toml BENCH --corner tt` | one bench at one corner while designing (startup, regulation, noload, stage, stall) |

CI runs `bash .ci/run`, which installs its Debian packages, prints
`signoff/pending` and calls `make test`.

## 6. Measurements

The backward-charge and stress measurements are product code in Tcl
(`tools/`). They read the deck that was simulated, flatten it, and find the
twelve main switches and every MOS by their terminals, so renamed devices
of an extracted stage are still found. A pumping node is a net with a large
MIM to a non-ground net that reaches two chain nodes (ground, X1, X2 or
VNEG) through MOS channels; the chain order from ground tells input from
output switches. ngspice reports the drain current of a reversed kit MOS as
a magnitude, so the direction of each switch current is taken from its
drain and source voltages. A main switch without a vertical NPN on each
n+ terminal fails the measurement. Backward charge counts only cycles in which CKG
pulsed, each lasting one CLK period from the CKG edge. Stress is the largest
voltage between two terminals of any MOS; the deep n-well and junction
figures are forward biases and negative when healthy. The list of saved
vectors is generated from the same netlist by `tools/saves.tcl`, and a
measurement fails when a vector it needs is missing. Tests with their
inputs in `tests/cases/` run with `make measure-test`.

## 7. Documents

- `doc/design_review.rst`: the review findings, fixes and the runs that
  check them.
- `doc/failures.rst`: design failures met so far, with symptom, cause and
  fix.
- `signoff/pending`: every open row and every part not yet built.
