* ----------------------------------------------------------------------------
* pump_core.spice   three pump stages, hold capacitors and reservoir
* ----------------------------------------------------------------------------

.subckt pump_core VNEG PA1 PB1 AA1 AB1 PA2 PB2 AA2 AB2 PA3 PB3 AA3 AB3 VDDH GND

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

* Three instances, never m=3, so that each stage keeps its own mismatch draw.
X1 GND  X1   S1_N1 S1_N2 S1_G1 S1_G2 S1_BO1 S1_BO2 S1_BI1 S1_BI2 S1_BC1 S1_BC2
+ PA1 PB1 AA1 AB1 VDDH GND pump_stage
X2 X1   X2   S2_N1 S2_N2 S2_G1 S2_G2 S2_BO1 S2_BO2 S2_BI1 S2_BI2 S2_BC1 S2_BC2
+ PA2 PB2 AA2 AB2 VDDH GND pump_stage
X3 X2   VNEG S3_N1 S3_N2 S3_G1 S3_G2 S3_BO1 S3_BO2 S3_BI1 S3_BI2 S3_BC1 S3_BC2
+ PA3 PB3 AA3 AB3 VDDH GND pump_stage

* ----------------------------------------------------------------------------
* Hold capacitors and reservoir
* ----------------------------------------------------------------------------

* 16 units of 29.5 um (28.1 pF) keep X1 and X2 from following the overshoot
XCH1 X1   GND sky130_fd_pr__cap_mim_m3_1 W=29.5 L=29.5 MF=16  m=16
XCH2 X2   GND sky130_fd_pr__cap_mim_m3_1 W=29.5 L=29.5 MF=16  m=16

* 220 units of 30 um, 400 pF
XCR  VNEG GND sky130_fd_pr__cap_mim_m3_1 W=30   L=30   MF=220 m=220

* ----------------------------------------------------------------------------
* Disabled state
* ----------------------------------------------------------------------------

* With the clock stopped, X1 and X2 float on junction leakage and settled at
* +1.7 V in a start from rest, so the first cycles had a negative stage step.
* 2 MOhm bleeders (about 350 Ohm per square at W 0.35 um) hold them at
* ground and cost 1 and 2 uA in regulation.
XRB1 X1 GND GND sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
XRB2 X2 GND GND sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1

* ----------------------------------------------------------------------------
* Wells and bottom plates of every stage
* ----------------------------------------------------------------------------

* Each NMOS sits in its own p-well and deep n-well, tied from here through the
* stage ports so that the model stays when the stage is extracted. Outlines are
* estimates until the stages are drawn. The vertical NPN has a 1 x 2 um
* emitter, so its multiplier is half the n+ area of the terminal in um2.
*
* The NPN's emitter junction is the only model of each n+ to p-well junction
* of the six main devices, whose own junction areas are zero in pump_stage.
* Its collector junction is the only p-well to deep n-well junction. The
* 1 x 2 um device gives a p-well about 0.42 pF to VDDH against 0.3 pF from
* its outline, where the 1 x 1 um device gave 0.9 pF.
*
* The kit's pw2dn has a series resistance of about 1e-12 Ohm, and with its
* anode on a floating p-well away from 0 V ngspice-45 stops at the first time
* step, so the NPN carries that junction.
*
* ngspice-45 also loses the anode current of a diode that has both a series
* resistance and a perimeter, so the perimeter of each ps2dn is folded into its
* area at the kit's sidewall-to-area capacitance ratio (10.5 um) and perim is 0.

XW1 GND  X1   S1_N1 S1_N2 S1_G1 S1_G2 S1_BO1 S1_BO2 S1_BI1 S1_BI2 S1_BC1 S1_BC2
+ PA1 PB1 AA1 AB1 VDDH GND stage_parasitics
XW2 X1   X2   S2_N1 S2_N2 S2_G1 S2_G2 S2_BO1 S2_BO2 S2_BI1 S2_BI2 S2_BC1 S2_BC2
+ PA2 PB2 AA2 AB2 VDDH GND stage_parasitics
XW3 X2   VNEG S3_N1 S3_N2 S3_G1 S3_G2 S3_BO1 S3_BO2 S3_BI1 S3_BI2 S3_BC1 S3_BC2
+ PA3 PB3 AA3 AB3 VDDH GND stage_parasitics

.ends pump_core

* ----------------------------------------------------------------------------
* Wells and bottom plates of one stage
* ----------------------------------------------------------------------------

* Device labels follow pump_stage. Benches that drive a stage from sources
* use this subcircuit too, so that the stage keeps its junctions.
.subckt stage_parasitics VIN VOUT N1 N2 G1 G2 BO1 BO2 BI1 BI2 BC1 BC2
+ PA PB AA AB VDDH GND
XSMN2 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN2D VDDH BO1  N1   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN2S VDDH BO1  VOUT GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15
XSMN1 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN1D VDDH BO2  N2   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN1S VDDH BO2  VOUT GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15
XSMN5 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN5D VDDH BI1  N1   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN5S VDDH BI1  VIN  GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15
XSMN4 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN4D VDDH BI2  N2   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN4S VDDH BI2  VIN  GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15
XSMN3 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN3D VDDH BC1  G1   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN3S VDDH BC1  N1   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15
XSMN6 GND  VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQMN6D VDDH BC2  G2   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=11 mult=11
XQMN6S VDDH BC2  N2   GND sky130_fd_pr__npn_05v5_W1p00L2p00 m=15 mult=15

* The MIM model has no met3 bottom plate to substrate. About 2 % of each
* capacitor stands on its driven plate until extraction gives it.
XBPA PA GND sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7 MF=1 m=1
XBPB PB GND sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7 MF=1 m=1
XBAA AA GND sky130_fd_pr__cap_mim_m3_1 W=4.2  L=4.2  MF=1 m=1
XBAB AB GND sky130_fd_pr__cap_mim_m3_1 W=4.2  L=4.2  MF=1 m=1
.ends stage_parasitics
