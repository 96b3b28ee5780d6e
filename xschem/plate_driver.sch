v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plate_driver.sch  tapered driver for one 28 pF plate} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -180 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {same input load as aux_driver} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MP1 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDH}
T {same input load as aux_driver} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN2 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=X1}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=GND}
T {taper about 4} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=MP2 L=0.5 W=62 nf=5 ad=10.788 as=10.788 pd=76.14 ps=76.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=VDDH}
T {taper about 4} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=MN3 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l17 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 30 2 0 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 0 2 0 {name=l20 sig_type=std_logic lab=GND}
T {taper about 3.3} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MP3 L=0.5 W=208 nf=16 ad=30.16 as=33.93 pd=212.64 ps=239.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 2 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 290 2 0 {name=l23 sig_type=std_logic lab=X3}
C {lab_pin.sym} 220 260 2 0 {name=l24 sig_type=std_logic lab=VDDH}
T {taper about 3.3} 140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MN4 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=X3}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {1.2 ns edge into 28 pF at tt} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MP4 L=0.5 W=620 nf=48 ad=89.9 as=93.6458 pd=633.92 ps=660.3333 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=X3}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {1.2 ns edge into 28 pF at tt} 780 320 0 0 0.2 0.2 {}
