* ----------------------------------------------------------------------------
* pump_harness.spice   supplies, clock, clocking and pump core
* ----------------------------------------------------------------------------

.include ../spice/clocking.spice
.include ../spice/pump_core.spice

* Bench defaults for hand runs; signoff's corner values come later and win.
.param vdd = 3.3 vddl = 1.8 rload = 6k

Vvddh   vddh_source  0  {vdd}
Rvddh   vddh_source  vddh  0.5
Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vclk    clk_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rclk    clk_source   clk  50

* Each deck drives ckg through its own source
Xclocking ckg clk sample pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3
+ vddh vddl 0 clocking
Xcore   vneg pa1 pb1 aa1 ab1 pa2 pb2 aa2 ab2 pa3 pb3 aa3 ab3 vddh 0 pump_core

* comparator clock input and the resistive load
Csample sample 0 20f
Vload   vneg  load  0
Rload   load  0  {rload}
