v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aux_driver.sch  plate-gated driver for one auxiliary plate} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -180 -170 0 0 {name=p2 lab=PLATE}
C {opin.sym} -180 -140 0 0 {name=p3 lab=OUT}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=GND}
T {The boost waits for its own plate, so it follows the node of this stage.} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1A L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=NX}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {with MP1B, sets the plate level that releases the boost} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1B L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=NX}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=GND}
T {with MP1B, sets the plate level that releases the boost} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MP1A L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=VDDH}
T {input load as plate_driver} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=MP1B L=0.5 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=VDDH}
T {sets the plate trip} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=MN2 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1500 30 2 0 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 0 2 0 {name=l20 sig_type=std_logic lab=GND}
T {taper about 3} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MP2 L=0.5 W=25 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 2 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 290 2 0 {name=l23 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 260 2 0 {name=l24 sig_type=std_logic lab=VDDH}
T {taper about 3} 140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MN3P L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=GP}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {slow turn-on of MP4, break before make} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MP3P L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=X2}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {turns MP4 off just ahead of MN4; faster kicked OUT 0.3 V above VDDH through MP4} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 260 0 0 {name=MN3N L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 230 2 0 {name=l33 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1140 260 0 0 {name=l34 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 290 2 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 260 2 0 {name=l36 sig_type=std_logic lab=GND}
T {fast turn-off of MN4} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 260 0 0 {name=MP3N L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 230 2 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 260 0 0 {name=l38 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 290 2 0 {name=l39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1500 260 2 0 {name=l40 sig_type=std_logic lab=VDDH}
T {turns MN4 on soon after MP4 is off} 1420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=MN4 L=0.5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 490 2 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 550 2 0 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 520 2 0 {name=l44 sig_type=std_logic lab=GND}
T {holds OUT within 0.06 V of ground while the gate falls with its node; 60 um let it go 0.75 V below} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 520 0 0 {name=MP4 L=0.5 W=100 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l45 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 550 2 0 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 520 2 0 {name=l48 sig_type=std_logic lab=VDDH}
T {about 0.4 ns edge into C_aux and gate} 460 580 0 0 0.2 0.2 {}
