* drawdownpump pump stages driven by the real clocking chain
* ----------------------------------------------------------------------------
* stage.sp   node excursions, boost timing and gate clamping
* ----------------------------------------------------------------------------

.include pump_harness.spice

* Gated clock: four periods run, three are skipped, so that every window
* holds first cycles after a skip. Edges follow CLK, as the clock gate's do.
Vckg    ckg_source   0  pwl(0 0 200p {vddl} 12.5n {vddl} 12.7n 0
+                          25n 0 25.2n {vddl} 37.5n {vddl} 37.7n 0
+                          50n 0 50.2n {vddl} 62.5n {vddl} 62.7n 0
+                          75n 0 75.2n {vddl} 87.5n {vddl} 87.7n 0
+                          175n 0) r=0 td=5n
Rckg    ckg_source   ckg  50

* Regulation levels, t1 state of every stage
.ic v(vneg)=-6 v(xcore.x1)=-2 v(xcore.x2)=-4
.ic v(xcore.s1_n1)=-2 v(xcore.s1_n2)=0 v(xcore.s1_g1)=-2 v(xcore.s1_g2)=2.5 v(xcore.s1_bo1)=-2 v(xcore.s1_bo2)=-2 v(xcore.s1_bi1)=-2 v(xcore.s1_bi2)=0 v(xcore.s1_bc1)=-2 v(xcore.s1_bc2)=0
.ic v(xcore.s2_n1)=-4 v(xcore.s2_n2)=-2 v(xcore.s2_g1)=-4 v(xcore.s2_g2)=0.5 v(xcore.s2_bo1)=-4 v(xcore.s2_bo2)=-4 v(xcore.s2_bi1)=-4 v(xcore.s2_bi2)=-2 v(xcore.s2_bc1)=-4 v(xcore.s2_bc2)=-2
.ic v(xcore.s3_n1)=-6 v(xcore.s3_n2)=-4 v(xcore.s3_g1)=-6 v(xcore.s3_g2)=-1.5 v(xcore.s3_bo1)=-6 v(xcore.s3_bo2)=-6 v(xcore.s3_bi1)=-6 v(xcore.s3_bi2)=-4 v(xcore.s3_bc1)=-6 v(xcore.s3_bc2)=-4

.control
set num_threads=1
* The print step also caps the time step; 20 ps and 100 ps gave the same
* figures within 2 % at tt in half the time. The window, 105 to 455 ns,
* holds two whole patterns and eight running periods (7 to 10, 14 to 17).
tran 100p 460n
let window_runs = 8

* ----------------------------------------------------------------------------
* Stage terminals
* ----------------------------------------------------------------------------

let vin_s1 = 0 * v(vneg)
let vin_s2 = v(xcore.x1)
let vin_s3 = v(xcore.x2)
let vout_s1 = v(xcore.x1)
let vout_s2 = v(xcore.x2)
let vout_s3 = v(vneg)

let needed = 0
let found = 0

* A run that stops early would leave the window short, not empty
let needed = needed + 1
let last_time = vecmax(time)
if last_time > 454.9e-9
  let found = found + 1
end

* ----------------------------------------------------------------------------
* Node excursions past the far terminal
* ----------------------------------------------------------------------------

* A receiving node above its VIN, a delivering node below its VOUT
foreach stage 1 2 3
  foreach side 1 2
    let above = v(xcore.s{$stage}_n$side) - vin_s{$stage}
    let below = vout_s{$stage} - v(xcore.s{$stage}_n$side)
    meas tran above_s{$stage}b$side max above from=105n to=455n
    meas tran below_s{$stage}b$side max below from=105n to=455n
  end
end
let receive_overshoot_v = -1e9
let deliver_undershoot_v = -1e9
foreach branch s1b1 s1b2 s2b1 s2b2 s3b1 s3b2
  let needed = needed + 2
  if above_$branch > -1e9
    let found = found + 1
    if above_$branch > receive_overshoot_v
      let receive_overshoot_v = above_$branch
    end
  end
  if below_$branch > -1e9
    let found = found + 1
    if below_$branch > deliver_undershoot_v
      let deliver_undershoot_v = below_$branch
    end
  end
end

* ----------------------------------------------------------------------------
* Gate above its own node while the aux plate is low
* ----------------------------------------------------------------------------

let gate_above_node_v = -1e9
foreach stage 1 2 3
  let lead = (v(xcore.s{$stage}_g1) - v(xcore.s{$stage}_n1)) - 100 * (v(aa{$stage}) gt 0.3)
  meas tran lead_s{$stage}b1 max lead from=105n to=455n
  let lead = (v(xcore.s{$stage}_g2) - v(xcore.s{$stage}_n2)) - 100 * (v(ab{$stage}) gt 0.3)
  meas tran lead_s{$stage}b2 max lead from=105n to=455n
end
foreach branch s1b1 s1b2 s2b1 s2b2 s3b1 s3b2
  let needed = needed + 1
  if lead_$branch > -1e9
    let found = found + 1
    if lead_$branch > gate_above_node_v
      let gate_above_node_v = lead_$branch
    end
  end
end

* ----------------------------------------------------------------------------
* Node against VIN as each boosted gate passes VIN + 0.7 V
* ----------------------------------------------------------------------------

* Branch 1 is boosted while CLK is high, branch 2 while it is low. Every
* running period of the window is read.
let boost_node_margin_v = 1e9
foreach stage 1 2 3
  foreach side 1 2
    let lead = v(xcore.s{$stage}_g$side) - vin_s{$stage} - 0.7
    let node_above_input = v(xcore.s{$stage}_n$side) - vin_s{$stage}
    foreach period 7 8 9 10 14 15 16 17
      let start = 5e-9 + 25e-9 * $period + 12.5e-9 * ($side - 1)
      let stop = start + 12.5e-9
      meas tran boost_s{$stage}b{$side}p$period when lead=0 rise=1 from=$&start to=$&stop
      meas tran margin_s{$stage}b{$side}p$period find node_above_input at=boost_s{$stage}b{$side}p$period
      let needed = needed + 1
      * An if line does not expand {$name}, so the name goes through a variable
      set margin = margin_s{$stage}b{$side}p$period
      if $margin < 1e9
        let found = found + 1
        if $margin < boost_node_margin_v
          let boost_node_margin_v = $margin
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Supply charge per running cycle and output level
* ----------------------------------------------------------------------------

meas tran charge_high integ i(vvddh) from=105n to=455n
meas tran charge_low integ i(vvddl) from=105n to=455n
meas tran vneg_mean_v avg v(vneg) from=105n to=455n
let needed = needed + 3
if charge_high < 1
  let found = found + 1
end
if charge_low < 1
  let found = found + 1
end
if vneg_mean_v < 1e9
  let found = found + 1
end
let vddh_charge_pc = -1e12 * charge_high / window_runs
let vddl_charge_pc = -1e12 * charge_low / window_runs

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Printed only when every measure above exists
echo "measures found: $&found of $&needed"
if found = needed
  echo "receive_overshoot_v = $&receive_overshoot_v"
  echo "deliver_undershoot_v = $&deliver_undershoot_v"
  echo "gate_above_node_v = $&gate_above_node_v"
  echo "boost_node_margin_v = $&boost_node_margin_v"
  echo "vddh_charge_pc = $&vddh_charge_pc"
  echo "vddl_charge_pc = $&vddl_charge_pc"
  echo "vneg_mean_v = $&vneg_mean_v"
else
  echo "error: a stage measure is missing; no figure printed"
end

write wave.raw
.endc
