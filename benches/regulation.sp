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
* The print step also caps the time step. At 200 ps the StrongARM's decision
* came out late by about 20 mV at SENSE and the ripple read 292 mV where
* 50 ps gave 167 mV (tt, code 16), so this deck keeps 50 ps. The precharged
* state settles within 0.5 us; the window starts at 0.6 us.
tran 50p 2u

* Output over the window
meas tran vneg_mean avg v(vneg) from=0.6u to=2u
meas tran vneg_high max v(vneg) from=0.6u to=2u
meas tran vneg_low min v(vneg) from=0.6u to=2u

* Power at the pins
let power_high = v(vddh) * (-i(vvddh))
let power_low = v(vddl) * (-i(vvddl))
let power_out = v(vneg) * i(vload)
meas tran input_high avg power_high from=0.6u to=2u
meas tran input_low avg power_low from=0.6u to=2u
meas tran output avg power_out from=0.6u to=2u

let vneg_error_pct = 100 * (vneg_mean / -6.0 - 1)
let ripple_mv = 1000 * (vneg_high - vneg_low)
let efficiency_pct = 100 * output / (input_high + input_low)
echo "vneg_error_pct = $&vneg_error_pct"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"

write wave.raw
.endc
