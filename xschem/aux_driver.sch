v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aux_driver.sch  driver for one auxiliary plate} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -180 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {same input load as plate_driver} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MP1 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDH}
T {same input load as plate_driver} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN2 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=X1}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=GND}
T {0.3 ns edge into C_aux and gate} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=MP2 L=0.5 W=156 nf=12 ad=22.62 as=26.39 pd=159.48 ps=186.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=VDDH}
T {0.3 ns edge into C_aux and gate} 1100 60 0 0 0.2 0.2 {}
