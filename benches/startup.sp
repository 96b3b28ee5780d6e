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
tran 50p 4u

* Settling
meas tran t_enable_edge when v(en)=0.8 rise=1
meas tran vneg_final avg v(vneg) from=3.5u to=4u
let settle_level = 0.98 * vneg_final
meas tran t_settled when v(vneg)=$&settle_level fall=1

let startup_us = (t_settled - t_enable_edge) * 1e6
let vneg_error_pct = 100 * (vneg_final / -6.0 - 1)
echo "startup_us = $&startup_us"
echo "vneg_error_pct = $&vneg_error_pct"

write wave.raw
.endc
