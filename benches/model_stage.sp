* ----------------------------------------------------------------------------
* model_stage.sp   step, output resistance and supply charge of each stage
* ----------------------------------------------------------------------------

* Included by benches/model.tcl after the corner's header and netlist.

.include ../spice/clocking.spice
.include ../spice/pump_core.spice

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------

Vvddh   vddh_source  0  {vdd}
Rvddh   vddh_source  vddh  0.5
Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vclk    clk_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rclk    clk_source   clk  50

* Five running periods, then the clock gate stays shut
Vckg    ckg_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n 5)
Rckg    ckg_source   ckg  50

Xclocking ckg clk sample pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3
+ vddh vddl 0 clocking
Csample sample 0 20f

* ----------------------------------------------------------------------------
* Stages between sources
* ----------------------------------------------------------------------------

* Stage k runs from VIN = -2.4 (k - 1) V. Its output sits 2.0 V below VIN for
* two periods (heavy load), then 2.8 V below (light load), so that the two
* points bracket the currents of regulation and of the open loop at 1 mA.
.param level = 2.4 heavy = 2.0 light = 2.8

Vin1    in1_source   0  0
Rin1    in1_source   in1  1
Vout1   out1_source  0  pwl(0 {-heavy} 55n {-heavy} 56n {-light})
Rout1   out1_source  out1  1
Vin2    in2_source   0  {-level}
Rin2    in2_source   in2  1
Vout2   out2_source  0  pwl(0 {-level - heavy} 55n {-level - heavy} 56n {-level - light})
Rout2   out2_source  out2  1
Vin3    in3_source   0  {-2 * level}
Rin3    in3_source   in3  1
Vout3   out3_source  0  pwl(0 {-2 * level - heavy} 55n {-2 * level - heavy} 56n {-2 * level - light})
Rout3   out3_source  out3  1

X1  in1 out1 s1_n1 s1_n2 s1_g1 s1_g2 s1_bo1 s1_bo2 s1_bi1 s1_bi2 s1_bc1 s1_bc2
+ pa1 pb1 aa1 ab1 vddh 0 pump_stage
XW1 in1 out1 s1_n1 s1_n2 s1_g1 s1_g2 s1_bo1 s1_bo2 s1_bi1 s1_bi2 s1_bc1 s1_bc2
+ pa1 pb1 aa1 ab1 vddh 0 stage_parasitics
X2  in2 out2 s2_n1 s2_n2 s2_g1 s2_g2 s2_bo1 s2_bo2 s2_bi1 s2_bi2 s2_bc1 s2_bc2
+ pa2 pb2 aa2 ab2 vddh 0 pump_stage
XW2 in2 out2 s2_n1 s2_n2 s2_g1 s2_g2 s2_bo1 s2_bo2 s2_bi1 s2_bi2 s2_bc1 s2_bc2
+ pa2 pb2 aa2 ab2 vddh 0 stage_parasitics
X3  in3 out3 s3_n1 s3_n2 s3_g1 s3_g2 s3_bo1 s3_bo2 s3_bi1 s3_bi2 s3_bc1 s3_bc2
+ pa3 pb3 aa3 ab3 vddh 0 pump_stage
XW3 in3 out3 s3_n1 s3_n2 s3_g1 s3_g2 s3_bo1 s3_bo2 s3_bi1 s3_bi2 s3_bc1 s3_bc2
+ pa3 pb3 aa3 ab3 vddh 0 stage_parasitics

