* drawdownpump start-up from enable at 1 mA
* ----------------------------------------------------------------------------
* startup.sp   all nodes at 0 V, EN rises, VNEG settles
* ----------------------------------------------------------------------------

.include harness.spice
.include ../build/benches/saves.spice
.save i(vvddh) i(vvddl) i(vload) v(clk) v(en) v(vneg) v(xdut.ckg)

Vload   vneg  load  0
Rload   load  0  {rload}

.control
set num_threads=1
* The print step also caps the time step. At 100 ps the regulation deck at tt
* gave the mean, efficiency, stress and backward charge within 1.5 % of a
* 50 ps run in 70 % of the time, but 33 % more ripple. This deck reads no
* ripple, so it runs at 100 ps to stay inside the run-time limit at slow.
tran 100p 2.5u

* Settling
meas tran t_enable_edge when v(en)=0.8 rise=1
meas tran vneg_before avg v(vneg) from=1.7u to=2.1u
meas tran vneg_final avg v(vneg) from=2.1u to=2.5u
let settle_level = 0.98 * vneg_final
meas tran t_settled when v(vneg)=$&settle_level fall=1

* The figures are printed only when VNEG has stopped moving, with the last
* two windows within 0.5 % of each other. Otherwise the rows find no figure
* and fail.
let drift = abs(vneg_final - vneg_before) / abs(vneg_final)
if drift < 0.005
  let startup_us = (t_settled - t_enable_edge) * 1e6
  let vneg_error_pct = 100 * (vneg_final / -6.0 - 1)
  echo "startup_us = $&startup_us"
  echo "vneg_error_pct = $&vneg_error_pct"
else
  echo "startup: VNEG still moving at the end of the deck, drift $&drift"
end

write wave.raw
.endc
