* toy_regulation.cir   reservoir of 400 pF for the VNEG measurement tests
* Parsed only, never simulated.

XCR vneg 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2000 m=2000
Rload vneg 0 6k
.control
tran 0.25n 2u
.endc
.end
