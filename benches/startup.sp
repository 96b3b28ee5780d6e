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

* The stop follows VDDH, quadratic through 3.0, 3.3 and 3.6 V (slow, tt and
* fast).
.param weight_slow    = {(vdd - 3.3) * (vdd - 3.6) / 0.18}
.param weight_typical = {(vdd - 3.0) * (vdd - 3.6) / -0.09}
.param weight_fast    = {(vdd - 3.0) * (vdd - 3.3) / 0.18}
.csparam run_stop = {weight_slow * 1.8u + weight_typical * 1.8u + weight_fast * 2.0u}

.control
set num_threads=1
* The print step also caps the time step. At 100 ps the regulation deck at tt
* gave the mean, efficiency, stress and backward charge within 1.5 % of a
* 50 ps run in 70 % of the time, but 33 % more ripple. This deck reads no
* ripple, so it runs at 100 ps to stay inside the run-time limit at slow.
* The figures come from benches/post.tcl.
*
* Start-up time is the last exit of the one-period average from the band
* around the mean of the last 350 ns, so only exits before the stop count.
* Both final windows need whole PFM periods. At slow the pump runs every
* period until 1.21 us, and two windows of 400 ns held none between 1.0
* and 1.4 us, while 350 ns read 1.105 us and -0.52 % (CI waveform of
* 2026-12-21); at tt and fast the two lengths read the same figures. A run
* of 1.3 us at tt had no whole period in the window before the final one.
tran $&run_step $&run_stop
write wave.raw
.endc
