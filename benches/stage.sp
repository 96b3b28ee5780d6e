* drawdownpump pump stages driven by the real clocking chain
* ----------------------------------------------------------------------------
* stage.sp   boost timing and gate clamping, every period running
* ----------------------------------------------------------------------------

.include pump_harness.spice

* Regulation levels, t1 state of every stage
.ic v(vneg)=-6 v(xcore.x1)=-2 v(xcore.x2)=-4
.ic v(xcore.s1_n1)=-2 v(xcore.s1_n2)=0 v(xcore.s1_g1)=-2 v(xcore.s1_g2)=2.5 v(xcore.s1_bo1)=-2 v(xcore.s1_bo2)=-2 v(xcore.s1_bi1)=-2 v(xcore.s1_bi2)=0 v(xcore.s1_bc1)=-2 v(xcore.s1_bc2)=0
.ic v(xcore.s2_n1)=-4 v(xcore.s2_n2)=-2 v(xcore.s2_g1)=-4 v(xcore.s2_g2)=0.5 v(xcore.s2_bo1)=-4 v(xcore.s2_bo2)=-4 v(xcore.s2_bi1)=-4 v(xcore.s2_bi2)=-2 v(xcore.s2_bc1)=-4 v(xcore.s2_bc2)=-2
.ic v(xcore.s3_n1)=-6 v(xcore.s3_n2)=-4 v(xcore.s3_g1)=-6 v(xcore.s3_g2)=-1.5 v(xcore.s3_bo1)=-6 v(xcore.s3_bo2)=-6 v(xcore.s3_bi1)=-6 v(xcore.s3_bi2)=-4 v(xcore.s3_bc1)=-6 v(xcore.s3_bc2)=-4

.control
set num_threads=1
* The print step also caps the time step; 20 ps and 100 ps gave the same
* figures within 2 % at tt in half the time.
tran 100p 250n

* Gate above its own node while the aux plate is low
let gate_above_node_v = -10
let over = (v(xcore.s1_g1) - v(xcore.s1_n1)) - 100 * (v(aa1) gt 0.3)
meas tran over_s1b1 max over from=100n to=250n
if over_s1b1 > gate_above_node_v
  let gate_above_node_v = over_s1b1
end
let over = (v(xcore.s1_g2) - v(xcore.s1_n2)) - 100 * (v(ab1) gt 0.3)
meas tran over_s1b2 max over from=100n to=250n
if over_s1b2 > gate_above_node_v
  let gate_above_node_v = over_s1b2
end
let over = (v(xcore.s2_g1) - v(xcore.s2_n1)) - 100 * (v(aa2) gt 0.3)
meas tran over_s2b1 max over from=100n to=250n
if over_s2b1 > gate_above_node_v
  let gate_above_node_v = over_s2b1
end
let over = (v(xcore.s2_g2) - v(xcore.s2_n2)) - 100 * (v(ab2) gt 0.3)
meas tran over_s2b2 max over from=100n to=250n
if over_s2b2 > gate_above_node_v
  let gate_above_node_v = over_s2b2
end
let over = (v(xcore.s3_g1) - v(xcore.s3_n1)) - 100 * (v(aa3) gt 0.3)
meas tran over_s3b1 max over from=100n to=250n
if over_s3b1 > gate_above_node_v
  let gate_above_node_v = over_s3b1
end
let over = (v(xcore.s3_g2) - v(xcore.s3_n2)) - 100 * (v(ab3) gt 0.3)
meas tran over_s3b2 max over from=100n to=250n
if over_s3b2 > gate_above_node_v
  let gate_above_node_v = over_s3b2
end

* Node against VIN as the boosted gate passes VIN + 0.7 V
let boost_node_margin_v = 10
let lead = v(xcore.s1_g1) - 0 - 0.7
let node_above_input = v(xcore.s1_n1) - 0
meas tran boost_s1b1 when lead=0 rise=last
meas tran margin_s1b1 find node_above_input at=boost_s1b1
if margin_s1b1 < boost_node_margin_v
  let boost_node_margin_v = margin_s1b1
end
let lead = v(xcore.s1_g2) - 0 - 0.7
let node_above_input = v(xcore.s1_n2) - 0
meas tran boost_s1b2 when lead=0 rise=last
meas tran margin_s1b2 find node_above_input at=boost_s1b2
if margin_s1b2 < boost_node_margin_v
  let boost_node_margin_v = margin_s1b2
end
let lead = v(xcore.s2_g1) - v(xcore.x1) - 0.7
let node_above_input = v(xcore.s2_n1) - v(xcore.x1)
meas tran boost_s2b1 when lead=0 rise=last
meas tran margin_s2b1 find node_above_input at=boost_s2b1
if margin_s2b1 < boost_node_margin_v
  let boost_node_margin_v = margin_s2b1
end
let lead = v(xcore.s2_g2) - v(xcore.x1) - 0.7
let node_above_input = v(xcore.s2_n2) - v(xcore.x1)
meas tran boost_s2b2 when lead=0 rise=last
meas tran margin_s2b2 find node_above_input at=boost_s2b2
if margin_s2b2 < boost_node_margin_v
  let boost_node_margin_v = margin_s2b2
end
let lead = v(xcore.s3_g1) - v(xcore.x2) - 0.7
let node_above_input = v(xcore.s3_n1) - v(xcore.x2)
meas tran boost_s3b1 when lead=0 rise=last
meas tran margin_s3b1 find node_above_input at=boost_s3b1
if margin_s3b1 < boost_node_margin_v
  let boost_node_margin_v = margin_s3b1
end
let lead = v(xcore.s3_g2) - v(xcore.x2) - 0.7
let node_above_input = v(xcore.s3_n2) - v(xcore.x2)
meas tran boost_s3b2 when lead=0 rise=last
meas tran margin_s3b2 find node_above_input at=boost_s3b2
if margin_s3b2 < boost_node_margin_v
  let boost_node_margin_v = margin_s3b2
end

echo "gate_above_node_v = $&gate_above_node_v"
echo "boost_node_margin_v = $&boost_node_margin_v"
.endc
