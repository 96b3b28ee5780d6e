* drawdownpump pump stages from a stalled start-up state
* ----------------------------------------------------------------------------
* stall.sp   chain recovery from a stalled start, every period running
* ----------------------------------------------------------------------------

.include pump_harness.spice

* every period runs
Vckg    ckg_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rckg    ckg_source   ckg  50

* State where stage 1 stalled in a start at slow with the first C_aux
.ic v(vneg)=-4.0 v(xcore.x1)=-0.65 v(xcore.x2)=-1.65

.control
set num_threads=1
tran 100p 400n

* Chain levels after 400 ns of pumping every period
meas tran vneg_end avg v(vneg) from=350n to=400n
meas tran x1_end avg v(xcore.x1) from=350n to=400n
meas tran x2_end avg v(xcore.x2) from=350n to=400n
.endc
