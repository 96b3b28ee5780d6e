v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch   PMOS-input StrongARM comparator with SR latch} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -580 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=CK}
C {opin.sym} -600 -540 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -520 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MPC L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l8 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -320 -300 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} -280 -330 0 1 {name=l10 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -280 -300 0 1 {name=l11 sig_type=std_logic lab=VDDL}
T {3/0.15 um: drives the tail and four resets in about 100 ps} -230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -180 0 0 {name=MNC L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15 um, half of MPC: the falling edge of CKB only starts the evaluation (tail on, resets off)} -230 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -210 0 1 {name=l12 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -320 -180 0 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} -280 -150 0 1 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} -280 -180 0 1 {name=l15 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l17 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 -430 0 1 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 -400 0 1 {name=l19 sig_type=std_logic lab=VDDL}
T {6/0.15 um: keeps TAIL within 0.2 V of VDDL at the pair's peak current} 270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M1 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -220 0 1 {name=l20 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 -250 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 -280 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -250 0 1 {name=l23 sig_type=std_logic lab=VDDL}
T {8/1 um: offset sigma near 2 mV from the pair} 170 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 -250 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 -280 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 -250 0 1 {name=l27 sig_type=std_logic lab=VDDL}
T {matched to M1} 570 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l28 sig_type=std_logic lab=AP}
C {lab_pin.sym} 80 -100 0 0 {name=l29 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 -130 0 1 {name=l30 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 -100 0 1 {name=l31 sig_type=std_logic lab=VDDL}
T {2/0.15 um cross-coupled PMOS} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l32 sig_type=std_logic lab=AN}
C {lab_pin.sym} 480 -100 0 0 {name=l33 sig_type=std_logic lab=AP}
C {lab_pin.sym} 520 -130 0 1 {name=l34 sig_type=std_logic lab=XN}
C {lab_pin.sym} 520 -100 0 1 {name=l35 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l36 sig_type=std_logic lab=AP}
C {lab_pin.sym} 80 50 0 0 {name=l37 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 80 0 1 {name=l38 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120 50 0 1 {name=l39 sig_type=std_logic lab=GND}
T {1/0.15 um cross-coupled NMOS} 170 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l40 sig_type=std_logic lab=AN}
C {lab_pin.sym} 480 50 0 0 {name=l41 sig_type=std_logic lab=AP}
C {lab_pin.sym} 520 80 0 1 {name=l42 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 50 0 1 {name=l43 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MR1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l44 sig_type=std_logic lab=XP}
C {lab_pin.sym} 880 0 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 920 30 0 1 {name=l46 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l47 sig_type=std_logic lab=GND}
T {1/0.15 um: clears each node well inside half a period} 970 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MR2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l48 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1080 0 0 0 {name=l49 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1120 30 0 1 {name=l50 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1120 0 0 1 {name=l51 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MR3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l52 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1280 0 0 0 {name=l53 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1320 30 0 1 {name=l54 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 0 0 1 {name=l55 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MR4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l56 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1480 0 0 0 {name=l57 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1520 30 0 1 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1520 0 0 1 {name=l59 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MLAP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l60 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 1680 -300 0 0 {name=l61 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1720 -330 0 1 {name=l62 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1720 -300 0 1 {name=l63 sig_type=std_logic lab=VDDL}
T {2/0.15 um stacked PMOS of the NOR} 1770 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=MLBP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l64 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -180 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 -210 0 1 {name=l66 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 1720 -180 0 1 {name=l67 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=MLCP L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l68 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -40 0 0 {name=l69 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1720 -10 0 1 {name=l70 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1720 -40 0 1 {name=l71 sig_type=std_logic lab=GND}
T {0.5/0.15 um NMOS of the NOR} 1770 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 0 0 {name=MLDP L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 50 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 80 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 110 0 1 {name=l74 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1720 80 0 1 {name=l75 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MLAN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l76 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 2180 -300 0 0 {name=l77 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2220 -330 0 1 {name=l78 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2220 -300 0 1 {name=l79 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=MLBN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l80 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2180 -180 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 -210 0 1 {name=l82 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 2220 -180 0 1 {name=l83 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MLCN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l84 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2180 -40 0 0 {name=l85 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2220 -10 0 1 {name=l86 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 -40 0 1 {name=l87 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 0 0 {name=MLDN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2180 80 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 110 0 1 {name=l90 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 80 0 1 {name=l91 sig_type=std_logic lab=GND}
