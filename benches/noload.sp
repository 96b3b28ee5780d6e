* drawdownpump supply current at no load
* ----------------------------------------------------------------------------
* noload.sp   one firing and the quiet time after it
* ----------------------------------------------------------------------------

.include harness.spice
.save i(vvddh) i(vvddl) v(vneg) v(en)

* Above the trip point at every trim code near the design point, so that the
* loop fires early in the run
.ic v(vneg)=-5.8 v(xdut.xcore.x1)=-1.93 v(xdut.xcore.x2)=-3.87

.control
set num_threads=1
* The print step also caps the time step. At 100 ps and with a quiet window
* of 6 clock periods this deck read 47.80 uA and a PFM period of 12.30 us
* at tt, against 47.7 uA and 12.3 us at 50 ps with 12 periods.
tran 100p 0.6u

* Firing from enable to 0.4 us, quiet time after it
* The firing ends by 0.13 us and VNEG then droops in a straight line.
let supply = -i(vvddh) - i(vvddl)
meas tran charge_firing integ supply from=10n to=0.4u
meas tran current_quiet avg supply from=0.45u to=0.6u
meas tran vneg_before avg v(vneg) from=5n to=15n
meas tran vneg_after avg v(vneg) from=0.4u to=0.45u
meas tran vneg_end avg v(vneg) from=0.55u to=0.6u

* PFM period from the droop of the same run
let droop_rate = (vneg_end - vneg_after) / 0.15u
let step = vneg_before - vneg_after
let period = step / droop_rate
let extra = charge_firing - current_quiet * 0.39u
* A run with no firing or no droop has no figure, so the row fails
if (step > 0.01) & (droop_rate > 0)
  let idle_ua = 1e6 * (current_quiet + extra / period)
  let period_us = period * 1e6
  echo "pfm_period_us = $&period_us"
  echo "idle_ua = $&idle_ua"
else
  echo "noload: no firing and droop to measure, step $&step V"
end
.endc
