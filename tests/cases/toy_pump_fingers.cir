* toy_pump_fingers.cir   the toy pump with each main switch in two fingers
* Parsed only, never simulated. Stage 2 draws two switches with drain and
* source the other way round, so that the drain orientation is exercised.
* Every main switch has a vertical NPN on each n+ terminal. The second
* finger of each switch has drain and source the other way round.

.subckt toy_stage vin vout n1 n2 g1 g2 pa pb aa ab dnw
XM2A vout n2 n1 bo1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM2B n1 n2 vout bo1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM1A vout n1 n2 bo2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM1B n2 n1 vout bo2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM5A n1 g1 vin bi1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM5B vin g1 n1 bi1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM4A n2 g2 vin bi2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM4B vin g2 n2 bi2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM3 g1 vin n1 bc1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=45 nf=3
XM6 g2 vin n2 bc2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=45 nf=3
XCP1 n1 pa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCP2 n2 pb sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCA1 g1 aa sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
XCA2 g2 ab sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
XD1 bo1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD2 bo2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD3 bi1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD4 bi2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD5 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
XQ2A dnw bo1 n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ2B dnw bo1 vout 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ1A dnw bo2 n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ1B dnw bo2 vout 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ5A dnw bi1 n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ5B dnw bi1 vin 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ4A dnw bi2 n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ4B dnw bi2 vin 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
.ends

.subckt toy_stage_turned vin vout n1 n2 g1 g2 pa pb aa ab dnw
XM2A n1 n2 vout bo1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM2B vout n2 n1 bo1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM1A vout n1 n2 bo2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM1B n2 n1 vout bo2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM5A vin g1 n1 bi1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM5B n1 g1 vin bi1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM4A n2 g2 vin bi2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM4B vin g2 n2 bi2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=150 nf=10
XM3 g1 vin n1 bc1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=45 nf=3
XM6 g2 vin n2 bc2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=45 nf=3
XCP1 pa n1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCP2 pb n2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCA1 g1 aa sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
XCA2 g2 ab sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
XD1 bo1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD2 bo2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD3 bi1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD4 bi2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
XD5 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
XQ2A dnw bo1 n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ2B dnw bo1 vout 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ1A dnw bo2 n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ1B dnw bo2 vout 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ5A dnw bi1 n1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ5B dnw bi1 vin 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ4A dnw bi2 n2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
XQ4B dnw bi2 vin 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=20
.ends

Xs1 0 x1 s1n1 s1n2 s1g1 s1g2 pa pb aa ab vddh toy_stage
Xs2 x1 x2 s2n1 s2n2 s2g1 s2g2 pa pb aa ab vddh toy_stage_turned
Xs3 x2 vneg s3n1 s3n2 s3g1 s3g2 pa pb aa ab vddh toy_stage
XCH1 x1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCH2 0 x2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
XCR vneg 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110
.control
tran 0.25n 150n
.endc
.end
