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
* Wells of every stage
* ----------------------------------------------------------------------------

* Each NMOS sits in its own p-well and deep n-well, tied from here through the
* stage ports so that the model stays when the stage is extracted. Outlines are
* estimates until the stages are drawn. The vertical NPN has a 1 um2 emitter, so
* its multiplier is the n+ area of the terminal (ad or as of the stage) in um2.
*
* The p-well to deep n-well junction is carried by the base-collector diode of
* these NPNs, not by pw2dn. The kit's pw2dn has a series resistance of about
* 1e-12 Ohm, and with its anode on a floating p-well away from 0 V ngspice-45
* stops at the first time step. Note that the NPN's cjc, scaled by emitter area,
* gives each main p-well about 0.9 pF to VDDH where its outline gives 0.3 pF.
*
* ngspice-45 also loses the anode current of a diode that has both a series
* resistance and a perimeter, so the perimeter of each ps2dn is folded into its
* area at the kit's sidewall-to-area capacitance ratio (10.5 um) and perim is 0.

* stage 1
XS1MN2 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN2D VDDH S1_BO1  S1_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN2S VDDH S1_BO1  X1     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS1MN1 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN1D VDDH S1_BO2  S1_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN1S VDDH S1_BO2  X1     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS1MN5 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN5D VDDH S1_BI1  S1_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN5S VDDH S1_BI1  GND    GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS1MN4 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN4D VDDH S1_BI2  S1_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN4S VDDH S1_BI2  GND    GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS1MN3 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN3D VDDH S1_BC1  S1_G1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN3S VDDH S1_BC1  S1_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS1MN6 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ1MN6D VDDH S1_BC2  S1_G2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ1MN6S VDDH S1_BC2  S1_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29

* stage 2
XS2MN2 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN2D VDDH S2_BO1  S2_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN2S VDDH S2_BO1  X2     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS2MN1 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN1D VDDH S2_BO2  S2_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN1S VDDH S2_BO2  X2     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS2MN5 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN5D VDDH S2_BI1  S2_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN5S VDDH S2_BI1  X1     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS2MN4 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN4D VDDH S2_BI2  S2_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN4S VDDH S2_BI2  X1     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS2MN3 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN3D VDDH S2_BC1  S2_G1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN3S VDDH S2_BC1  S2_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS2MN6 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ2MN6D VDDH S2_BC2  S2_G2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ2MN6S VDDH S2_BC2  S2_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29

* stage 3
XS3MN2 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN2D VDDH S3_BO1  S3_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN2S VDDH S3_BO1  VNEG   GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS3MN1 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN1D VDDH S3_BO2  S3_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN1S VDDH S3_BO2  VNEG   GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS3MN5 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN5D VDDH S3_BI1  S3_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN5S VDDH S3_BI1  X2     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS3MN4 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN4D VDDH S3_BI2  S3_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN4S VDDH S3_BI2  X2     GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS3MN3 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN3D VDDH S3_BC1  S3_G1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN3S VDDH S3_BC1  S3_N1  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29
XS3MN6 GND     VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=2403 perim=0
XQ3MN6D VDDH S3_BC2  S3_G2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=22 mult=22
XQ3MN6S VDDH S3_BC2  S3_N2  GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=29 mult=29

.ends pump_core
