* drawdownpump divider and tap tree trip points and trim span
* ----------------------------------------------------------------------------
* divider.sp   VNEG at which SENSE crosses REF, codes 0, 16 and 31
* ----------------------------------------------------------------------------

.include regulator_harness.spice
.save v(vddl) v(xreg.sense) v(xreg.ref)

.control
set num_threads=1

* SAMPLE is low, so the comparator rests in reset and loads the tree with
* its input gates.
op
let supply = v(vddl)
set high_level = "$&supply"
destroy all

* ----------------------------------------------------------------------------
* Code 0
* ----------------------------------------------------------------------------

alter @vtrim0[dc] = 0
alter @vtrim1[dc] = 0
alter @vtrim2[dc] = 0
alter @vtrim3[dc] = 0
alter @vtrim4[dc] = 0
dc vvneg -7.0 -5.0 5m
let difference = v(xreg.sense) - v(xreg.ref)
let trip = 0
meas dc trip when difference=0
set trip_code0 = "$&trip"
destroy all

* ----------------------------------------------------------------------------
* Code 16
* ----------------------------------------------------------------------------

alter @vtrim4[dc] = $high_level
dc vvneg -7.0 -5.0 5m
let difference = v(xreg.sense) - v(xreg.ref)
let trip = 0
meas dc trip when difference=0
set trip_code16 = "$&trip"
destroy all

* ----------------------------------------------------------------------------
* Code 31
* ----------------------------------------------------------------------------

alter @vtrim0[dc] = $high_level
alter @vtrim1[dc] = $high_level
alter @vtrim2[dc] = $high_level
alter @vtrim3[dc] = $high_level
dc vvneg -7.0 -5.0 5m
let difference = v(xreg.sense) - v(xreg.ref)
let trip = 0
meas dc trip when difference=0
set trip_code31 = "$&trip"
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A trip left at 0 V was not found, and no figure is printed.
let code0 = $trip_code0
let code16 = $trip_code16
let code31 = $trip_code31
if (code0 < -1) & (code16 < -1) & (code31 < -1)
  let code0_pct = 100 * (code0 / -6.0 - 1)
  let code16_pct = 100 * (code16 / -6.0 - 1)
  let code31_pct = 100 * (code31 / -6.0 - 1)
  let span_low_pct = code0_pct
  let span_high_pct = code31_pct
  if code31_pct < code0_pct
    let span_low_pct = code31_pct
    let span_high_pct = code0_pct
  end
  echo "trip_code0_v = $&code0"
  echo "trip_code16_v = $&code16"
  echo "trip_code31_v = $&code31"
  echo "trip_code0_pct = $&code0_pct"
  echo "trip_code16_pct = $&code16_pct"
  echo "trip_code31_pct = $&code31_pct"
  echo "span_low_pct = $&span_low_pct"
  echo "span_high_pct = $&span_high_pct"
else
  echo "divider: a trip point was not found"
end
.endc
