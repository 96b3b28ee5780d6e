v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shift.sch  VDDL to VDDH latch shifter} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -180 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {complement for the latch} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPI L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=INB}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDL}
T {complement for the latch} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN1 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=GND}
T {wins over MP1 with 1.62 V gate drive at ss 0 C} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=MN2 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=GND}
T {wins over MP2 with 1.62 V gate drive at ss 0 C} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=MP1 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 1500 30 2 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 1500 0 2 0 {name=l20 sig_type=std_logic lab=VDDH}
T {weak latch load, easy to overpower} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MP2 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 2 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 290 2 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 260 2 0 {name=l24 sig_type=std_logic lab=VDDH}
T {weak latch load, easy to overpower} 140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MNO L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {drives three driver inputs and the wire} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MPO L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {drives three driver inputs and the wire} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 260 0 0 {name=MNB L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 230 2 0 {name=l33 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1140 260 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 290 2 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 260 2 0 {name=l36 sig_type=std_logic lab=GND}
T {same load on B as on A: without it INB's fall kicked B 0.54 V below ground (fast)} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 260 0 0 {name=MPB L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 230 2 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 260 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 1500 290 2 0 {name=l39 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1500 260 2 0 {name=l40 sig_type=std_logic lab=VDDH}
T {same load on B as on A} 1420 320 0 0 0.2 0.2 {}
