* drawdownpump SENSE and comparator input when VREF drops in regulation
* ----------------------------------------------------------------------------
* vref_drop.sp   VREF from 1.2 V to 0 V, VNEG held at -6.0 V
* ----------------------------------------------------------------------------

.include trim.spice

* Bench defaults for hand runs; signoff's corner values come later and win.
* vref_fall is the time that VREF takes to fall from 1.2 V to 0 V.
.param vdd = 3.3 vddl = 1.8 vref_fall = 10n

* ----------------------------------------------------------------------------
* Supplies, reference and VNEG
* ----------------------------------------------------------------------------

Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vvref   vref_source  0  pwl(0 1.2 100n 1.2 {100n + vref_fall} 0)
Rvref   vref_source  vref  100

* The reservoir holds VNEG while the reference drops.
Vvneg   vneg_source  0  -6.0
Rvneg   vneg_source  vneg  50

* ----------------------------------------------------------------------------
* Sample clock and trim
* ----------------------------------------------------------------------------

* SAMPLE in every period, 8 ns after CLK falls as at tt
Vsample sample_source  0  pulse(0 {vddl} 25.4n 150p 150p 4.45n 25n)
Rsample sample_source  sample  500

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
* Regulator and its next stage
* ----------------------------------------------------------------------------

Xreg    vref vneg trim0 trim1 trim2 trim3 trim4 sample dec vddl 0 regulator
Xrun    vddl dec 0 0 vddl vddl run sky130_fd_sc_hd__and2_0
Xready  dec vddl 0 0 vddl vddl skip sky130_fd_sc_hd__nand2b_1
Crun    run   0  5f
Cskip   skip  0  5f
Cwire_sample  sample  0  20f
Cwire_dec     dec     0  20f

.save v(vddl) v(vref) v(xreg.sense) v(xreg.ref) v(xreg.tap15)

.control
set num_threads=1

* The run ends 3 us after VREF has reached 0 V, when SENSE has settled on
* its clamp.
tran 50p 3.2u

meas tran vref_end find v(vref) at=3.19u
meas tran sense_min_v min v(xreg.sense)
meas tran ref_min_v min v(xreg.ref)
meas tran tap_min_v min v(xreg.tap15)
meas tran sense_end_v avg v(xreg.sense) from=3.0u to=3.2u
let gate_well = v(vddl) - v(xreg.sense)
meas tran gate_well_max_v max gate_well

* The figures are printed only when VREF has dropped.
if vref_end < 0.05
  echo "vref_drop_sense_min_v = $&sense_min_v"
  echo "vref_drop_sense_end_v = $&sense_end_v"
  echo "vref_drop_ref_min_v = $&ref_min_v"
  echo "vref_drop_tap_min_v = $&tap_min_v"
  echo "vref_drop_gate_well_v = $&gate_well_max_v"
else
  echo "vref_drop: VREF did not drop"
end
.endc
