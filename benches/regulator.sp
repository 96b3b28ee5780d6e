* drawdownpump regulator trip points over mismatch
* ----------------------------------------------------------------------------
* regulator.sp   trip at the typical code, trim span and comparator offset
* ----------------------------------------------------------------------------

.include regulator_harness.spice
.save v(vddl) v(dec) v(xreg.sense) v(xreg.ref)

.control
set num_threads=1

op
let supply = v(vddl)
set high_level = "$&supply"
destroy all
set valid = 1

* Every trial starts from the operating point, so the first SAMPLE edge is
* brought forward to 3 ns.
alter @vsample[pulse] = [ 0 $high_level 3n 150p 150p 4.45n 25n ]

* Typical code, then the two ends of the trim range, then the design point
foreach code 15 0 31 16

  * ----------------------------------------------------------------------------
  * Trim code
  * ----------------------------------------------------------------------------

  let value = $code
  let bit = value - 2 * floor(value / 2)
  alter @vtrim0[dc] = bit * $high_level
  let bit = floor(value / 2) - 2 * floor(value / 4)
  alter @vtrim1[dc] = bit * $high_level
  let bit = floor(value / 4) - 2 * floor(value / 8)
  alter @vtrim2[dc] = bit * $high_level
  let bit = floor(value / 8) - 2 * floor(value / 16)
  alter @vtrim3[dc] = bit * $high_level
  let bit = floor(value / 16) - 2 * floor(value / 32)
  alter @vtrim4[dc] = bit * $high_level
  destroy all

  * ----------------------------------------------------------------------------
  * Bracket
  * ----------------------------------------------------------------------------

  * Nominal trip from the string's share below the tap, which runs from
  * 0.8191 at code 0 to 0.8464 at code 31 (divider bench, tt), with 120 mV
  * either side for mismatch and corners.
  let share = 0.81912 + value * 0.000881
  let center = -1.2 * share / (1 - share)
  let bound = center - 0.12
  set low = "$&bound"
  set low_start = "$&bound"
  let bound = center + 0.12
  set high = "$&bound"
  set high_start = "$&bound"
  destroy all

  * ----------------------------------------------------------------------------
  * Trip by bisection
  * ----------------------------------------------------------------------------

  * Each trial holds VNEG and reads DEC after one evaluation. DEC high asks
  * for a run, so VNEG is above (less negative than) the trip. Nine trials
  * take the 240 mV bracket to 0.5 mV at VNEG. A bound that never moved
  * means the trip lies outside the bracket.
  let trial = 0
  while trial < 9
    let level = ($low + $high) / 2
    alter @vvneg[dc] = level
    tran 50p 8n
    let decision = -10
    meas tran decision find v(dec) at=7.8n
    if decision < -1
      set valid = 0
    end
    if decision > 0.5 * $high_level
      set high = "$&level"
    else
      set low = "$&level"
    end
    destroy all
    let trial = trial + 1
  end
  if ($low = $low_start) | ($high = $high_start)
    set valid = 0
  end

  let trip = ($low + $high) / 2
  set trip_code$code = "$&trip"
  destroy all
end

* ----------------------------------------------------------------------------
* Offset at the trip of the typical code
* ----------------------------------------------------------------------------

* SENSE less REF just before the deciding edge
let value = 15
let bit = 1
alter @vtrim0[dc] = bit * $high_level
alter @vtrim1[dc] = bit * $high_level
alter @vtrim2[dc] = bit * $high_level
alter @vtrim3[dc] = bit * $high_level
alter @vtrim4[dc] = 0
let level = $trip_code15
alter @vvneg[dc] = level
tran 50p 8n
let offset = -10
let difference = v(xreg.sense) - v(xreg.ref)
meas tran offset avg difference from=1n to=2.9n
if offset < -9
  set valid = 0
end
let offset_mv = 1000 * offset
set offset_figure = "$&offset_mv"
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if $valid = 1
  let code15 = $trip_code15
  let code0 = $trip_code0
  let code31 = $trip_code31
  let code16 = $trip_code16
  let trip_error_pct = 100 * (code15 / -6.0 - 1)
  let untrimmed_error_pct = 100 * (code16 / -6.0 - 1)
  let code0_pct = 100 * (code0 / -6.0 - 1)
  let code31_pct = 100 * (code31 / -6.0 - 1)
  let span_low_pct = code0_pct
  let span_high_pct = code31_pct
  if code31_pct < code0_pct
    let span_low_pct = code31_pct
    let span_high_pct = code0_pct
  end
  echo "trip_error_pct = $&trip_error_pct"
  echo "offset_mv = $offset_figure"
  echo "trip_code0_pct = $&code0_pct"
  echo "trip_code31_pct = $&code31_pct"
  echo "span_low_pct = $&span_low_pct"
  echo "span_high_pct = $&span_high_pct"
  echo "untrimmed_error_pct = $&untrimmed_error_pct"
else
  echo "regulator: a trip point was not found inside its bracket"
end
.endc
