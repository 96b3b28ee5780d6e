* drawdownpump VREF detector trip
* ----------------------------------------------------------------------------
* vref_detect.sp   VREF level at which the detector reports a reference
* ----------------------------------------------------------------------------

* Bench defaults for hand runs; signoff's corner values come later and win.
.param vdd = 3.3 vddl = 1.8

Vvddl   vddl_source  0  {vddl}
Rvddl   vddl_source  vddl  1
Vvref   vref_source  0  1.2
Rvref   vref_source  vref  100

Xdetect vref ok vddl 0 vref_detect

* D input of the controller's first synchroniser flop and its wire
Cok     ok  0  5f

.control
set num_threads=1

dc vvref 0 1.2 1m
let half = 0.5 * v(vddl)
let level = v(ok) - half
let threshold = -1
meas dc threshold when level=0 rise=1
let low_ok = -1
let high_ok = -1
meas dc low_ok find v(ok) at=0.2
meas dc high_ok find v(ok) at=1.0

* Every measure must exist, and OK must be a logic level at 0.2 V and 1.0 V.
if (threshold > 0) & (low_ok > -0.5) & (low_ok < 0.1 * v(vddl)[0]) & (high_ok > 0.9 * v(vddl)[0])
  echo "threshold_v = $&threshold"
else
  echo "vref_detect: the detector never switched between 0 and 1.2 V"
end
.endc
