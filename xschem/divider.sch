v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch   res_high_po string from VREF to VNEG with taps} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VNEG}
C {opin.sym} -250 -700 0 0 {name=p3 lab=TAP0}
C {opin.sym} -250 -680 0 0 {name=p4 lab=TAP1}
C {opin.sym} -250 -660 0 0 {name=p5 lab=TAP2}
C {opin.sym} -250 -640 0 0 {name=p6 lab=TAP3}
C {opin.sym} -250 -620 0 0 {name=p7 lab=TAP4}
C {opin.sym} -250 -600 0 0 {name=p8 lab=TAP5}
C {opin.sym} -250 -580 0 0 {name=p9 lab=TAP6}
C {opin.sym} -250 -560 0 0 {name=p10 lab=TAP7}
C {opin.sym} -250 -540 0 0 {name=p11 lab=TAP8}
C {opin.sym} -250 -520 0 0 {name=p12 lab=TAP9}
C {opin.sym} -250 -500 0 0 {name=p13 lab=TAP10}
C {opin.sym} -250 -480 0 0 {name=p14 lab=TAP11}
C {opin.sym} -250 -460 0 0 {name=p15 lab=TAP12}
C {opin.sym} -250 -440 0 0 {name=p16 lab=TAP13}
C {opin.sym} -250 -420 0 0 {name=p17 lab=TAP14}
C {opin.sym} -250 -400 0 0 {name=p18 lab=TAP15}
C {opin.sym} -250 -380 0 0 {name=p19 lab=TAP16}
C {opin.sym} -250 -360 0 0 {name=p20 lab=TAP17}
C {opin.sym} -250 -340 0 0 {name=p21 lab=TAP18}
C {opin.sym} -250 -320 0 0 {name=p22 lab=TAP19}
C {opin.sym} -250 -300 0 0 {name=p23 lab=TAP20}
C {opin.sym} -250 -280 0 0 {name=p24 lab=TAP21}
C {opin.sym} -250 -260 0 0 {name=p25 lab=TAP22}
C {opin.sym} -250 -240 0 0 {name=p26 lab=TAP23}
C {opin.sym} -250 -220 0 0 {name=p27 lab=TAP24}
C {opin.sym} -250 -200 0 0 {name=p28 lab=TAP25}
C {opin.sym} -250 -180 0 0 {name=p29 lab=TAP26}
C {opin.sym} -250 -160 0 0 {name=p30 lab=TAP27}
C {opin.sym} -250 -140 0 0 {name=p31 lab=TAP28}
C {opin.sym} -250 -120 0 0 {name=p32 lab=TAP29}
C {opin.sym} -250 -100 0 0 {name=p33 lab=TAP30}
C {opin.sym} -250 -80 0 0 {name=p34 lab=TAP31}
C {iopin.sym} -400 -60 0 0 {name=p35 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RL1 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l36 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} 0 30 0 1 {name=l37 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=GND}
T {32 x 18.45 kOhm with TAP0..TAP16 makes 600 kOhm below TAP16; one unit length so that head and body share the same ratio above and below} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RL2 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l39 sig_type=std_logic lab=LOW2}
C {lab_pin.sym} 0 -70 0 1 {name=l40 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} -20 -100 0 0 {name=l41 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RL3 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l42 sig_type=std_logic lab=LOW3}
C {lab_pin.sym} 0 -170 0 1 {name=l43 sig_type=std_logic lab=LOW2}
C {lab_pin.sym} -20 -200 0 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RL4 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l45 sig_type=std_logic lab=LOW4}
C {lab_pin.sym} 0 -270 0 1 {name=l46 sig_type=std_logic lab=LOW3}
C {lab_pin.sym} -20 -300 0 0 {name=l47 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RL5 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l48 sig_type=std_logic lab=LOW5}
C {lab_pin.sym} 0 -370 0 1 {name=l49 sig_type=std_logic lab=LOW4}
C {lab_pin.sym} -20 -400 0 0 {name=l50 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RL6 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l51 sig_type=std_logic lab=LOW6}
C {lab_pin.sym} 0 -470 0 1 {name=l52 sig_type=std_logic lab=LOW5}
C {lab_pin.sym} -20 -500 0 0 {name=l53 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RL7 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l54 sig_type=std_logic lab=LOW7}
C {lab_pin.sym} 0 -570 0 1 {name=l55 sig_type=std_logic lab=LOW6}
C {lab_pin.sym} -20 -600 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RL8 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l57 sig_type=std_logic lab=LOW8}
C {lab_pin.sym} 0 -670 0 1 {name=l58 sig_type=std_logic lab=LOW7}
C {lab_pin.sym} -20 -700 0 0 {name=l59 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RL9 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l60 sig_type=std_logic lab=LOW9}
C {lab_pin.sym} 200 30 0 1 {name=l61 sig_type=std_logic lab=LOW8}
C {lab_pin.sym} 180 0 0 0 {name=l62 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RL10 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l63 sig_type=std_logic lab=LOW10}
C {lab_pin.sym} 200 -70 0 1 {name=l64 sig_type=std_logic lab=LOW9}
C {lab_pin.sym} 180 -100 0 0 {name=l65 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RL11 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l66 sig_type=std_logic lab=LOW11}
C {lab_pin.sym} 200 -170 0 1 {name=l67 sig_type=std_logic lab=LOW10}
C {lab_pin.sym} 180 -200 0 0 {name=l68 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RL12 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l69 sig_type=std_logic lab=LOW12}
C {lab_pin.sym} 200 -270 0 1 {name=l70 sig_type=std_logic lab=LOW11}
C {lab_pin.sym} 180 -300 0 0 {name=l71 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RL13 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l72 sig_type=std_logic lab=LOW13}
C {lab_pin.sym} 200 -370 0 1 {name=l73 sig_type=std_logic lab=LOW12}
C {lab_pin.sym} 180 -400 0 0 {name=l74 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RL14 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 1 {name=l75 sig_type=std_logic lab=LOW14}
C {lab_pin.sym} 200 -470 0 1 {name=l76 sig_type=std_logic lab=LOW13}
C {lab_pin.sym} 180 -500 0 0 {name=l77 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=RL15 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l78 sig_type=std_logic lab=LOW15}
C {lab_pin.sym} 200 -570 0 1 {name=l79 sig_type=std_logic lab=LOW14}
C {lab_pin.sym} 180 -600 0 0 {name=l80 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RL16 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -730 0 1 {name=l81 sig_type=std_logic lab=LOW16}
C {lab_pin.sym} 200 -670 0 1 {name=l82 sig_type=std_logic lab=LOW15}
C {lab_pin.sym} 180 -700 0 0 {name=l83 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RL17 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l84 sig_type=std_logic lab=LOW17}
C {lab_pin.sym} 400 30 0 1 {name=l85 sig_type=std_logic lab=LOW16}
C {lab_pin.sym} 380 0 0 0 {name=l86 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RL18 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l87 sig_type=std_logic lab=LOW18}
C {lab_pin.sym} 400 -70 0 1 {name=l88 sig_type=std_logic lab=LOW17}
C {lab_pin.sym} 380 -100 0 0 {name=l89 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RL19 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l90 sig_type=std_logic lab=LOW19}
C {lab_pin.sym} 400 -170 0 1 {name=l91 sig_type=std_logic lab=LOW18}
C {lab_pin.sym} 380 -200 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RL20 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l93 sig_type=std_logic lab=LOW20}
C {lab_pin.sym} 400 -270 0 1 {name=l94 sig_type=std_logic lab=LOW19}
C {lab_pin.sym} 380 -300 0 0 {name=l95 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RL21 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 1 {name=l96 sig_type=std_logic lab=LOW21}
C {lab_pin.sym} 400 -370 0 1 {name=l97 sig_type=std_logic lab=LOW20}
C {lab_pin.sym} 380 -400 0 0 {name=l98 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=RL22 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 1 {name=l99 sig_type=std_logic lab=LOW22}
C {lab_pin.sym} 400 -470 0 1 {name=l100 sig_type=std_logic lab=LOW21}
C {lab_pin.sym} 380 -500 0 0 {name=l101 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=RL23 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -630 0 1 {name=l102 sig_type=std_logic lab=LOW23}
C {lab_pin.sym} 400 -570 0 1 {name=l103 sig_type=std_logic lab=LOW22}
C {lab_pin.sym} 380 -600 0 0 {name=l104 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RL24 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -730 0 1 {name=l105 sig_type=std_logic lab=LOW24}
C {lab_pin.sym} 400 -670 0 1 {name=l106 sig_type=std_logic lab=LOW23}
C {lab_pin.sym} 380 -700 0 0 {name=l107 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RL25 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l108 sig_type=std_logic lab=LOW25}
C {lab_pin.sym} 600 30 0 1 {name=l109 sig_type=std_logic lab=LOW24}
C {lab_pin.sym} 580 0 0 0 {name=l110 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RL26 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 1 {name=l111 sig_type=std_logic lab=LOW26}
C {lab_pin.sym} 600 -70 0 1 {name=l112 sig_type=std_logic lab=LOW25}
C {lab_pin.sym} 580 -100 0 0 {name=l113 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RL27 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l114 sig_type=std_logic lab=LOW27}
C {lab_pin.sym} 600 -170 0 1 {name=l115 sig_type=std_logic lab=LOW26}
C {lab_pin.sym} 580 -200 0 0 {name=l116 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RL28 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l117 sig_type=std_logic lab=LOW28}
C {lab_pin.sym} 600 -270 0 1 {name=l118 sig_type=std_logic lab=LOW27}
C {lab_pin.sym} 580 -300 0 0 {name=l119 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RL29 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -430 0 1 {name=l120 sig_type=std_logic lab=LOW29}
C {lab_pin.sym} 600 -370 0 1 {name=l121 sig_type=std_logic lab=LOW28}
C {lab_pin.sym} 580 -400 0 0 {name=l122 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RL30 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -530 0 1 {name=l123 sig_type=std_logic lab=LOW30}
C {lab_pin.sym} 600 -470 0 1 {name=l124 sig_type=std_logic lab=LOW29}
C {lab_pin.sym} 580 -500 0 0 {name=l125 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=RL31 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 1 {name=l126 sig_type=std_logic lab=LOW31}
C {lab_pin.sym} 600 -570 0 1 {name=l127 sig_type=std_logic lab=LOW30}
C {lab_pin.sym} 580 -600 0 0 {name=l128 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=RL32 W=1.41 L=78.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -730 0 1 {name=l129 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 600 -670 0 1 {name=l130 sig_type=std_logic lab=LOW31}
C {lab_pin.sym} 580 -700 0 0 {name=l131 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RS1 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l132 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1000 30 0 1 {name=l133 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 980 0 0 0 {name=l134 sig_type=std_logic lab=GND}
T {635 Ohm per code: 16 steps below and 15 above TAP16 give -9.4 % and +10.3 %. At 570 Ohm (-8.5 %) a comparator offset of -9.5 mV, one sample in a mismatch run of 20, left the low end at -7.6 %.} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RS2 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l135 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1000 -70 0 1 {name=l136 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 980 -100 0 0 {name=l137 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RS3 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l138 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1000 -170 0 1 {name=l139 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 980 -200 0 0 {name=l140 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=RS4 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l141 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1000 -270 0 1 {name=l142 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 980 -300 0 0 {name=l143 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RS5 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l144 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1000 -370 0 1 {name=l145 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 980 -400 0 0 {name=l146 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=RS6 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l147 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1000 -470 0 1 {name=l148 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 980 -500 0 0 {name=l149 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -600 0 0 {name=RS7 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -630 0 1 {name=l150 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1000 -570 0 1 {name=l151 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 980 -600 0 0 {name=l152 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1000 -700 0 0 {name=RS8 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -730 0 1 {name=l153 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 1000 -670 0 1 {name=l154 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 980 -700 0 0 {name=l155 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RS9 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l156 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 1200 30 0 1 {name=l157 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 1180 0 0 0 {name=l158 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RS10 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l159 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1200 -70 0 1 {name=l160 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 1180 -100 0 0 {name=l161 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=RS11 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l162 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 1200 -170 0 1 {name=l163 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1180 -200 0 0 {name=l164 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RS12 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l165 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 1200 -270 0 1 {name=l166 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 1180 -300 0 0 {name=l167 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RS13 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -430 0 1 {name=l168 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 1200 -370 0 1 {name=l169 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 1180 -400 0 0 {name=l170 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=RS14 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l171 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1200 -470 0 1 {name=l172 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 1180 -500 0 0 {name=l173 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -600 0 0 {name=RS15 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -630 0 1 {name=l174 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 1200 -570 0 1 {name=l175 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1180 -600 0 0 {name=l176 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=RS16 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -730 0 1 {name=l177 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 1200 -670 0 1 {name=l178 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 1180 -700 0 0 {name=l179 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RS17 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l180 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 1400 30 0 1 {name=l181 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 1380 0 0 0 {name=l182 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RS18 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l183 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 1400 -70 0 1 {name=l184 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 1380 -100 0 0 {name=l185 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RS19 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l186 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 1400 -170 0 1 {name=l187 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 1380 -200 0 0 {name=l188 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=RS20 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l189 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 1400 -270 0 1 {name=l190 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 1380 -300 0 0 {name=l191 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RS21 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l192 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 1400 -370 0 1 {name=l193 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 1380 -400 0 0 {name=l194 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=RS22 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -530 0 1 {name=l195 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 1400 -470 0 1 {name=l196 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 1380 -500 0 0 {name=l197 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=RS23 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 1 {name=l198 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 1400 -570 0 1 {name=l199 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 1380 -600 0 0 {name=l200 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 -700 0 0 {name=RS24 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -730 0 1 {name=l201 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 1400 -670 0 1 {name=l202 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 1380 -700 0 0 {name=l203 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RS25 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l204 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 1600 30 0 1 {name=l205 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 1580 0 0 0 {name=l206 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RS26 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l207 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 1600 -70 0 1 {name=l208 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 1580 -100 0 0 {name=l209 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=RS27 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l210 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 1600 -170 0 1 {name=l211 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 1580 -200 0 0 {name=l212 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=RS28 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l213 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 1600 -270 0 1 {name=l214 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 1580 -300 0 0 {name=l215 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=RS29 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -430 0 1 {name=l216 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 1600 -370 0 1 {name=l217 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 1580 -400 0 0 {name=l218 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -500 0 0 {name=RS30 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -530 0 1 {name=l219 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 1600 -470 0 1 {name=l220 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 1580 -500 0 0 {name=l221 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=RS31 W=1.41 L=1.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -630 0 1 {name=l222 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 1600 -570 0 1 {name=l223 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 1580 -600 0 0 {name=l224 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RU1 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l225 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 2000 30 0 1 {name=l226 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 1980 0 0 0 {name=l227 sig_type=std_logic lab=GND}
T {6 x 18.43 kOhm makes 120 kOhm above TAP16, so TAP16 sits at 0 V with VNEG at -6.0 V} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -100 0 0 {name=RU2 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l228 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 2000 -70 0 1 {name=l229 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 1980 -100 0 0 {name=l230 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 -200 0 0 {name=RU3 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -230 0 1 {name=l231 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 2000 -170 0 1 {name=l232 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 1980 -200 0 0 {name=l233 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=RU4 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 1 {name=l234 sig_type=std_logic lab=UP4}
C {lab_pin.sym} 2000 -270 0 1 {name=l235 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 1980 -300 0 0 {name=l236 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RU5 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l237 sig_type=std_logic lab=UP5}
C {lab_pin.sym} 2000 -370 0 1 {name=l238 sig_type=std_logic lab=UP4}
C {lab_pin.sym} 1980 -400 0 0 {name=l239 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 -500 0 0 {name=RU6 W=1.41 L=78.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -530 0 1 {name=l240 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 -470 0 1 {name=l241 sig_type=std_logic lab=UP5}
C {lab_pin.sym} 1980 -500 0 0 {name=l242 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CL0 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l243 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 2600 30 0 1 {name=l244 sig_type=std_logic lab=VNEG}
T {0.44 pF from VNEG to anchor TAP0. Each lower MIM is 11 % above the resistance ratio to make up for the string's own capacitance to substrate. At the plain ratio a start-up ramp left the tap 50 mV off, settling over 2 us.} 2670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -150 0 0 {name=CU0 model=cap_mim_m3_1 W=30.25 L=30.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -180 0 1 {name=l245 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 -120 0 1 {name=l246 sig_type=std_logic lab=TAP0}
T {upper MIM sized from the tap's resistance ratio below/above} 2670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -400 0 0 {name=CL8 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 1 {name=l247 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 2600 -370 0 1 {name=l248 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -550 0 0 {name=CU8 model=cap_mim_m3_1 W=30.92 L=30.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -580 0 1 {name=l249 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 -520 0 1 {name=l250 sig_type=std_logic lab=TAP8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -800 0 0 {name=CL16 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -830 0 1 {name=l251 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 2600 -770 0 1 {name=l252 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -950 0 0 {name=CU16 model=cap_mim_m3_1 W=31.62 L=31.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -980 0 1 {name=l253 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 -920 0 1 {name=l254 sig_type=std_logic lab=TAP16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1200 0 0 {name=CL24 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1230 0 1 {name=l255 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 2600 -1170 0 1 {name=l256 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1350 0 0 {name=CU24 model=cap_mim_m3_1 W=32.36 L=32.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1380 0 1 {name=l257 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 -1320 0 1 {name=l258 sig_type=std_logic lab=TAP24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1600 0 0 {name=CL31 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1630 0 1 {name=l259 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 2600 -1570 0 1 {name=l260 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1750 0 0 {name=CU31 model=cap_mim_m3_1 W=33.04 L=33.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1780 0 1 {name=l261 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2600 -1720 0 1 {name=l262 sig_type=std_logic lab=TAP31}
T {Every anchor pair matches its own tap's ratio, the string's capacitance to substrate included, so each resistor carries its DC share of a VNEG step at once. Anchors every 8 taps keep any tap within 1.1 kOhm of one at high frequency.} 2500 300 0 0 0.25 0.25 {}
