* drawdownpump start-up from enable at 1 mA
* ----------------------------------------------------------------------------
* startup.sp   all nodes at 0 V, EN rises, VNEG settles
* ----------------------------------------------------------------------------

.include harness.spice
.include ../build/benches/saves.spice
.save i(vvddh) i(vvddl) i(vload) v(clk) v(en) v(vneg) v(xdut.ckg)

Vload   vneg  load  0
Rload   load  0  {rload}

* Print step, which also caps the time step (run_step)
.param tran_step = 100p
.csparam run_step = {tran_step}

.control
set num_threads=1
* The print step also caps the time step. At 100 ps the regulation deck at tt
* gave the mean, efficiency, stress and backward charge within 1.5 % of a
* 50 ps run in 70 % of the time, but 33 % more ripple. This deck reads no
* ripple, so it runs at 100 ps to stay inside the run-time limit at slow.
* The figures come from benches/post.tcl.
tran $&run_step 2.0u
write wave.raw
.endc
