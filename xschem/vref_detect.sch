v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_detect.sch  VREF present detector on VDDL} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} -180 -170 0 0 {name=p2 lab=OK}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=VDDL}
T {long and narrow sets a trip near 0.6 V; W 0.5 um passes the ss model check} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=GND}
T {strong pull-down sets the low trip} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=OK}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=VDDL}
T {restores a full level} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=GND}
T {restores a full level} 1100 60 0 0 0.2 0.2 {}
