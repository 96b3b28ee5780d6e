v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plate_detect.sch  aux plate detector with VDDL output latch} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=PLATE}
C {opin.sym} -180 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {trip near mid-rail with MP1; an aux plate swings rail to rail in 0.4 ns, so it needs no hysteresis} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=MP1 L=0.5 W=12.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=VDDH}
T {trip near mid-rail with MN1. A stacked Schmitt input let a fast plate edge lift its inner node 0.48 V above VDDH} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MNY L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=YB}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {complement for the set side} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MPY L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=YB}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {complement for the set side} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 260 0 0 {name=MNS L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 230 2 0 {name=l33 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1140 260 0 0 {name=l34 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1180 290 2 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 260 2 0 {name=l36 sig_type=std_logic lab=GND}
T {full VDDH gate drive overpowers MPS} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 260 0 0 {name=MNR L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 230 2 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 260 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1500 290 2 0 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 260 2 0 {name=l40 sig_type=std_logic lab=GND}
T {full VDDH gate drive overpowers MPR} 1420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MPS L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 2 0 {name=l41 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 550 2 0 {name=l43 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 520 2 0 {name=l44 sig_type=std_logic lab=VDDL}
T {VDDL latch, thin oxide for speed} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MPR L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l45 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 540 550 2 0 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 520 2 0 {name=l48 sig_type=std_logic lab=VDDL}
T {VDDL latch, thin oxide for speed} 460 580 0 0 0.2 0.2 {}
