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
* The print step also caps the time step; 50 ps as in the regulation deck,
* whose comparator decisions came out late at 200 ps. VNEG settled 0.85 us
* after enable at tt (200 ps run), so the deck ends at 2.5 us and reads the
* final value over its last 0.5 us.
tran 50p 2.5u

* Settling
meas tran t_enable_edge when v(en)=0.8 rise=1
meas tran vneg_before avg v(vneg) from=1.5u to=2u
meas tran vneg_final avg v(vneg) from=2u to=2.5u
let settle_level = 0.98 * vneg_final
meas tran t_settled when v(vneg)=$&settle_level fall=1

* The figures are printed only when VNEG has stopped moving: the last two
* windows within 0.5 % of each other. Otherwise the rows find no figure and
* fail.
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
