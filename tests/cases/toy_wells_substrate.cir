* toy_wells_substrate.cir   the two well NMOS and one in the substrate
* Parsed only, never simulated.

XM1 d1 g1 s1 b1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XM2 d2 g2 s2 b2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XM3 d3 g3 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XD1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=14
XD2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=14
XD3 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=28
.control
tran 1n 4n
.endc
.end
