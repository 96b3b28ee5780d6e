v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pump_stage.sch   one cross-coupled all-NMOS negative pump cell} -300 -200 0 0 0.4 0.4 {}
T {DNW and GND are unused here. The well diodes and NPNs sit one level up.} -300 560 0 0 0.2 0.2 {}
T {MN1 to MN6 have zero junction areas: the vertical NPNs one level up model their n+ to p-well junctions.} -300 590 0 0 0.2 0.2 {}
T {16 units of 29.5 um, 28.1 pF. Bottom plate (c1) on the driver.} 60 10 0 0 0.2 0.2 {}
T {1.8 pF. With 1.22 pF stage 1 stalled near -0.4 V at slow in a start from 0 V, its input switch boosted too little to empty the node.} 60 160 0 0 0.2 0.2 {}
T {output switch, 150 um in 6 fingers for 1 mA per branch} 60 330 0 0 0.2 0.2 {}
T {input switch, same size as the output switch} 60 480 0 0 0.2 0.2 {}
T {clamp, 150 um: the gate follows a plate falling at about 30 V/ns within 0.6 V (stage bench, tt); 45 um lagged 1.1 V} 60 630 0 0 0.2 0.2 {}
T {well to N1 when N1 is lower, 10 um for the well and NPN charge} 560 330 0 0 0.2 0.2 {}
T {well to VOUT when VOUT is lower} 560 480 0 0 0.2 0.2 {}
T {well to N1 when N1 is lower} 560 630 0 0 0.2 0.2 {}
T {well to VIN when VIN is lower} 560 780 0 0 0.2 0.2 {}
T {well to G1 when G1 is lower, 10 um as for the main switches, whose well size the clamp now has} 560 930 0 0 0.2 0.2 {}
T {well to N1 when N1 is lower} 560 1080 0 0 0.2 0.2 {}
T {16 units of 29.5 um, 28.1 pF. Bottom plate (c1) on the driver.} 1060 10 0 0 0.2 0.2 {}
T {1.8 pF. With 1.22 pF stage 1 stalled near -0.4 V at slow in a start from 0 V, its input switch boosted too little to empty the node.} 1060 160 0 0 0.2 0.2 {}
T {output switch, 150 um in 6 fingers for 1 mA per branch} 1060 330 0 0 0.2 0.2 {}
T {input switch, same size as the output switch} 1060 480 0 0 0.2 0.2 {}
T {clamp, 150 um: the gate follows a plate falling at about 30 V/ns within 0.6 V (stage bench, tt); 45 um lagged 1.1 V} 1060 630 0 0 0.2 0.2 {}
T {well to N2 when N2 is lower, 10 um for the well and NPN charge} 1560 330 0 0 0.2 0.2 {}
T {well to VOUT when VOUT is lower} 1560 480 0 0 0.2 0.2 {}
T {well to N2 when N2 is lower} 1560 630 0 0 0.2 0.2 {}
T {well to VIN when VIN is lower} 1560 780 0 0 0.2 0.2 {}
T {well to G2 when G2 is lower, 10 um as for the main switches, whose well size the clamp now has} 1560 930 0 0 0.2 0.2 {}
T {well to N2 when N2 is lower} 1560 1080 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -300 60 0 0 {name=p3 lab=N1}
C {iopin.sym} -300 90 0 0 {name=p4 lab=N2}
C {iopin.sym} -300 120 0 0 {name=p5 lab=G1}
C {iopin.sym} -300 150 0 0 {name=p6 lab=G2}
C {iopin.sym} -300 180 0 0 {name=p7 lab=BO1}
C {iopin.sym} -300 210 0 0 {name=p8 lab=BO2}
C {iopin.sym} -300 240 0 0 {name=p9 lab=BI1}
C {iopin.sym} -300 270 0 0 {name=p10 lab=BI2}
C {iopin.sym} -300 300 0 0 {name=p11 lab=BC1}
C {iopin.sym} -300 330 0 0 {name=p12 lab=BC2}
C {iopin.sym} -300 360 0 0 {name=p13 lab=PA}
C {iopin.sym} -300 390 0 0 {name=p14 lab=PB}
C {iopin.sym} -300 420 0 0 {name=p15 lab=AA}
C {iopin.sym} -300 450 0 0 {name=p16 lab=AB}
C {iopin.sym} -300 480 0 0 {name=p17 lab=DNW}
C {iopin.sym} -300 510 0 0 {name=p18 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP1 model=cap_mim_m3_1 W=29.5 L=29.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CA1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=AA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN2 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 330 2 0 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 300 2 0 {name=l8 sig_type=std_logic lab=BO1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 450 0 0 {name=MN5 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 420 2 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 450 0 0 {name=l10 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 480 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 450 2 0 {name=l12 sig_type=std_logic lab=BI1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MN3 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l13 sig_type=std_logic lab=G1}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 630 2 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 600 2 0 {name=l16 sig_type=std_logic lab=BC1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MBO1N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 270 2 0 {name=l17 sig_type=std_logic lab=BO1}
C {lab_pin.sym} 480 300 0 0 {name=l18 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 330 2 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 300 2 0 {name=l20 sig_type=std_logic lab=BO1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 450 0 0 {name=MBO1V L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 420 2 0 {name=l21 sig_type=std_logic lab=BO1}
C {lab_pin.sym} 480 450 0 0 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 480 2 0 {name=l23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 450 2 0 {name=l24 sig_type=std_logic lab=BO1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=MBI1N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 570 2 0 {name=l25 sig_type=std_logic lab=BI1}
C {lab_pin.sym} 480 600 0 0 {name=l26 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 630 2 0 {name=l27 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 600 2 0 {name=l28 sig_type=std_logic lab=BI1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 750 0 0 {name=MBI1V L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 720 2 0 {name=l29 sig_type=std_logic lab=BI1}
C {lab_pin.sym} 480 750 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 780 2 0 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 750 2 0 {name=l32 sig_type=std_logic lab=BI1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 900 0 0 {name=MBC1G L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 870 2 0 {name=l33 sig_type=std_logic lab=BC1}
C {lab_pin.sym} 480 900 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 930 2 0 {name=l35 sig_type=std_logic lab=G1}
C {lab_pin.sym} 520 900 2 0 {name=l36 sig_type=std_logic lab=BC1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1050 0 0 {name=MBC1N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1020 2 0 {name=l37 sig_type=std_logic lab=BC1}
C {lab_pin.sym} 480 1050 0 0 {name=l38 sig_type=std_logic lab=G1}
C {lab_pin.sym} 520 1080 2 0 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 1050 2 0 {name=l40 sig_type=std_logic lab=BC1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CP2 model=cap_mim_m3_1 W=29.5 L=29.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1000 30 0 0 {name=l42 sig_type=std_logic lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=CA2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l43 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1000 180 0 0 {name=l44 sig_type=std_logic lab=AB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MN1 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 2 0 {name=l45 sig_type=std_logic lab=N2}
C {lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 330 2 0 {name=l47 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1020 300 2 0 {name=l48 sig_type=std_logic lab=BO2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 450 0 0 {name=MN4 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 420 2 0 {name=l49 sig_type=std_logic lab=N2}
C {lab_pin.sym} 980 450 0 0 {name=l50 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1020 480 2 0 {name=l51 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 450 2 0 {name=l52 sig_type=std_logic lab=BI2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MN6 L=0.5 W=150 nf=6 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 2 0 {name=l53 sig_type=std_logic lab=G2}
C {lab_pin.sym} 980 600 0 0 {name=l54 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 630 2 0 {name=l55 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 600 2 0 {name=l56 sig_type=std_logic lab=BC2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MBO2N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l57 sig_type=std_logic lab=BO2}
C {lab_pin.sym} 1480 300 0 0 {name=l58 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1520 330 2 0 {name=l59 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 300 2 0 {name=l60 sig_type=std_logic lab=BO2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 450 0 0 {name=MBO2V L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 420 2 0 {name=l61 sig_type=std_logic lab=BO2}
C {lab_pin.sym} 1480 450 0 0 {name=l62 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 480 2 0 {name=l63 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1520 450 2 0 {name=l64 sig_type=std_logic lab=BO2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MBI2N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l65 sig_type=std_logic lab=BI2}
C {lab_pin.sym} 1480 600 0 0 {name=l66 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 630 2 0 {name=l67 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 600 2 0 {name=l68 sig_type=std_logic lab=BI2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 750 0 0 {name=MBI2V L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 720 2 0 {name=l69 sig_type=std_logic lab=BI2}
C {lab_pin.sym} 1480 750 0 0 {name=l70 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 780 2 0 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 750 2 0 {name=l72 sig_type=std_logic lab=BI2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=MBC2G L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 870 2 0 {name=l73 sig_type=std_logic lab=BC2}
C {lab_pin.sym} 1480 900 0 0 {name=l74 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 930 2 0 {name=l75 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1520 900 2 0 {name=l76 sig_type=std_logic lab=BC2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1050 0 0 {name=MBC2N L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1020 2 0 {name=l77 sig_type=std_logic lab=BC2}
C {lab_pin.sym} 1480 1050 0 0 {name=l78 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1520 1080 2 0 {name=l79 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 1050 2 0 {name=l80 sig_type=std_logic lab=BC2}
