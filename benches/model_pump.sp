* ----------------------------------------------------------------------------
* model_pump.sp   three stages running every period into 1 mA
* ----------------------------------------------------------------------------

* Included by benches/model.tcl after the corner's header and netlist, and
* after .param lines for vneg_start, x1_start and x2_start.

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

* The clock gate open in every period, as with DEC held high
Vckg    ckg_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rckg    ckg_source   ckg  50

Xclocking ckg clk sample pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3
+ vddh vddl 0 clocking
Xcore   vneg pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3 vddh 0 pump_core
Csample sample 0 20f

* 1 mA drawn from VNEG whatever its level, so that the figure is the
* unregulated VNEG at exactly 1 mA
Iload   0  vneg  1m

* ----------------------------------------------------------------------------
* Precharged state
* ----------------------------------------------------------------------------

* t1 state of every stage (PB and AB high) at the levels that the model
* predicts; the run settles from there and the settled value is
* extrapolated, so the start does not set the figure.
.ic v(vneg)={vneg_start} v(xcore.x1)={x1_start} v(xcore.x2)={x2_start}
.ic v(xcore.s1_n1)={x1_start} v(xcore.s1_n2)=0 v(xcore.s1_g1)={x1_start}
+ v(xcore.s1_g2)=2.5 v(xcore.s1_bo1)={x1_start} v(xcore.s1_bo2)={x1_start}
+ v(xcore.s1_bi1)={x1_start} v(xcore.s1_bi2)=0 v(xcore.s1_bc1)={x1_start}
+ v(xcore.s1_bc2)=0
.ic v(xcore.s2_n1)={x2_start} v(xcore.s2_n2)={x1_start} v(xcore.s2_g1)={x2_start}
+ v(xcore.s2_g2)={x1_start + 2.5} v(xcore.s2_bo1)={x2_start} v(xcore.s2_bo2)={x2_start}
+ v(xcore.s2_bi1)={x2_start} v(xcore.s2_bi2)={x1_start} v(xcore.s2_bc1)={x2_start}
+ v(xcore.s2_bc2)={x1_start}
.ic v(xcore.s3_n1)={vneg_start} v(xcore.s3_n2)={x2_start} v(xcore.s3_g1)={vneg_start}
+ v(xcore.s3_g2)={x2_start + 2.5} v(xcore.s3_bo1)={vneg_start} v(xcore.s3_bo2)={vneg_start}
+ v(xcore.s3_bi1)={vneg_start} v(xcore.s3_bi2)={x2_start} v(xcore.s3_bc1)={vneg_start}
+ v(xcore.s3_bc2)={x2_start}

.save v(vneg) v(xcore.x1) v(xcore.x2)

.control
set num_threads=1

* No comparator runs here, so the stage bench's 100 ps serves.
tran 100p 280n

* Three windows of three whole periods each, after two periods in which the
* flying capacitors find their levels
meas tran vneg_window1 avg v(vneg) from=55n to=130n
meas tran vneg_window2 avg v(vneg) from=130n to=205n
meas tran vneg_window3 avg v(vneg) from=205n to=280n
meas tran x1_window3 avg v(xcore.x1) from=205n to=280n
meas tran x2_window3 avg v(xcore.x2) from=205n to=280n
echo "vneg_window1 = $&vneg_window1"
echo "vneg_window2 = $&vneg_window2"
echo "vneg_window3 = $&vneg_window3"
echo "x1_window3 = $&x1_window3"
echo "x2_window3 = $&x2_window3"
.endc
