* drawdownpump pump capability with every period running
* ----------------------------------------------------------------------------
* stage_capability.sp   unregulated VNEG at the bench load
* ----------------------------------------------------------------------------

.include pump_harness.spice

* every period runs
Vckg    ckg_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rckg    ckg_source   ckg  50

.save v(vneg) v(xcore.x1) v(xcore.x2) i(vvddh) i(vvddl) i(vload)

* Regulation levels, t1 state of every stage
.ic v(vneg)=-6 v(xcore.x1)=-2 v(xcore.x2)=-4
.ic v(xcore.s1_n1)=-2 v(xcore.s1_n2)=0 v(xcore.s1_g1)=-2 v(xcore.s1_g2)=2.5 v(xcore.s1_bo1)=-2 v(xcore.s1_bo2)=-2 v(xcore.s1_bi1)=-2 v(xcore.s1_bi2)=0 v(xcore.s1_bc1)=-2 v(xcore.s1_bc2)=0
.ic v(xcore.s2_n1)=-4 v(xcore.s2_n2)=-2 v(xcore.s2_g1)=-4 v(xcore.s2_g2)=0.5 v(xcore.s2_bo1)=-4 v(xcore.s2_bo2)=-4 v(xcore.s2_bi1)=-4 v(xcore.s2_bi2)=-2 v(xcore.s2_bc1)=-4 v(xcore.s2_bc2)=-2
.ic v(xcore.s3_n1)=-6 v(xcore.s3_n2)=-4 v(xcore.s3_g1)=-6 v(xcore.s3_g2)=-1.5 v(xcore.s3_bo1)=-6 v(xcore.s3_bo2)=-6 v(xcore.s3_bi1)=-6 v(xcore.s3_bi2)=-4 v(xcore.s3_bc1)=-6 v(xcore.s3_bc2)=-4

.control
set num_threads=1
* The output time constant is about 0.6 us at slow, so 2 us leaves VNEG
* within a few millivolts of its final value.
tran 100p 2u

* Last two periods against the two before the last 200 ns
meas tran vneg_unregulated_v avg v(vneg) from=1.95u to=2u
meas tran vneg_earlier avg v(vneg) from=1.75u to=1.8u
meas tran x1_v avg v(xcore.x1) from=1.95u to=2u
meas tran x2_v avg v(xcore.x2) from=1.95u to=2u
meas tran charge_high integ i(vvddh) from=1.95u to=2u
meas tran charge_low integ i(vvddl) from=1.95u to=2u
meas tran charge_out integ i(vload) from=1.95u to=2u
let vneg_drift_mv = 1000 * (vneg_unregulated_v - vneg_earlier)
let vddh_charge_pc = -1e12 * charge_high / 2
let vddl_charge_pc = -1e12 * charge_low / 2
let load_charge_pc = 1e12 * charge_out / 2
echo "vneg_drift_mv = $&vneg_drift_mv"
echo "vddh_charge_pc = $&vddh_charge_pc"
echo "vddl_charge_pc = $&vddl_charge_pc"
echo "load_charge_pc = $&load_charge_pc"
.endc
