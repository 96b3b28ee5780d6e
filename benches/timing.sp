* drawdownpump DEC set-up margin to CLK rising
* ----------------------------------------------------------------------------
* timing.sp   clocking, regulator near its trip and the controller
* ----------------------------------------------------------------------------

.include trim.spice
.include ../spice/clocking.spice
.include ../spice/pump_core.spice
.include ../spice/regulator.spice

* Bench defaults for hand runs; signoff's corner values come later and win.
.param vdd = 3.3 vddl = 1.8

* ----------------------------------------------------------------------------
* Supplies, reference, clock and enable
* ----------------------------------------------------------------------------

Vvddh   vddh_source  0  {vdd}
Rvddh   vddh_source  vddh  0.5
Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vvref   vref_source  0  1.2
Rvref   vref_source  vref  100

Vclk    clk_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rclk    clk_source   clk  50
Ven     en_source    0  pwl(0 0 2n 0 2.2n {vddl})
Ren     en_source    en  50

Vtrim0  trim0_source 0  {vddl * trim_bit0}
Rtrim0  trim0_source trim0  1k
Vtrim1  trim1_source 0  {vddl * trim_bit1}
Rtrim1  trim1_source trim1  1k
Vtrim2  trim2_source 0  {vddl * trim_bit2}
Rtrim2  trim2_source trim2  1k
Vtrim3  trim3_source 0  {vddl * trim_bit3}
Rtrim3  trim3_source trim3  1k
Vtrim4  trim4_source 0  {vddl * trim_bit4}
Rtrim4  trim4_source trim4  1k

* ----------------------------------------------------------------------------
* VNEG at the divider
* ----------------------------------------------------------------------------

* The level is set at the static trip with alter. VNEG starts 80 mV above
* it, so that the first decisions ask for runs even in skip periods, whose
* early SAMPLE edge meets SENSE still pulled down by the reset kick. From
* 50 ns VNEG falls from 60 mV above the trip by 5 mV a period (0.7 mV at
* SENSE), so that the loop runs until DEC falls, in a run period, with the
* comparator's input within 0.7 mV of its trip. Run periods trip 15 to
* 40 mV above the static trip (slow to fast).
Vvneg   vneg_level   0  -6.0
Vramp   vneg_source  vneg_level  pwl(0 80m 50n 60m 350n 0)
Rvneg   vneg_source  vneg_sense  50

* ----------------------------------------------------------------------------
* Design blocks
* ----------------------------------------------------------------------------

Xcontrol   clk en dec vref_ok ckg ready vddl 0 pump_ctrl
Xvref      vref vref_ok vddl 0 vref_detect
Xclocking  ckg clk sample pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3
+ vddh vddl 0 clocking
Xregulator vref vneg_sense trim0 trim1 trim2 trim3 trim4 sample dec vddl 0
+ regulator

* The pump is the clocking's own load. It runs from the regulation state
* into 1 mA, apart from the divider's VNEG.
Xcore      vneg pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3 vddh 0
+ pump_core
Rload      vneg  0  6k
.ic v(vneg)=-6.0 v(xcore.x1)=-2.0 v(xcore.x2)=-4.0

* Wire loads as on the top level
Cwire_clk  clk    0  30f
Cwire_ckg  ckg    0  30f
Cwire_dec  dec    0  20f
Cready     ready  0  5f

.save v(clk) v(sample) v(dec) v(ckg) v(xcontrol.run) v(vddl)
+ v(xregulator.sense) v(xregulator.ref)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static trip
* ----------------------------------------------------------------------------

* Two operating points with CLK and SAMPLE low give SENSE less REF against
* VNEG, which is linear here.
alter @vvneg[dc] = -6.0
op
let first = v(xregulator.sense) - v(xregulator.ref)
set first_value = "$&first"
destroy all
alter @vvneg[dc] = -5.9
op
let second = v(xregulator.sense) - v(xregulator.ref)
let slope = (second - $first_value) / 0.1
* Vramp adds 80 mV to the level at the operating point.
let trip = -6.0 - $first_value / slope + 0.08
set trip_value = "$&trip"
destroy all

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* EN rises at 2 ns, so run follows DEC from the CLK rise at 30 ns on. The
* print step also caps the time step, and the comparator needs 50 ps.
* The run stops at 320 ns, which holds the CLK rise after a skip decision
* for any run-period trip more than 11 mV above the static trip. Slow trips
* 15 mV above it and reaches that CLK rise at 280 ns.
let level = $trip_value
alter @vvneg[dc] = level
tran 50p 320n

meas tran supply find v(vddl) at=10n
let half = 0.5 * supply

* First skip decision, the SAMPLE edge that made it and the CLK rise that
* follows it. Each time starts at a value that fails the checks below.
let dec_time = 0
let gate_time = 1
let sample_time = 1
let clock_fall = 1
let clock_time = 0
let ckg_high = 0
meas tran dec_time when v(dec)=half fall=1 from=55n
let window = dec_time - 10n
meas tran sample_time when v(sample)=half rise=1 from=window
meas tran gate_time when v(xcontrol.run)=half fall=1 from=window
meas tran clock_time when v(clk)=half rise=1 from=gate_time
let window = sample_time - 12.4n
meas tran clock_fall when v(clk)=half fall=1 from=window
let window = sample_time - 20n
meas tran ckg_high max v(ckg) from=window to=sample_time
let margin_ns = 1e9 * (clock_time - gate_time)
let decision_ns = 1e9 * (dec_time - sample_time)
let sample_ns = 1e9 * (sample_time - clock_fall)
let vneg_flip = $trip_value + 0.06 - 60m * (sample_time - 50n) / 300n
let shift_mv = 1000 * (vneg_flip - $trip_value)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The decision must come from a SAMPLE edge of a run period (CKG pulsed)
* and reach the gate before a CLK rise; otherwise no figure is printed.
if (sample_time < dec_time) & (clock_fall < sample_time) & (gate_time < clock_time) & (ckg_high > half)
  echo "dec_setup_margin_ns = $&margin_ns"
  echo "decision_ns = $&decision_ns"
  echo "sample_after_clk_fall_ns = $&sample_ns"
  echo "trip_shift_mv = $&shift_mv"
else
  echo "timing: no skip decision from a run period was found"
end
.endc
