* drawdownpump regulation from a precharged state
* ----------------------------------------------------------------------------
* regulation.sp   mean, ripple and efficiency at a resistive load
* ----------------------------------------------------------------------------

.include harness.spice
.include ../build/benches/saves.spice
.save i(vvddh) i(vvddl) i(vload) v(clk) v(en) v(vneg) v(xdut.ckg)

Vload   vneg  load  0
Rload   load  0  {rload}

.ic v(vneg)=-6.0 v(xdut.xcore.x1)=-2.0 v(xdut.xcore.x2)=-4.0

.control
set num_threads=1
tran 50p 2.5u

* Output over the window
meas tran vneg_mean avg v(vneg) from=1u to=2.5u
meas tran vneg_high max v(vneg) from=1u to=2.5u
meas tran vneg_low min v(vneg) from=1u to=2.5u

* Power at the pins
let power_high = v(vddh) * (-i(vvddh))
let power_low = v(vddl) * (-i(vvddl))
let power_out = v(vneg) * i(vload)
meas tran input_high avg power_high from=1u to=2.5u
meas tran input_low avg power_low from=1u to=2.5u
meas tran output avg power_out from=1u to=2.5u

let vneg_error_pct = 100 * (vneg_mean / -6.0 - 1)
let ripple_mv = 1000 * (vneg_high - vneg_low)
let efficiency_pct = 100 * output / (input_high + input_low)
echo "vneg_error_pct = $&vneg_error_pct"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"

write wave.raw
.endc
