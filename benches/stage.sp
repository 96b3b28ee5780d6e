* drawdownpump pump stages driven by the real clocking chain
* ----------------------------------------------------------------------------
* stage.sp   node excursions, boost timing and gate clamping
* ----------------------------------------------------------------------------

.include pump_harness.spice

* ----------------------------------------------------------------------------
* Clock gate of the bench
* ----------------------------------------------------------------------------

* CKG follows CLK in each period after a CLK fall that found VNEG above
* -6.0 V, as the controller's trip does, so the run and skip pattern is set
* by the load and VNEG stays at the regulated level. A fixed pattern of four
* runs and three skips took VNEG to -6.8 V at slow and -7.6 V at fast by the
* end of its window at 0.1 mA. The first period always runs.
Atrip   [vneg]  [vneg_high]  trip_sense
Aclock  [clk]   [clock_high]  clock_sense
Afall   clock_high  clock_low  clock_invert
Alatch  vneg_high  clock_low  NULL  NULL  run_next  NULL  run_latch
Agate   [clock_high run_next]  gated_clock  gate_and
Adrive  [gated_clock]  [ckg_source]  gate_drive
Rckg    ckg_source   ckg  50

.model trip_sense   adc_bridge(in_low=-6.0 in_high=-6.0 rise_delay=10p fall_delay=10p)
.model clock_sense  adc_bridge(in_low={vddl / 2} in_high={vddl / 2} rise_delay=10p fall_delay=10p)
.model clock_invert d_inverter(rise_delay=10p fall_delay=10p)
.model run_latch    d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=1 rise_delay=10p fall_delay=10p)
.model gate_and     d_and(rise_delay=10p fall_delay=10p)
.model gate_drive   dac_bridge(out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise=200p t_fall=200p)

* At 0.1 mA a firing is one cycle every 15 (slow) to 37 (fast) periods, so
* the window runs to period 78 to hold at least two firings at every corner.
* At 1 mA the pump runs one to three periods between skips.
.param window_periods = {rload > 30k ? 78 : 18}
.csparam window_stop_period = {window_periods}
.csparam window_start = 105n
.csparam window_stop = {5n + 25n * window_periods}
.csparam run_stop = {10n + 25n * window_periods}
.csparam gate_level = {vddl / 2}

* Regulation levels, t1 state of every stage
.ic v(vneg)=-6 v(xcore.x1)=-2 v(xcore.x2)=-4
.ic v(xcore.s1_n1)=-2 v(xcore.s1_n2)=0 v(xcore.s1_g1)=-2 v(xcore.s1_g2)=2.5 v(xcore.s1_bo1)=-2 v(xcore.s1_bo2)=-2 v(xcore.s1_bi1)=-2 v(xcore.s1_bi2)=0 v(xcore.s1_bc1)=-2 v(xcore.s1_bc2)=0
.ic v(xcore.s2_n1)=-4 v(xcore.s2_n2)=-2 v(xcore.s2_g1)=-4 v(xcore.s2_g2)=0.5 v(xcore.s2_bo1)=-4 v(xcore.s2_bo2)=-4 v(xcore.s2_bi1)=-4 v(xcore.s2_bi2)=-2 v(xcore.s2_bc1)=-4 v(xcore.s2_bc2)=-2
.ic v(xcore.s3_n1)=-6 v(xcore.s3_n2)=-4 v(xcore.s3_g1)=-6 v(xcore.s3_g2)=-1.5 v(xcore.s3_bo1)=-6 v(xcore.s3_bo2)=-6 v(xcore.s3_bi1)=-6 v(xcore.s3_bi2)=-4 v(xcore.s3_bc1)=-6 v(xcore.s3_bc2)=-4

.control
set num_threads=1
* The print step also caps the time step; 20 ps and 100 ps gave the same
* figures within 2 % at tt in half the time. The window starts at period 4
* and ends as period window_stop_period begins.
tran 100p $&run_stop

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
if last_time > window_stop - 0.1e-9
  let found = found + 1