* t1 state of every stage (PB and AB high) at the heavy point
.ic v(s1_n1)=-2.0 v(s1_n2)=0    v(s1_g1)=-2.0 v(s1_g2)=2.5  v(s1_bo1)=-2.0 v(s1_bo2)=-2.0
+ v(s1_bi1)=-2.0 v(s1_bi2)=0    v(s1_bc1)=-2.0 v(s1_bc2)=0
.ic v(s2_n1)=-4.4 v(s2_n2)=-2.4 v(s2_g1)=-4.4 v(s2_g2)=0.1  v(s2_bo1)=-4.4 v(s2_bo2)=-4.4
+ v(s2_bi1)=-4.4 v(s2_bi2)=-2.4 v(s2_bc1)=-4.4 v(s2_bc2)=-2.4
.ic v(s3_n1)=-6.8 v(s3_n2)=-4.8 v(s3_g1)=-6.8 v(s3_g2)=-2.3 v(s3_bo1)=-6.8 v(s3_bo2)=-6.8
+ v(s3_bi1)=-6.8 v(s3_bi2)=-4.8 v(s3_bc1)=-6.8 v(s3_bc2)=-4.8

.save i(vvddh) i(vvddl) i(vout1) i(vout2) i(vout3)
+ v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)

.control
set num_threads=1

* The print step also caps the time step. 200 ps gave the currents of a
* 100 ps run within 0.01 % at tt.
tran 200p 180n

* ----------------------------------------------------------------------------
* Windows of whole periods
* ----------------------------------------------------------------------------

* CLK rises at 5 ns in every period. Heavy: period 1. Light: period 4. Idle:
* period 6, after the last running cycle has ended. Each load settles for
* one period; three periods after four of settling gave the same currents
* within 0.2 %.
let vddh_supply = -i(vvddh)
let vddl_supply = -i(vvddl)
let pumped1 = -i(vout1)
let pumped2 = -i(vout2)
let pumped3 = -i(vout3)
let across1 = v(in1) - v(out1)
let across2 = v(in2) - v(out2)
let across3 = v(in3) - v(out3)

* heavy
meas tran vddh_c_heavy integ vddh_supply from=30n to=55n
meas tran vddl_c_heavy integ vddl_supply from=30n to=55n
meas tran current1_heavy avg pumped1 from=30n to=55n
meas tran across1_heavy avg across1 from=30n to=55n
meas tran current2_heavy avg pumped2 from=30n to=55n
meas tran across2_heavy avg across2 from=30n to=55n
meas tran current3_heavy avg pumped3 from=30n to=55n
meas tran across3_heavy avg across3 from=30n to=55n

* light
meas tran vddh_c_light integ vddh_supply from=105n to=130n
meas tran vddl_c_light integ vddl_supply from=105n to=130n
meas tran current1_light avg pumped1 from=105n to=130n
meas tran across1_light avg across1 from=105n to=130n
meas tran current2_light avg pumped2 from=105n to=130n
meas tran across2_light avg across2 from=105n to=130n
meas tran current3_light avg pumped3 from=105n to=130n
meas tran across3_light avg across3 from=105n to=130n

* idle
meas tran vddh_c_idle integ vddh_supply from=155n to=180n
meas tran vddl_c_idle integ vddl_supply from=155n to=180n

* ----------------------------------------------------------------------------
* Figures for the model
* ----------------------------------------------------------------------------

* A failed measure leaves its vector undefined, and the command that reads
* this log fails on any figure that is missing.
echo "vddh_c_heavy = $&vddh_c_heavy"
echo "vddl_c_heavy = $&vddl_c_heavy"
echo "current1_heavy = $&current1_heavy"
echo "across1_heavy = $&across1_heavy"
echo "current2_heavy = $&current2_heavy"
echo "across2_heavy = $&across2_heavy"
echo "current3_heavy = $&current3_heavy"
echo "across3_heavy = $&across3_heavy"
echo "vddh_c_light = $&vddh_c_light"
echo "vddl_c_light = $&vddl_c_light"
echo "current1_light = $&current1_light"
echo "across1_light = $&across1_light"
echo "current2_light = $&current2_light"
echo "across2_light = $&across2_light"
echo "current3_light = $&current3_light"
echo "across3_light = $&across3_light"
echo "vddh_c_idle = $&vddh_c_idle"
echo "vddl_c_idle = $&vddl_c_idle"
.endc
