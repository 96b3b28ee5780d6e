* toy_wells_npn.cir   the two NMOS with their wells given by vertical NPNs
* Parsed only, never simulated.

XM1 d1 g1 s1 b1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XM2 d2 g2 s2 b2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XQ1 dnw b1 s1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=3
XQ2 dnw b2 d2 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=3
XD3 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=28
.control
tran 1n 4n
.endc
.end
