v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_select.sch   trim tap tree, replica path and SENSE clamp} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=TAP0}
C {ipin.sym} -600 -1980 0 0 {name=p2 lab=TAP1}
C {ipin.sym} -600 -1960 0 0 {name=p3 lab=TAP2}
C {ipin.sym} -600 -1940 0 0 {name=p4 lab=TAP3}
C {ipin.sym} -600 -1920 0 0 {name=p5 lab=TAP4}
C {ipin.sym} -600 -1900 0 0 {name=p6 lab=TAP5}
C {ipin.sym} -600 -1880 0 0 {name=p7 lab=TAP6}
C {ipin.sym} -600 -1860 0 0 {name=p8 lab=TAP7}
C {ipin.sym} -600 -1840 0 0 {name=p9 lab=TAP8}
C {ipin.sym} -600 -1820 0 0 {name=p10 lab=TAP9}
C {ipin.sym} -600 -1800 0 0 {name=p11 lab=TAP10}
C {ipin.sym} -600 -1780 0 0 {name=p12 lab=TAP11}
C {ipin.sym} -600 -1760 0 0 {name=p13 lab=TAP12}
C {ipin.sym} -600 -1740 0 0 {name=p14 lab=TAP13}
C {ipin.sym} -600 -1720 0 0 {name=p15 lab=TAP14}
C {ipin.sym} -600 -1700 0 0 {name=p16 lab=TAP15}
C {ipin.sym} -600 -1680 0 0 {name=p17 lab=TAP16}
C {ipin.sym} -600 -1660 0 0 {name=p18 lab=TAP17}
C {ipin.sym} -600 -1640 0 0 {name=p19 lab=TAP18}
C {ipin.sym} -600 -1620 0 0 {name=p20 lab=TAP19}
C {ipin.sym} -600 -1600 0 0 {name=p21 lab=TAP20}
C {ipin.sym} -600 -1580 0 0 {name=p22 lab=TAP21}
C {ipin.sym} -600 -1560 0 0 {name=p23 lab=TAP22}
C {ipin.sym} -600 -1540 0 0 {name=p24 lab=TAP23}
C {ipin.sym} -600 -1520 0 0 {name=p25 lab=TAP24}
C {ipin.sym} -600 -1500 0 0 {name=p26 lab=TAP25}
C {ipin.sym} -600 -1480 0 0 {name=p27 lab=TAP26}
C {ipin.sym} -600 -1460 0 0 {name=p28 lab=TAP27}
C {ipin.sym} -600 -1440 0 0 {name=p29 lab=TAP28}
C {ipin.sym} -600 -1420 0 0 {name=p30 lab=TAP29}
C {ipin.sym} -600 -1400 0 0 {name=p31 lab=TAP30}
C {ipin.sym} -600 -1380 0 0 {name=p32 lab=TAP31}
C {ipin.sym} -600 -1300 0 0 {name=p33 lab=TRIM0}
C {ipin.sym} -600 -1280 0 0 {name=p34 lab=TRIM1}
C {ipin.sym} -600 -1260 0 0 {name=p35 lab=TRIM2}
C {ipin.sym} -600 -1240 0 0 {name=p36 lab=TRIM3}
C {ipin.sym} -600 -1220 0 0 {name=p37 lab=TRIM4}
C {opin.sym} -600 -1150 0 0 {name=p38 lab=SENSE}
C {opin.sym} -600 -1130 0 0 {name=p39 lab=REF}
C {iopin.sym} -600 -1110 0 0 {name=p40 lab=VDDL}
C {iopin.sym} -600 -1090 0 0 {name=p41 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1170 0 1 {name=l42 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} -20 -1200 0 0 {name=l43 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 -1230 0 1 {name=l44 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -1200 0 1 {name=l45 sig_type=std_logic lab=VDDL}
T {minimum inverter, drives static gates only} 70 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l46 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} -20 -1100 0 0 {name=l47 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 -1070 0 1 {name=l48 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -1100 0 1 {name=l49 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 250 -1200 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -1170 0 1 {name=l50 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 230 -1200 0 0 {name=l51 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 270 -1230 0 1 {name=l52 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 270 -1200 0 1 {name=l53 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 250 -1100 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -1130 0 1 {name=l54 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 230 -1100 0 0 {name=l55 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 270 -1070 0 1 {name=l56 sig_type=std_logic lab=GND}
C {lab_pin.sym} 270 -1100 0 1 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1200 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -1170 0 1 {name=l58 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 480 -1200 0 0 {name=l59 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 520 -1230 0 1 {name=l60 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 520 -1200 0 1 {name=l61 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1100 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 1 {name=l62 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 480 -1100 0 0 {name=l63 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 520 -1070 0 1 {name=l64 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 -1100 0 1 {name=l65 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 750 -1200 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -1170 0 1 {name=l66 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 730 -1200 0 0 {name=l67 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 770 -1230 0 1 {name=l68 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 770 -1200 0 1 {name=l69 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 750 -1100 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -1130 0 1 {name=l70 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 730 -1100 0 0 {name=l71 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 770 -1070 0 1 {name=l72 sig_type=std_logic lab=GND}
C {lab_pin.sym} 770 -1100 0 1 {name=l73 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1200 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1170 0 1 {name=l74 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 980 -1200 0 0 {name=l75 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1020 -1230 0 1 {name=l76 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1020 -1200 0 1 {name=l77 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1100 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=l78 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 980 -1100 0 0 {name=l79 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1020 -1070 0 1 {name=l80 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 -1100 0 1 {name=l81 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT1_0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l82 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} -20 0 0 0 {name=l83 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 30 0 1 {name=l84 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 20 0 0 1 {name=l85 sig_type=std_logic lab=GND}
T {2/0.15 um: about 0.4 kOhm at VDDL 1.62 V, so five in series and CSEN keep SENSE near 1 ns} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MT1_1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l86 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} -20 100 0 0 {name=l87 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 130 0 1 {name=l88 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 20 100 0 1 {name=l89 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT1_2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l90 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} -20 200 0 0 {name=l91 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 230 0 1 {name=l92 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 20 200 0 1 {name=l93 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT1_3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l94 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} -20 300 0 0 {name=l95 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 330 0 1 {name=l96 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 20 300 0 1 {name=l97 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT1_4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l98 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} -20 400 0 0 {name=l99 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 430 0 1 {name=l100 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 20 400 0 1 {name=l101 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT1_5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l102 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} -20 500 0 0 {name=l103 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 530 0 1 {name=l104 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 20 500 0 1 {name=l105 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT1_6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l106 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} -20 600 0 0 {name=l107 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 630 0 1 {name=l108 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 20 600 0 1 {name=l109 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MT1_7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l110 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} -20 700 0 0 {name=l111 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 730 0 1 {name=l112 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 20 700 0 1 {name=l113 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MT1_8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l114 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} -20 800 0 0 {name=l115 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 830 0 1 {name=l116 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 20 800 0 1 {name=l117 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MT1_9 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l118 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} -20 900 0 0 {name=l119 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 930 0 1 {name=l120 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 20 900 0 1 {name=l121 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MT1_10 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l122 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} -20 1000 0 0 {name=l123 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 1030 0 1 {name=l124 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 20 1000 0 1 {name=l125 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MT1_11 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l126 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} -20 1100 0 0 {name=l127 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1130 0 1 {name=l128 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 20 1100 0 1 {name=l129 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MT1_12 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l130 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} -20 1200 0 0 {name=l131 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 1230 0 1 {name=l132 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 20 1200 0 1 {name=l133 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MT1_13 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l134 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} -20 1300 0 0 {name=l135 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1330 0 1 {name=l136 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 20 1300 0 1 {name=l137 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MT1_14 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l138 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} -20 1400 0 0 {name=l139 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 1430 0 1 {name=l140 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 20 1400 0 1 {name=l141 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MT1_15 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l142 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} -20 1500 0 0 {name=l143 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1530 0 1 {name=l144 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 20 1500 0 1 {name=l145 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MT1_16 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l146 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} -20 1600 0 0 {name=l147 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 1630 0 1 {name=l148 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 20 1600 0 1 {name=l149 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MT1_17 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l150 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} -20 1700 0 0 {name=l151 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1730 0 1 {name=l152 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 20 1700 0 1 {name=l153 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MT1_18 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l154 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} -20 1800 0 0 {name=l155 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 1830 0 1 {name=l156 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 20 1800 0 1 {name=l157 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MT1_19 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l158 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} -20 1900 0 0 {name=l159 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1930 0 1 {name=l160 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 20 1900 0 1 {name=l161 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MT1_20 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l162 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} -20 2000 0 0 {name=l163 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 2030 0 1 {name=l164 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 20 2000 0 1 {name=l165 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MT1_21 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l166 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} -20 2100 0 0 {name=l167 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 2130 0 1 {name=l168 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 20 2100 0 1 {name=l169 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MT1_22 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l170 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} -20 2200 0 0 {name=l171 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 2230 0 1 {name=l172 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 20 2200 0 1 {name=l173 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MT1_23 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l174 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} -20 2300 0 0 {name=l175 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 2330 0 1 {name=l176 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 20 2300 0 1 {name=l177 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MT1_24 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l178 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} -20 2400 0 0 {name=l179 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 2430 0 1 {name=l180 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 20 2400 0 1 {name=l181 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MT1_25 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l182 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} -20 2500 0 0 {name=l183 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 2530 0 1 {name=l184 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 20 2500 0 1 {name=l185 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MT1_26 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l186 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} -20 2600 0 0 {name=l187 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 2630 0 1 {name=l188 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 20 2600 0 1 {name=l189 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MT1_27 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l190 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} -20 2700 0 0 {name=l191 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 2730 0 1 {name=l192 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 20 2700 0 1 {name=l193 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MT1_28 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l194 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} -20 2800 0 0 {name=l195 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 2830 0 1 {name=l196 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 20 2800 0 1 {name=l197 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MT1_29 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l198 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} -20 2900 0 0 {name=l199 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 2930 0 1 {name=l200 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 20 2900 0 1 {name=l201 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MT1_30 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l202 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} -20 3000 0 0 {name=l203 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 20 3030 0 1 {name=l204 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 20 3000 0 1 {name=l205 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MT1_31 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l206 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} -20 3100 0 0 {name=l207 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 3130 0 1 {name=l208 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 20 3100 0 1 {name=l209 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT2_0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l210 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 280 0 0 0 {name=l211 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 30 0 1 {name=l212 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 320 0 0 1 {name=l213 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MT2_1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l214 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 280 100 0 0 {name=l215 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 130 0 1 {name=l216 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 320 100 0 1 {name=l217 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MT2_2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l218 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 280 200 0 0 {name=l219 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 230 0 1 {name=l220 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 320 200 0 1 {name=l221 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT2_3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l222 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 280 300 0 0 {name=l223 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 330 0 1 {name=l224 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 320 300 0 1 {name=l225 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MT2_4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l226 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 280 400 0 0 {name=l227 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 430 0 1 {name=l228 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 320 400 0 1 {name=l229 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MT2_5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l230 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 280 500 0 0 {name=l231 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 530 0 1 {name=l232 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 320 500 0 1 {name=l233 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MT2_6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l234 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 280 600 0 0 {name=l235 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 630 0 1 {name=l236 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 320 600 0 1 {name=l237 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MT2_7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l238 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 280 700 0 0 {name=l239 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 730 0 1 {name=l240 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 320 700 0 1 {name=l241 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MT2_8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l242 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 280 800 0 0 {name=l243 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 830 0 1 {name=l244 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 320 800 0 1 {name=l245 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MT2_9 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l246 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 280 900 0 0 {name=l247 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 930 0 1 {name=l248 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 320 900 0 1 {name=l249 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MT2_10 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l250 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 280 1000 0 0 {name=l251 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 1030 0 1 {name=l252 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 320 1000 0 1 {name=l253 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MT2_11 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l254 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 280 1100 0 0 {name=l255 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 1130 0 1 {name=l256 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 320 1100 0 1 {name=l257 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MT2_12 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l258 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 280 1200 0 0 {name=l259 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 1230 0 1 {name=l260 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 320 1200 0 1 {name=l261 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MT2_13 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l262 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 280 1300 0 0 {name=l263 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 1330 0 1 {name=l264 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 320 1300 0 1 {name=l265 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MT2_14 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l266 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 280 1400 0 0 {name=l267 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 320 1430 0 1 {name=l268 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 320 1400 0 1 {name=l269 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MT2_15 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l270 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 280 1500 0 0 {name=l271 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 1530 0 1 {name=l272 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 320 1500 0 1 {name=l273 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT3_0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l274 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 580 0 0 0 {name=l275 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 30 0 1 {name=l276 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 620 0 0 1 {name=l277 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MT3_1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l278 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 580 100 0 0 {name=l279 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 130 0 1 {name=l280 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 620 100 0 1 {name=l281 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MT3_2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l282 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 580 200 0 0 {name=l283 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 230 0 1 {name=l284 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 620 200 0 1 {name=l285 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT3_3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l286 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 580 300 0 0 {name=l287 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 330 0 1 {name=l288 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 620 300 0 1 {name=l289 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MT3_4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l290 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 580 400 0 0 {name=l291 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 430 0 1 {name=l292 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 620 400 0 1 {name=l293 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MT3_5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l294 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 580 500 0 0 {name=l295 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 530 0 1 {name=l296 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 620 500 0 1 {name=l297 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MT3_6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l298 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 580 600 0 0 {name=l299 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 630 0 1 {name=l300 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 620 600 0 1 {name=l301 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MT3_7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l302 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 580 700 0 0 {name=l303 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 730 0 1 {name=l304 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 620 700 0 1 {name=l305 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT4_0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l306 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 880 0 0 0 {name=l307 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 920 30 0 1 {name=l308 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 920 0 0 1 {name=l309 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MT4_1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l310 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 880 100 0 0 {name=l311 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 130 0 1 {name=l312 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 920 100 0 1 {name=l313 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MT4_2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l314 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 880 200 0 0 {name=l315 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 920 230 0 1 {name=l316 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 920 200 0 1 {name=l317 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MT4_3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l318 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 880 300 0 0 {name=l319 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 330 0 1 {name=l320 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 920 300 0 1 {name=l321 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT5_0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l322 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 1180 0 0 0 {name=l323 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 1220 30 0 1 {name=l324 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1220 0 0 1 {name=l325 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MT5_1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l326 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 1180 100 0 0 {name=l327 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1220 130 0 1 {name=l328 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1220 100 0 1 {name=l329 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RREP W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l330 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1800 30 0 1 {name=l331 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 0 0 0 {name=l332 sig_type=std_logic lab=GND}
T {one 635 Ohm step: the source resistance of a tap one code from TAP16} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MR1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l333 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1780 150 0 0 {name=l334 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1820 180 0 1 {name=l335 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 1820 150 0 1 {name=l336 sig_type=std_logic lab=GND}
T {same device and gate drive as a selected pass gate} 1870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MD1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l337 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2180 150 0 0 {name=l338 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 180 0 1 {name=l339 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 2220 150 0 1 {name=l340 sig_type=std_logic lab=GND}
T {off sibling of the tree at this node} 2270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MR2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l341 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 1780 250 0 0 {name=l342 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1820 280 0 1 {name=l343 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 1820 250 0 1 {name=l344 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MD2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l345 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2180 250 0 0 {name=l346 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 280 0 1 {name=l347 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 2220 250 0 1 {name=l348 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=MR3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l349 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 1780 350 0 0 {name=l350 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1820 380 0 1 {name=l351 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 1820 350 0 1 {name=l352 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MD3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 320 0 1 {name=l353 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2180 350 0 0 {name=l354 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 380 0 1 {name=l355 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 2220 350 0 1 {name=l356 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MR4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l357 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 1780 450 0 0 {name=l358 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1820 480 0 1 {name=l359 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 1820 450 0 1 {name=l360 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=MD4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=l361 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2180 450 0 0 {name=l362 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 480 0 1 {name=l363 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 2220 450 0 1 {name=l364 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MR5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l365 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 1780 550 0 0 {name=l366 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1820 580 0 1 {name=l367 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1820 550 0 1 {name=l368 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2200 550 0 0 {name=MD5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l369 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2180 550 0 0 {name=l370 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 580 0 1 {name=l371 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2220 550 0 1 {name=l372 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPB L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l373 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2580 0 0 0 {name=l374 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -30 0 1 {name=l375 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2620 0 0 1 {name=l376 sig_type=std_logic lab=VDDL}
T {0.5/20 um: about 0.4 uA of bias; 0.42 um fails the ss model check} 2670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 120 0 0 {name=MNB L=1 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 90 0 1 {name=l377 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2580 120 0 0 {name=l378 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2620 150 0 1 {name=l379 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 120 0 1 {name=l380 sig_type=std_logic lab=GND}
T {120/1 um: sets VB about 50 mV further below threshold than a 30/1 um diode (about 5 nA/um), so that the clamps conduct less at 0 V} 2670 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MCS L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l381 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2580 300 0 0 {name=l382 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2620 330 0 1 {name=l383 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2620 300 0 1 {name=l384 sig_type=std_logic lab=GND}
T {12/1 um: holds SENSE above -0.3 V for a VREF fall of 1 us or longer (-0.25 V at slow, -0.27 V at fast). Its conductance at 0 V loads the tap, so SENSE moves by 0.135 of VNEG at tt instead of 0.168.} 2670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 420 0 0 {name=MCR L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l385 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2580 420 0 0 {name=l386 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2620 450 0 1 {name=l387 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2620 420 0 1 {name=l388 sig_type=std_logic lab=GND}
T {copy of MCS so that REF carries the same load} 2670 410 0 0 0.2 0.2 {}
T {The clamp sits on SENSE, which is at 0 V at every code's trip point. On a tap it would load the string at the other codes.} 2500 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CSEN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l389 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 3200 30 0 1 {name=l390 sig_type=std_logic lab=GND}
T {MIM on SENSE: the comparator's kick is common-mode and small only while it is much larger than the input gate} 3270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=CREF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l391 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3200 230 0 1 {name=l392 sig_type=std_logic lab=GND}
T {matched to CSEN} 3270 190 0 0 0.2 0.2 {}
