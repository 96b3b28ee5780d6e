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
| TRIM[4:0] | input | VDDL logic | 16 is the design point, higher codes give a more negative VNEG |
| VNEG | output | -6.0 V | 0.1 to 1 mA |
| READY | output | VDDL logic | set after 32 run cycles and a skip decision |

## 3. Results

Every figure below comes from the schematic (no block is drawn yet) and
names the bench and corner of the run that made it. Corners are tt (3.3 V,
1.8 V, 27 C), slow (ss, res and cap low, 3.0 V, 1.62 V, 0 C) and fast (ff,
res and cap high, 3.6 V, 1.98 V, 70 C). The limits are the specification's;
junction_forward is the project's own row. Rows not met stand in
`signoff/pending` with their reason.

RESULTS_TABLE

## 4. Simulation time

The top level (about 1,100 MOS, 36 NPNs and the divider) runs at about
4.5 CPU minutes per simulated microsecond at tt with the default solver
(300 ns in 100 s, hand run in the development tree). KLU stops this
netlist at its first step (doc/failures.rst, note 1.1). Each bench runs on
one thread.

CPU_TABLE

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
