* drawdownpump regulation from a precharged state
* ----------------------------------------------------------------------------
* regulation.sp   mean, ripple and efficiency at a resistive load
* ----------------------------------------------------------------------------

.include harness.spice
.include ../build/benches/saves.spice
.save i(vvddh) i(vvddl) i(vload) v(clk) v(en) v(vneg) v(xdut.ckg)

* ----------------------------------------------------------------------------
* Corner and run length
* ----------------------------------------------------------------------------

* Values that differ between corners are picked by VDDH, quadratic through
* 3.0, 3.3 and 3.6 V.
.param weight_slow    = {(vdd - 3.3) * (vdd - 3.6) / 0.18}
.param weight_typical = {(vdd - 3.0) * (vdd - 3.6) / -0.09}
.param weight_fast    = {(vdd - 3.0) * (vdd - 3.3) / 0.18}

* The figures need two whole PFM periods from the first firing after
* 0.1 us. At 0.1 mA the first firing comes at 0.11 to 0.13 us, and a period
* lasts 0.38 to 0.40 us at slow, 0.58 to 0.60 us at tt and 0.83 to 0.85 us
* at fast. It grows with VDDH like the charge of a firing, so the stop
* follows VDDH. At 1 mA a period is a few clock cycles.
* Print step, which also caps the time step (run_step). The light load
* runs at 100 ps at tt and slow, where it gave the 50 ps figures within
* 0.01 % of VNEG and 10 mV of junction bias in about half the CPU time. At
* fast, 100 ps moved the first firing from 0.12 to 0.68 us and the mean
* error from 0.76 to 1.94 %, so fast keeps 50 ps. The heavy load keeps
* 50 ps for its ripple, which read 150 mV against 165 mV at 100 ps (tt).
.param tran_step = {rload > 30k ? (vdd > 3.45 ? 50p : 100p) : 50p}
.csparam run_step = {tran_step}
.csparam run_stop = {rload > 30k ? weight_slow * 1.1u + weight_typical * 1.5u + weight_fast * 1.9u : 0.5u}

Vload   vneg  load  0
Rload   load  0  {rload}

* ----------------------------------------------------------------------------
* Precharged state
* ----------------------------------------------------------------------------

* State 130 ns before the second firing of the 0.1 mA runs at each corner
* (CI run of 2026-12-21). Boosted gates and p-wells are taken as they were,
* because guessed values made the first firing read 3.65 % of backward
* charge at slow where later firings read under 1 %. From this state the
* first firing read 0.65, 0.92 and 0.51 % at tt, slow and fast, within
* 0.02 % points of the firings after it.
.func by_corner(slow, typical, fast) {weight_slow * slow + weight_typical * typical + weight_fast * fast}

* hold capacitors and stages, PB and AB high
.ic v(xdut.xcore.x1)        ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.x2)        ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s1_n1)     ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s1_n2)     =0
.ic v(xdut.xcore.s1_g1)     ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s1_g2)     ={by_corner(  1.4862,   1.7608,   2.0763)}
.ic v(xdut.xcore.s1_bo1)    ={by_corner( -2.2742,  -2.3368,  -2.3358)}
.ic v(xdut.xcore.s1_bo2)    ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s1_bi1)    ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s1_bi2)    ={by_corner( -0.3478,  -0.1864,  -0.2034)}
.ic v(xdut.xcore.s1_bc1)    ={by_corner( -1.5722,  -1.6948,  -1.8579)}
.ic v(xdut.xcore.s1_bc2)    =0
.ic v(xdut.xcore.s2_n1)     ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s2_n2)     ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s2_g1)     ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s2_g2)     ={by_corner( -0.6899,  -0.5075,  -0.3132)}
.ic v(xdut.xcore.s2_bo1)    ={by_corner( -4.2614,  -4.3443,  -4.3449)}
.ic v(xdut.xcore.s2_bo2)    ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s2_bi1)    ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s2_bi2)    ={by_corner( -2.3275,  -2.3729,  -2.3094)}
.ic v(xdut.xcore.s2_bc1)    ={by_corner( -3.5280,  -3.6811,  -3.8534)}
.ic v(xdut.xcore.s2_bc2)    ={by_corner( -1.9783,  -1.9594,  -1.9592)}
.ic v(xdut.xcore.s3_n1)     ={by_corner( -5.9628,  -5.9618,  -5.9657)}
.ic v(xdut.xcore.s3_n2)     ={by_corner( -3.9460,  -3.9587,  -3.9682)}
.ic v(xdut.xcore.s3_g1)     ={by_corner( -5.9628,  -5.9618,  -5.9657)}
.ic v(xdut.xcore.s3_g2)     ={by_corner( -2.6712,  -2.4912,  -2.3035)}
.ic v(xdut.xcore.s3_bo1)    ={by_corner( -6.2734,  -6.4063,  -6.3653)}
.ic v(xdut.xcore.s3_bo2)    ={by_corner( -5.9627,  -5.9616,  -5.9655)}
.ic v(xdut.xcore.s3_bi1)    ={by_corner( -5.9628,  -5.9618,  -5.9658)}
.ic v(xdut.xcore.s3_bi2)    ={by_corner( -4.2885,  -4.3708,  -4.3200)}
.ic v(xdut.xcore.s3_bc1)    ={by_corner( -5.5260,  -5.6707,  -5.8403)}
.ic v(xdut.xcore.s3_bc2)    ={by_corner( -3.9461,  -3.9587,  -3.9682)}

* VNEG and the divider taps
* The divider's compensation capacitors settle with a time constant of
* about 1.3 us, and their state moved the trip by up to 40 mV over the
* first 2.5 us of a run from rest at 0.1 mA. At 0.1 mA VNEG and the taps
* start where they were, so that the first firing comes 0.11 to 0.13 us in
* at the trip of a later one. At 1 mA the mean stays near -5.95 V and the
* taps start at rest there. The load is picked inside each value because
* an .if block in the deck made ngspice lose parameters of the kit's model
* files.
.func by_load(light, heavy) {rload > 30k ? light : heavy}
.ic v(vneg)                 ={by_load(by_corner( -5.9626,  -5.9616,  -5.9655), -5.95)}
.ic v(xdut.xregulator.tap0) ={by_load(by_corner(-0.09861, -0.09572, -0.09319), by_corner(-0.09577, -0.09362, -0.09192))}
.ic v(xdut.xregulator.tap8) ={by_load(by_corner(-0.04597, -0.04344, -0.04134), by_corner(-0.04467, -0.04320, -0.04209))}
.ic v(xdut.xregulator.tap16)={by_load(by_corner( 0.00714,  0.01001,  0.01272), by_corner( 0.00643,  0.00723,  0.00775))}
.ic v(xdut.xregulator.tap24)={by_load(by_corner( 0.05600,  0.05700,  0.05776), by_corner( 0.05752,  0.05767,  0.05761))}
.ic v(xdut.xregulator.tap31)={by_load(by_corner( 0.09981,  0.10011,  0.10045), by_corner( 0.10224,  0.10180,  0.10124))}

.control
set num_threads=1
* At 200 ps the StrongARM's decision came out late by about 20 mV at SENSE
* and the ripple read 292 mV where 50 ps gave 167 mV (tt, code 16). The
* figures come from benches/post.tcl over whole PFM periods.
tran $&run_step $&run_stop
write wave.raw
.endc
