* ----------------------------------------------------------------------------
* regulator_harness.spice   supplies, VNEG, sample clock and load of the regulator
* ----------------------------------------------------------------------------

.include trim.spice
.include ../spice/regulator.spice

* Bench defaults for hand runs; signoff's corner values come later and win.
.param vdd = 3.3 vddl = 1.8

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vvref   vref_source  0  1.2
Rvref   vref_source  vref  100

* ----------------------------------------------------------------------------
* VNEG
* ----------------------------------------------------------------------------

* The level is set with alter; Vstep adds the steps that stand for pump
* transfers and starts flat.
Vvneg   vneg_level   0  -6.0
Vstep   vneg_source  vneg_level  pulse(0 0 17.5n 1n 1n 24n 50n)
Rvneg   vneg_source  vneg  50

* ----------------------------------------------------------------------------
* Sample clock
* ----------------------------------------------------------------------------

* SAMPLE rises 8 ns after CLK falls, as phase_gen gives at tt, and falls
* with CLK rising (CLK rises at 5 ns in every period of 25 ns).
Vsample sample_source  0  pulse(0 {vddl} 25.4n 150p 150p 4.45n 25n)
Rsample sample_source  sample  500

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------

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

* DEC drives the two gates of pump_ctrl that read it, with the enable
* synchronised high.
Xrun    vddl dec 0 0 vddl vddl run sky130_fd_sc_hd__and2_0
Xready  dec vddl 0 0 vddl vddl skip sky130_fd_sc_hd__nand2b_1
Crun    run   0  5f
Cskip   skip  0  5f

* Wire loads as on the top level
Cwire_sample  sample  0  20f
Cwire_dec     dec     0  20f
