* ----------------------------------------------------------------------------
* harness.spice   supplies, clock, enable and trim around the top level
* ----------------------------------------------------------------------------

.include trim.spice
.include ../spice/drawdownpump.spice
.include ../spice/regulator.spice
.include ../spice/clocking.spice
.include ../spice/pump_core.spice

* Bench defaults for hand runs; signoff's corner values come later and win.
.param vdd = 3.3 vddl = 1.8 rload = 6k t_enable = 20n

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvddh   vddh_source  0  {vdd}
Rvddh   vddh_source  vddh  0.5
Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vvref   vref_source  0  1.2
Rvref   vref_source  vref  100

* ----------------------------------------------------------------------------
* Clock, enable and trim
* ----------------------------------------------------------------------------

Vclk    clk_source   0  pulse(0 {vddl} 5n 200p 200p 12.3n 25n)
Rclk    clk_source   clk  50
Ven     en_source    0  pwl(0 0 {t_enable} 0 {t_enable + 200p} {vddl})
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
* Design and its loads
* ----------------------------------------------------------------------------

Xdut    vddh vddl 0 vref clk en trim0 trim1 trim2 trim3 trim4 vneg ready
+ drawdownpump

* input of the logic that reads the status
Cready  ready  0  5f