end

* ----------------------------------------------------------------------------
* Running periods
* ----------------------------------------------------------------------------

* A period runs when CKG is high a quarter period after CLK rises. The
* window must hold running periods, skipped periods and first cycles after
* a skip, or no figure is printed.
let window_runs = 0
let window_skips = 0
let window_first = 0
let running = 0 * vector(window_stop_period)
let period = 3
while period < window_stop_period
  let sample_time = 5e-9 + 25e-9 * period + 6.25e-9
  meas tran gate_p$&period find v(ckg) at=$&sample_time
  let needed = needed + 1
  * A CKG caught between its levels is a clock fault, not a decision
  set gate = gate_p$&period
  if $gate > -1e9
    if abs($gate - gate_level) > 0.8 * gate_level
      let found = found + 1
    end
    if $gate > gate_level
      let running[$&period] = 1
    end
  end
  let period = period + 1
end
let period = 4
while period < window_stop_period
  if running[period] > 0.5
    let window_runs = window_runs + 1
    if running[period - 1] < 0.5
      let window_first = window_first + 1
    end
  else
    let window_skips = window_skips + 1
  end
  let period = period + 1
end
let needed = needed + 3
if window_runs > 1.5
  let found = found + 1
end
if window_skips > 0.5
  let found = found + 1
end
if window_first > 1.5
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
    meas tran above_s{$stage}b$side max above from=$&window_start to=$&window_stop
    meas tran below_s{$stage}b$side max below from=$&window_start to=$&window_stop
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
  meas tran lead_s{$stage}b1 max lead from=$&window_start to=$&window_stop
  let lead = (v(xcore.s{$stage}_g2) - v(xcore.s{$stage}_n2)) - 100 * (v(ab{$stage}) gt 0.3)
  meas tran lead_s{$stage}b2 max lead from=$&window_start to=$&window_stop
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
* running period of the window is read. A gate that never passes VIN +
* 0.7 V in its half period leaves its switch off, so the margin is then how
* far the gate stayed below that level, which is negative.
let boost_node_margin_v = 1e9
foreach stage 1 2 3
  foreach side 1 2
    let lead = v(xcore.s{$stage}_g$side) - vin_s{$stage} - 0.7
    let node_above_input = v(xcore.s{$stage}_n$side) - vin_s{$stage}
    let period = 4
    while period < window_stop_period
      if running[period] > 0.5
        let start = 5e-9 + 25e-9 * period + 12.5e-9 * ($side - 1)
        let stop = start + 12.5e-9
        set name = s{$stage}b{$side}p$&period
        meas tran highest_$name max lead from=$&start to=$&stop
        let needed = needed + 1
        * An if line does not expand {$name}, so the name goes through a variable
        set highest = highest_$name
        if $highest > -1e9
          if $highest < 0
            let found = found + 1
            if $highest < boost_node_margin_v
              let boost_node_margin_v = $highest
            end
          else
            meas tran boost_$name when lead=0 rise=1 from=$&start to=$&stop
            meas tran margin_$name find node_above_input at=boost_$name
            set margin = margin_$name
            if $margin < 1e9
              let found = found + 1
              if $margin < boost_node_margin_v
                let boost_node_margin_v = $margin
              end
            end
          end
        end
      end
      let period = period + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Supply charge per running cycle and output level
* ----------------------------------------------------------------------------

meas tran charge_high integ i(vvddh) from=$&window_start to=$&window_stop
meas tran charge_low integ i(vvddl) from=$&window_start to=$&window_stop
meas tran vneg_mean_v avg v(vneg) from=$&window_start to=$&window_stop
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
  echo "window_runs = $&window_runs"
  echo "window_first_cycles = $&window_first"
else
  echo "error: a stage measure is missing; no figure printed"
end

write wave.raw
.endc
