* drawdownpump comparator offset and decision time on the tap path
* ----------------------------------------------------------------------------
* comparator.sp   StrongARM fed by the divider and tap tree
* ----------------------------------------------------------------------------

.include regulator_harness.spice
.save v(vddl) v(vneg) v(sample) v(dec) v(xreg.sense) v(xreg.ref)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static trip
* ----------------------------------------------------------------------------

* SAMPLE is low, so the comparator rests in reset and the tap path carries
* only its own clamp and leakage.
set valid = 1
dc vvneg -6.6 -5.4 5m
let difference = v(xreg.sense) - v(xreg.ref)
let static_trip = 0
meas dc static_trip when difference=0
let above = static_trip + 0.05
let below = static_trip - 0.05
meas dc difference_above find difference at=above
meas dc difference_below find difference at=below
let slope = (difference_above - difference_below) / 0.1
set static = "$&static_trip"
set slope_value = "$&slope"
if static_trip > -1
  set valid = 0
end
let bound = static_trip - 0.03
set low = "$&bound"
let bound = static_trip + 0.03
set high = "$&bound"
destroy all

* ----------------------------------------------------------------------------
* Dynamic trip by bisection
* ----------------------------------------------------------------------------

* Each trial holds VNEG and reads DEC after the third evaluation, so that
* SENSE and REF carry the kicks of the evaluations before it. DEC high asks
* for a run, so VNEG is above (less negative than) the trip.

let level = $low
alter @vvneg[dc] = level
tran 50p 80n
let decision = -10
meas tran decision find v(dec) at=79.8n
meas tran supply find v(vddl) at=79.8n
if (decision < -1) | (decision > 0.5 * supply)
  set valid = 0
end
destroy all

let level = $high
alter @vvneg[dc] = level
tran 50p 80n
let decision = -10
meas tran decision find v(dec) at=79.8n
meas tran supply find v(vddl) at=79.8n
if decision < 0.5 * supply
  set valid = 0
end
destroy all

* 60 mV down to 60 uV at VNEG, 10 uV at SENSE
let trial = 0
while trial < 10
  let level = ($low + $high) / 2
  alter @vvneg[dc] = level
  tran 50p 80n
  let decision = -10
  meas tran decision find v(dec) at=79.8n
  meas tran supply find v(vddl) at=79.8n
  if decision < -1
    set valid = 0
  end
  if decision > 0.5 * supply
    set high = "$&level"
  else
    set low = "$&level"
  end
  destroy all
  let trial = trial + 1
end

* ----------------------------------------------------------------------------
* Offset at the trip
* ----------------------------------------------------------------------------

* The offset is the static input, SENSE less REF with the comparator at
* rest, at the trip that the comparator found.
let trip = ($low + $high) / 2
let offset_mv = 1000 * (trip - $static) * $slope_value
let trip_pct = 100 * (trip / -6.0 - 1)
set offset_figure = "$&offset_mv"
set trip_figure = "$&trip_pct"

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------

* VNEG alternates 6 mV (0.8 mV at SENSE at tt) either side of the trip
* from one period to the next, as a pump transfer would move it, so DEC
* changes at every evaluation.
alter @vvneg[dc] = trip
alter @vstep[pulse] = [ -6m 6m 17.5n 1n 1n 24n 50n ]
tran 50p 105n
meas tran supply find v(vddl) at=10n
let half = 0.5 * supply
let clock_rise = 1
let clock_fall = 1
let dec_rise = 0
let dec_fall = 0
meas tran clock_rise when v(sample)=half rise=3
meas tran dec_rise when v(dec)=half rise=1 from=55n
meas tran clock_fall when v(sample)=half rise=2
meas tran dec_fall when v(dec)=half fall=1 from=30n
let delay_fall = dec_fall - clock_fall
let delay_rise = dec_rise - clock_rise
let decision_ns = 1e9 * delay_rise
if delay_fall > delay_rise
  let decision_ns = 1e9 * delay_fall
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A figure is printed only when the search bracketed the trip and every
* measure behind it was found.
if $valid = 1
  echo "vneg_trip_pct = $trip_figure"
  echo "offset_mv = $offset_figure"
else
  echo "comparator: the trip was not bracketed"
end
if (delay_rise > 0) & (delay_fall > 0) & (delay_rise < 25n) & (delay_fall < 25n)
  echo "decision_ns = $&decision_ns"
else
  echo "comparator: DEC did not follow the input"
end
.endc
