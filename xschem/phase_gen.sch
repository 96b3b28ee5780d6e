v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch  four-phase handshake sequencer} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -180 -200 0 0 {name=p1 lab=CKG}
C {ipin.sym} -180 -170 0 0 {name=p2 lab=CLK}
C {ipin.sym} -180 -80 0 0 {name=p5 lab=DAA}
C {ipin.sym} -180 -50 0 0 {name=p6 lab=DAB}
C {opin.sym} -180 -20 0 0 {name=p7 lab=PA_L}
C {opin.sym} -180 10 0 0 {name=p8 lab=PB_L}
C {opin.sym} -180 40 0 0 {name=p9 lab=AA_L}
C {opin.sym} -180 70 0 0 {name=p10 lab=AB_L}
C {opin.sym} -180 100 0 0 {name=p11 lab=SAMPLE}
C {iopin.sym} -180 130 0 0 {name=p12 lab=VDDL}
C {iopin.sym} -180 160 0 0 {name=p13 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNK L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 220 30 2 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 2 0 {name=l4 sig_type=std_logic lab=GND}
T {local complement} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPK L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDL}
T {local complement} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MNAA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 2 0 {name=l25 sig_type=std_logic lab=DAAB}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 540 290 2 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 260 2 0 {name=l28 sig_type=std_logic lab=GND}
T {local complement} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MPAA L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l29 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 860 290 2 0 {name=l31 sig_type=std_logic lab=DAAB}
C {lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDDL}
T {local complement} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 260 0 0 {name=MNAB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 230 2 0 {name=l33 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 1140 260 0 0 {name=l34 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 1180 290 2 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 260 2 0 {name=l36 sig_type=std_logic lab=GND}
T {local complement} 1100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 260 0 0 {name=MPAB L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 230 2 0 {name=l37 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1460 260 0 0 {name=l38 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 1500 290 2 0 {name=l39 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 1500 260 2 0 {name=l40 sig_type=std_logic lab=VDDL}
T {local complement} 1420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNABA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 2 0 {name=l41 sig_type=std_logic lab=AB_L}
C {lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 220 550 2 0 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 520 2 0 {name=l44 sig_type=std_logic lab=GND}
T {AB falls first on CKG} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MNABB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l45 sig_type=std_logic lab=AB_L}
C {lab_pin.sym} 500 520 0 0 {name=l46 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 540 550 2 0 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 520 2 0 {name=l48 sig_type=std_logic lab=GND}
T {AB armed with PB once AA is down} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MPABA L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 2 0 {name=l49 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 520 0 0 {name=l50 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 860 550 2 0 {name=l51 sig_type=std_logic lab=ABM}
C {lab_pin.sym} 860 520 2 0 {name=l52 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 520 0 0 {name=MPABB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 490 2 0 {name=l53 sig_type=std_logic lab=ABM}
C {lab_pin.sym} 1140 520 0 0 {name=l54 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 1180 550 2 0 {name=l55 sig_type=std_logic lab=AB_L}
C {lab_pin.sym} 1180 520 2 0 {name=l56 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 520 0 0 {name=MNPBA1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 490 2 0 {name=l57 sig_type=std_logic lab=PB_L}
C {lab_pin.sym} 1460 520 0 0 {name=l58 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 1500 550 2 0 {name=l59 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 1500 520 2 0 {name=l60 sig_type=std_logic lab=GND}
T {series pull-down, 2x width} 1420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNPBA2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 2 0 {name=l61 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 220 810 2 0 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 780 2 0 {name=l64 sig_type=std_logic lab=GND}
T {series pull-down, 2x width} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MNPBB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l65 sig_type=std_logic lab=PB_L}
C {lab_pin.sym} 500 780 0 0 {name=l66 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 540 810 2 0 {name=l67 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 780 2 0 {name=l68 sig_type=std_logic lab=GND}
T {PB waits for AB down or AA down} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MPPBA1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 2 0 {name=l69 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=CKG}
C {lab_pin.sym} 860 810 2 0 {name=l71 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 860 780 2 0 {name=l72 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 780 0 0 {name=MPPBA2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 750 2 0 {name=l73 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1140 780 0 0 {name=l74 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 1180 810 2 0 {name=l75 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 1180 780 2 0 {name=l76 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 780 0 0 {name=MPPBB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 750 2 0 {name=l77 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 1460 780 0 0 {name=l78 sig_type=std_logic lab=DAA}
C {lab_pin.sym} 1500 810 2 0 {name=l79 sig_type=std_logic lab=PB_L}
C {lab_pin.sym} 1500 780 2 0 {name=l80 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNPAA1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 2 0 {name=l81 sig_type=std_logic lab=PA_L}
C {lab_pin.sym} 180 1040 0 0 {name=l82 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 220 1070 2 0 {name=l83 sig_type=std_logic lab=PAN}
C {lab_pin.sym} 220 1040 2 0 {name=l84 sig_type=std_logic lab=GND}
T {series pull-down, 2x width} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MNPAA2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 2 0 {name=l85 sig_type=std_logic lab=PAN}
C {lab_pin.sym} 500 1040 0 0 {name=l86 sig_type=std_logic lab=DAAB}
C {lab_pin.sym} 540 1070 2 0 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1040 2 0 {name=l88 sig_type=std_logic lab=GND}
T {series pull-down, 2x width} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MNPAB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 2 0 {name=l89 sig_type=std_logic lab=PA_L}
C {lab_pin.sym} 820 1040 0 0 {name=l90 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 860 1070 2 0 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1040 2 0 {name=l92 sig_type=std_logic lab=GND}
T {PA waits for AB down or AA down} 780 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1040 0 0 {name=MPPAA1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1010 2 0 {name=l93 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1140 1040 0 0 {name=l94 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 1180 1070 2 0 {name=l95 sig_type=std_logic lab=PAP}
C {lab_pin.sym} 1180 1040 2 0 {name=l96 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1100 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1040 0 0 {name=MPPAA2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1010 2 0 {name=l97 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1460 1040 0 0 {name=l98 sig_type=std_logic lab=DAAB}
C {lab_pin.sym} 1500 1070 2 0 {name=l99 sig_type=std_logic lab=PAP}
C {lab_pin.sym} 1500 1040 2 0 {name=l100 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPPAB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 2 0 {name=l101 sig_type=std_logic lab=PAP}
C {lab_pin.sym} 180 1300 0 0 {name=l102 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 220 1330 2 0 {name=l103 sig_type=std_logic lab=PA_L}
C {lab_pin.sym} 220 1300 2 0 {name=l104 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MNAAA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 2 0 {name=l105 sig_type=std_logic lab=AA_L}
C {lab_pin.sym} 500 1300 0 0 {name=l106 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 540 1330 2 0 {name=l107 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1300 2 0 {name=l108 sig_type=std_logic lab=GND}
T {AA armed with PA once AB is down} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNAAB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 2 0 {name=l109 sig_type=std_logic lab=AA_L}
C {lab_pin.sym} 820 1300 0 0 {name=l110 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 860 1330 2 0 {name=l111 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1300 2 0 {name=l112 sig_type=std_logic lab=GND}
T {AA armed with PA once AB is down} 780 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1300 0 0 {name=MPAAA L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1270 2 0 {name=l113 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1140 1300 0 0 {name=l114 sig_type=std_logic lab=CKGB}
C {lab_pin.sym} 1180 1330 2 0 {name=l115 sig_type=std_logic lab=AAM}
C {lab_pin.sym} 1180 1300 2 0 {name=l116 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1100 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1300 0 0 {name=MPAAB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1270 2 0 {name=l117 sig_type=std_logic lab=AAM}
C {lab_pin.sym} 1460 1300 0 0 {name=l118 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 1500 1330 2 0 {name=l119 sig_type=std_logic lab=AA_L}
C {lab_pin.sym} 1500 1300 2 0 {name=l120 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MNSAA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 2 0 {name=l121 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 180 1560 0 0 {name=l122 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 1590 2 0 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1560 2 0 {name=l124 sig_type=std_logic lab=GND}
T {SAMPLE once CLK is low and AB is up} 140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=MNSAB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1530 2 0 {name=l125 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 500 1560 0 0 {name=l126 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 540 1590 2 0 {name=l127 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1560 2 0 {name=l128 sig_type=std_logic lab=GND}
T {SAMPLE once CLK is low and AB is up} 460 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MPSAA L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 2 0 {name=l129 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 1560 0 0 {name=l130 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 860 1590 2 0 {name=l131 sig_type=std_logic lab=SAM}
C {lab_pin.sym} 860 1560 2 0 {name=l132 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 780 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1560 0 0 {name=MPSAB L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1530 2 0 {name=l133 sig_type=std_logic lab=SAM}
C {lab_pin.sym} 1140 1560 0 0 {name=l134 sig_type=std_logic lab=DABB}
C {lab_pin.sym} 1180 1590 2 0 {name=l135 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1180 1560 2 0 {name=l136 sig_type=std_logic lab=VDDL}
T {series pull-up, 2x width} 1100 1620 0 0 0.2 0.2 {}
