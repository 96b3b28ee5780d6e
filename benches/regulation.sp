* drawdownpump regulation from a precharged state
* ----------------------------------------------------------------------------
* regulation.sp   mean, ripple and efficiency at a resistive load
* ----------------------------------------------------------------------------

.include harness.spice
.include ../build/benches/saves.spice
.save i(vvddh) i(vvddl) i(vload) v(clk) v(en) v(vneg) v(xdut.ckg)

Vload   vneg  load  0
Rload   load  0  {rload}

* The figures need two whole PFM periods after the second firing. A period
* lasted 0.58 us at tt and 0.80 us at fast at 0.1 mA, and a few clock
* cycles at 1 mA.
* Print step, which also caps the time step (run_step)
.param tran_step = 50p
.csparam run_step = {tran_step}
.csparam run_stop = {rload > 30k ? 2.7u : 0.6u}

* Regulation levels, t1 state of every stage (PB and AB high). VNEG starts
* near the trip, so that the first firing comes within 0.2 us.
.ic v(vneg)=-5.95 v(xdut.xcore.x1)=-2.0 v(xdut.xcore.x2)=-4.0
.ic v(xdut.xcore.s1_n1)=-2 v(xdut.xcore.s1_n2)=0 v(xdut.xcore.s1_g1)=-2 v(xdut.xcore.s1_g2)=2.5
+ v(xdut.xcore.s1_bo1)=-2 v(xdut.xcore.s1_bo2)=-2 v(xdut.xcore.s1_bi1)=-2 v(xdut.xcore.s1_bi2)=0
+ v(xdut.xcore.s1_bc1)=-2 v(xdut.xcore.s1_bc2)=0
.ic v(xdut.xcore.s2_n1)=-4 v(xdut.xcore.s2_n2)=-2 v(xdut.xcore.s2_g1)=-4 v(xdut.xcore.s2_g2)=0.5
+ v(xdut.xcore.s2_bo1)=-4 v(xdut.xcore.s2_bo2)=-4 v(xdut.xcore.s2_bi1)=-4 v(xdut.xcore.s2_bi2)=-2
+ v(xdut.xcore.s2_bc1)=-4 v(xdut.xcore.s2_bc2)=-2
.ic v(xdut.xcore.s3_n1)=-6 v(xdut.xcore.s3_n2)=-4 v(xdut.xcore.s3_g1)=-6 v(xdut.xcore.s3_g2)=-1.5
+ v(xdut.xcore.s3_bo1)=-6 v(xdut.xcore.s3_bo2)=-6 v(xdut.xcore.s3_bi1)=-6 v(xdut.xcore.s3_bi2)=-4
+ v(xdut.xcore.s3_bc1)=-6 v(xdut.xcore.s3_bc2)=-4

.control
set num_threads=1
* The print step also caps the time step. At 200 ps the StrongARM's decision
* came out late by about 20 mV at SENSE and the ripple read 292 mV where
* 50 ps gave 167 mV (tt, code 16), so this deck keeps 50 ps. The figures
* come from benches/post.tcl over whole PFM periods.
tran $&run_step $&run_stop
write wave.raw
.endc
