* drawdownpump pump stage alone, pumping from ground into a loaded hold capacitor
* ----------------------------------------------------------------------------
* pump_stage.sp   stage output after 40 cycles from rest
* ----------------------------------------------------------------------------

.param vdd = 3.3

* ----------------------------------------------------------------------------
* Supply and plates
* ----------------------------------------------------------------------------

Vvddh   vddh_source  0  {vdd}
Rvddh   vddh_source  vddh  0.5

* Paper order at 40 MHz, 0.5 ns edges: AA down, PA down, PB up, AB up, then
* AB down, PB down, PA up, AA up. Plates see a 20 Ohm driver, aux plates 200.
Vpa     pa_source  0  pulse({vdd} 0 1.5n 0.5n 0.5n 14.5n 25n)
Rpa     pa_source  pa  20
Vpb     pb_source  0  pulse(0 {vdd} 4n 0.5n 0.5n 9.5n 25n)
Rpb     pb_source  pb  20
Vaa     aa_source  0  pulse({vdd} 0 0 0.5n 0.5n 17.5n 25n)
Raa     aa_source  aa  200
Vab     ab_source  0  pulse(0 {vdd} 5.5n 0.5n 0.5n 6.5n 25n)
Rab     ab_source  ab  200

* ----------------------------------------------------------------------------
* Stage, hold capacitor and load
* ----------------------------------------------------------------------------

Xstage  0 vout n1 n2 g1 g2 bo1 bo2 bi1 bi2 bc1 bc2 pa pb aa ab vddh 0 pump_stage

* hold capacitor of pump_core, 16 units of 29.5 um
XCH     vout  0  sky130_fd_pr__cap_mim_m3_1 W=29.5 L=29.5 MF=16 m=16
Vload   vout  load  0
Rload   load  0  3k

.ic v(vout)=0 v(n1)=0 v(n2)=0 v(g1)=0 v(g2)=0

.control
set num_threads=1
tran 50p 1u

* Last cycle, as a share of the supply
meas tran vout_mean avg v(vout) from=975n to=1000n
meas tran supply_mean avg v(vddh) from=975n to=1000n
if vout_mean > -100 and supply_mean > 1
  let pumped_pct = -100 * vout_mean / supply_mean
  echo "pumped_pct = $&pumped_pct"
end
.endc
.end
