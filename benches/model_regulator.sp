* ----------------------------------------------------------------------------
* model_regulator.sp   static trip of every code and the decision's offset
* ----------------------------------------------------------------------------

* Included by benches/model.tcl and benches/trim.tcl after the corner's
* header, netlist and the standard cells.

.include regulator_harness.spice
.save v(vddl) v(dec) v(xreg.sense) v(xreg.ref) i(vvref)

.control
set num_threads=1

op
let supply = v(vddl)
set high_level = "$&supply"
destroy all

* Every trial starts from the operating point, so the first SAMPLE edge is
* brought forward to 3 ns.
alter @vsample[pulse] = [ 0 $high_level 3n 150p 150p 4.45n 25n ]

* ----------------------------------------------------------------------------
* Static trip of every code
* ----------------------------------------------------------------------------

* Operating points with SAMPLE low give SENSE less REF against VNEG; the
* trip is its zero.
let estimate = -6.0
let code = 0
while code < 32
  let bit = code - 2 * floor(code / 2)
  alter @vtrim0[dc] = bit * $high_level
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter @vtrim1[dc] = bit * $high_level
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter @vtrim2[dc] = bit * $high_level
  let bit = floor(code / 8) - 2 * floor(code / 16)
  alter @vtrim3[dc] = bit * $high_level
  let bit = floor(code / 16) - 2 * floor(code / 32)
  alter @vtrim4[dc] = bit * $high_level

  * Secant steps from the previous code's trip, three for the first code,
  * because the input clamps bend the line away from -6 V. The estimate is
  * changed in place, so that it outlives each run.
  let steps = 2
  if code = 0
    let steps = 3
  end
  let iteration = 0
  while iteration < steps
    alter @vvneg[dc] = estimate
    op
    let difference = v(xreg.sense) - v(xreg.ref)
    set first = "$&difference"
    if iteration = 0
      let string_current = -i(vvref)
      set reference_current = "$&string_current"
      set reference_level = "$&estimate"
    end
    destroy all

    alter @vvneg[dc] = estimate + 0.01
    op
    let difference = v(xreg.sense) - v(xreg.ref)
    let slope = (difference - $first) / 0.01
    let estimate[0] = estimate - $first / slope
    destroy all
    let iteration = iteration + 1
  end
  let trip = estimate
  echo "static_trip_$&code = $&trip"
  if code = 0
    set trip_code0 = "$&trip"
  end
  if code = 16
    set trip_code16 = "$&trip"
    echo "reference_current = $reference_current"
    echo "reference_level = $reference_level"
  end
  if code = 31
    set trip_code31 = "$&trip"
  end
  destroy all
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Decisions at codes 16, 0 and 31
* ----------------------------------------------------------------------------

* The comparator decides after one evaluation with VNEG held. DEC high asks
* for a run, so VNEG is above (less negative than) the trip. Nine trials
* take the 300 mV bracket around the static trip to 0.6 mV. The bracket
* holds about 25 mV at SENSE, near six sigma of the comparator's offset
* over mismatch; a bound that never moved means the decision lies outside
* it, and no figure is printed.
foreach code 16 0 31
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

  if $code = 0
    set center = "$trip_code0"
  end
  if $code = 16
    set center = "$trip_code16"
  end
  if $code = 31
    set center = "$trip_code31"
  end
  let bound = $center - 0.15
  set low = "$&bound"
  set low_start = "$&bound"
  let bound = $center + 0.15
  set high = "$&bound"
  set high_start = "$&bound"
  set valid = 1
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
  if $valid = 1
    let decision_trip = ($low + $high) / 2
    echo "decision_trip_$code = $&decision_trip"
  else
    echo "model_regulator: the decision at code $code lies outside its bracket"
  end
end
.endc
