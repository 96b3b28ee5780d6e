v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plate_driver.sch  two-strength driver for one 28 pF plate} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -180 -170 0 0 {name=p2 lab=OTHER}
C {ipin.sym} -180 -140 0 0 {name=p3 lab=EN}
C {opin.sym} -180 -110 0 0 {name=p4 lab=OUT}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -180 -50 0 0 {name=p6 lab=GND}
T {A rise starts once the other plate is down, at about 2 V/ns, and goes strong once the aux boost is up.} -200 10 0 0 0.2 0.2 {}
T {A fall is weak until the other plate has risen, which turns the output switch on.} -200 40 0 0 0.2 0.2 {}
T {Once a rise has started it holds until IN falls. Either weak phase goes strong after its time-out, so a stage still finishes its edges in a start from rest.} -200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MNO L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=OB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=OTHER}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {weak side: OB rises once the other plate is below about 0.6 VDDH} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPO L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=OTHER}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=OB}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDH}
T {strong side of the high-trip sense inverter} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN1A L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 30 2 0 {name=l11 sig_type=std_logic lab=NX}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=GND}
T {rise waits for the other plate} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=MN1B L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 2 0 {name=l13 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1180 30 2 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 0 2 0 {name=l16 sig_type=std_logic lab=GND}
T {rise waits for the other plate} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=MP1A L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1500 30 2 0 {name=l19 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1500 0 2 0 {name=l20 sig_type=std_logic lab=VDDH}
T {input load as before} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MP1B L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 2 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=OB}
C {lab_pin.sym} 220 290 2 0 {name=l23 sig_type=std_logic lab=NP}
C {lab_pin.sym} 220 260 2 0 {name=l24 sig_type=std_logic lab=VDDH}
T {matches MP1A} 140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 260 0 0 {name=MN2 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=X1}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {taper about 4} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MP2 L=0.5 W=62 nf=5 ad=10.788 as=10.788 pd=76.14 ps=76.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=X1}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=X2}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {taper about 4} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 260 0 0 {name=MN3W L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 230 2 0 {name=l33 sig_type=std_logic lab=GW}
C {lab_pin.sym} 1140 260 0 0 {name=l34 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 290 2 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 260 2 0 {name=l36 sig_type=std_logic lab=GND}
T {slow turn-on of MPW, break before make} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 260 0 0 {name=MP3W L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 230 2 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 260 0 0 {name=l38 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 290 2 0 {name=l39 sig_type=std_logic lab=GW}
C {lab_pin.sym} 1500 260 2 0 {name=l40 sig_type=std_logic lab=VDDH}
T {fast turn-off of MPW} 1420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=MN3N L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 490 2 0 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 550 2 0 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 520 2 0 {name=l44 sig_type=std_logic lab=GND}
T {fast turn-off of MNW} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 520 0 0 {name=MP3N L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l45 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 550 2 0 {name=l47 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 520 2 0 {name=l48 sig_type=std_logic lab=VDDH}
T {slow turn-on of MNW, break before make} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 520 0 0 {name=MN3A L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 490 2 0 {name=l49 sig_type=std_logic lab=GS}
C {lab_pin.sym} 820 520 0 0 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 860 550 2 0 {name=l51 sig_type=std_logic lab=NS}
C {lab_pin.sym} 860 520 2 0 {name=l52 sig_type=std_logic lab=GND}
T {MPS on once the boost is up} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 520 0 0 {name=MN3B L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 490 2 0 {name=l53 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1140 520 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 550 2 0 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 520 2 0 {name=l56 sig_type=std_logic lab=GND}
T {MPS on once the boost is up} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 520 0 0 {name=MP3A L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 490 2 0 {name=l57 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 520 0 0 {name=l58 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 550 2 0 {name=l59 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1500 520 2 0 {name=l60 sig_type=std_logic lab=VDDH}
T {fast turn-off of MPS} 1420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 780 0 0 {name=MP3B L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 750 2 0 {name=l61 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 810 2 0 {name=l63 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 220 780 2 0 {name=l64 sig_type=std_logic lab=VDDH}
T {MPS off when the boost falls} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 780 0 0 {name=MP5 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l65 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 780 0 0 {name=l66 sig_type=std_logic lab=OB}
C {lab_pin.sym} 540 810 2 0 {name=l67 sig_type=std_logic lab=NR}
C {lab_pin.sym} 540 780 2 0 {name=l68 sig_type=std_logic lab=VDDH}
T {MNS on once the other plate is up} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 780 0 0 {name=MN5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 750 2 0 {name=l69 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=OB}
C {lab_pin.sym} 860 810 2 0 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 780 2 0 {name=l72 sig_type=std_logic lab=GND}
T {fast turn-off of MNS as the rise starts} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 780 0 0 {name=MPW L=0.5 W=25 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 750 2 0 {name=l73 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 780 0 0 {name=l74 sig_type=std_logic lab=GW}
C {lab_pin.sym} 1180 810 2 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 780 2 0 {name=l76 sig_type=std_logic lab=VDDH}
T {10 to 90 % in about 2 ns at tt while the node floats, so the aux boost can follow} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 780 0 0 {name=MPS L=0.5 W=300 nf=25 ad=45.24 as=45.24 pd=319.54 ps=319.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 750 2 0 {name=l77 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 780 0 0 {name=l78 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1500 810 2 0 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 780 2 0 {name=l80 sig_type=std_logic lab=VDDH}
T {finishes the rise once the input switch conducts} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1040 0 0 {name=MNW L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1010 2 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 1040 0 0 {name=l82 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 1070 2 0 {name=l83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1040 2 0 {name=l84 sig_type=std_logic lab=GND}
T {slow fall until the output switch is driven} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1040 0 0 {name=MNS L=0.5 W=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1010 2 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 1040 0 0 {name=l86 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 540 1070 2 0 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1040 2 0 {name=l88 sig_type=std_logic lab=GND}
T {finishes the fall once the other plate has risen} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1300 0 0 {name=MN1C L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1270 2 0 {name=l89 sig_type=std_logic lab=NX}
C {lab_pin.sym} 180 1300 0 0 {name=l90 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 1330 2 0 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1300 2 0 {name=l92 sig_type=std_logic lab=GND}
T {holds the rise once started, so a plate pushed back over the interlock level cannot stop it} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1300 0 0 {name=MP1C L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1270 2 0 {name=l93 sig_type=std_logic lab=NP}
C {lab_pin.sym} 500 1300 0 0 {name=l94 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 1330 2 0 {name=l95 sig_type=std_logic lab=X1}
C {lab_pin.sym} 540 1300 2 0 {name=l96 sig_type=std_logic lab=VDDH}
T {series half of the latch, matches MP1B. NP follows X1 down before X2 rises, so it is not kicked above VDDH} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1300 0 0 {name=MNTR L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1270 2 0 {name=l97 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 820 1300 0 0 {name=l98 sig_type=std_logic lab=X2}
C {lab_pin.sym} 860 1330 2 0 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1300 2 0 {name=l100 sig_type=std_logic lab=GND}
T {rise time-out current, with MCTR about 3.5 ns at fast} 780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1300 0 0 {name=MPTR L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1270 2 0 {name=l101 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 1300 0 0 {name=l102 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 1330 2 0 {name=l103 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 1180 1300 2 0 {name=l104 sig_type=std_logic lab=VDDH}
T {clears the rise time-out at once} 1100 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1300 0 0 {name=MNTI L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1270 2 0 {name=l105 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1460 1300 0 0 {name=l106 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 1500 1330 2 0 {name=l107 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 1300 2 0 {name=l108 sig_type=std_logic lab=GND}
T {holds TR low while GS falls through MP3C} 1420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1560 0 0 {name=MPTI L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1530 2 0 {name=l109 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 1560 0 0 {name=l110 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 220 1590 2 0 {name=l111 sig_type=std_logic lab=TR}
C {lab_pin.sym} 220 1560 2 0 {name=l112 sig_type=std_logic lab=VDDH}
T {drives MN3C and MP3C} 140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1560 0 0 {name=MN3C L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1530 2 0 {name=l113 sig_type=std_logic lab=NS}
C {lab_pin.sym} 500 1560 0 0 {name=l114 sig_type=std_logic lab=TR}
C {lab_pin.sym} 540 1590 2 0 {name=l115 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1560 2 0 {name=l116 sig_type=std_logic lab=GND}
T {MPS on after the time-out when the boost never comes; matches MN3B} 460 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1560 0 0 {name=MP3C L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1530 2 0 {name=l117 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 820 1560 0 0 {name=l118 sig_type=std_logic lab=TR}
C {lab_pin.sym} 860 1590 2 0 {name=l119 sig_type=std_logic lab=GS}
C {lab_pin.sym} 860 1560 2 0 {name=l120 sig_type=std_logic lab=VDDH}
T {series with MP3B, matches it} 780 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1560 0 0 {name=MNTF L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1530 2 0 {name=l121 sig_type=std_logic lab=TFP}
C {lab_pin.sym} 1140 1560 0 0 {name=l122 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1180 1590 2 0 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1560 2 0 {name=l124 sig_type=std_logic lab=GND}
T {clears the fall time-out as IN rises, ahead of OB} 1100 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1560 0 0 {name=MPTF L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1530 2 0 {name=l125 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1460 1560 0 0 {name=l126 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1500 1590 2 0 {name=l127 sig_type=std_logic lab=TFP}
C {lab_pin.sym} 1500 1560 2 0 {name=l128 sig_type=std_logic lab=VDDH}
T {fall time-out current, with MCTF about 9 ns at fast, so it acts only when a fall stalls} 1420 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1820 0 0 {name=MN5B L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1790 2 0 {name=l129 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 180 1820 0 0 {name=l130 sig_type=std_logic lab=TFN}
C {lab_pin.sym} 220 1850 2 0 {name=l131 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 1820 2 0 {name=l132 sig_type=std_logic lab=GND}
T {MNS on after the time-out when the other plate never rises; matches MN5} 140 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1820 0 0 {name=MP5B L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1790 2 0 {name=l133 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 1820 0 0 {name=l134 sig_type=std_logic lab=TFN}
C {lab_pin.sym} 540 1850 2 0 {name=l135 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 540 1820 2 0 {name=l136 sig_type=std_logic lab=VDDH}
T {parallel with MP5, matches it} 460 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2080 0 0 {name=MCTR L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2050 2 0 {name=l137 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 2080 0 0 {name=l138 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 220 2110 2 0 {name=l139 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 2080 2 0 {name=l140 sig_type=std_logic lab=GND}
T {sets the rise time-out with MNTR, gate capacitance} 140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2080 0 0 {name=MCTF L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2050 2 0 {name=l141 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 2080 0 0 {name=l142 sig_type=std_logic lab=TFP}
C {lab_pin.sym} 540 2110 2 0 {name=l143 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 2080 2 0 {name=l144 sig_type=std_logic lab=VDDH}
T {sets the fall time-out with MPTF, gate capacitance} 460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2080 0 0 {name=MNFI L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 2050 2 0 {name=l145 sig_type=std_logic lab=TFN}
C {lab_pin.sym} 820 2080 0 0 {name=l146 sig_type=std_logic lab=TFP}
C {lab_pin.sym} 860 2110 2 0 {name=l147 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2080 2 0 {name=l148 sig_type=std_logic lab=GND}
T {drives MN5B and MP5B} 780 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 2080 0 0 {name=MPFI L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 2050 2 0 {name=l149 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1140 2080 0 0 {name=l150 sig_type=std_logic lab=TFP}
C {lab_pin.sym} 1180 2110 2 0 {name=l151 sig_type=std_logic lab=TFN}
C {lab_pin.sym} 1180 2080 2 0 {name=l152 sig_type=std_logic lab=VDDH}
T {holds TFN at VDDH while GNS rises through MP5B} 1100 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2340 0 0 {name=MCNQ L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2310 2 0 {name=l153 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 2340 0 0 {name=l154 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 220 2370 2 0 {name=l155 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 2340 2 0 {name=l156 sig_type=std_logic lab=GND}
T {keeps NQ within VDDH when EN rises after the time-out} 140 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2340 0 0 {name=MCNP L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2310 2 0 {name=l157 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 2340 0 0 {name=l158 sig_type=std_logic lab=NP}
C {lab_pin.sym} 540 2370 2 0 {name=l159 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 2340 2 0 {name=l160 sig_type=std_logic lab=GND}
T {keeps NP within VDDH} 460 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2600 0 0 {name=MN5C L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2570 2 0 {name=l161 sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 2600 0 0 {name=l162 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 2630 2 0 {name=l163 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 2600 2 0 {name=l164 sig_type=std_logic lab=GND}
T {keeps MNS off through a latched rise, matches MN5} 140 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2600 0 0 {name=MP5C L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2570 2 0 {name=l165 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 500 2600 0 0 {name=l166 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 2630 2 0 {name=l167 sig_type=std_logic lab=NR}
C {lab_pin.sym} 540 2600 2 0 {name=l168 sig_type=std_logic lab=VDDH}
T {series with MP5, matches it} 460 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2600 0 0 {name=MCNR L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 2570 2 0 {name=l169 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 2600 0 0 {name=l170 sig_type=std_logic lab=NR}
C {lab_pin.sym} 860 2630 2 0 {name=l171 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 2600 2 0 {name=l172 sig_type=std_logic lab=GND}
T {keeps NR within VDDH} 780 2660 0 0 0.2 0.2 {}
