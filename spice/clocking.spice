* ----------------------------------------------------------------------------
* clocking.spice   four-phase sequencer, shifters and plate drivers
* ----------------------------------------------------------------------------

.subckt clocking CKG CLK SAMPLE PA1 PB1 AA1 AB1 PA2 PB2 AA2 AB2 PA3 PB3 AA3 AB3
+ VDDH VDDL GND

* Sequencer
Xsequencer CKG CLK DAA DAB PA_L PB_L AA_L AB_L SAMPLE VDDL GND phase_gen

* Level shifters, one per phase
Xshift_pa  PA_L PA_H VDDL VDDH GND level_shift
Xshift_pb  PB_L PB_H VDDL VDDH GND level_shift
Xshift_aa  AA_L AA_H VDDL VDDH GND level_shift
Xshift_ab  AB_L AB_H VDDL VDDH GND level_shift

* Plate drivers
* A plate rises once the other plate of its stage is down and goes strong
* once its aux plate is up, so the order within a stage is set here in the
* VDDH domain and not by a round trip through the sequencer. Each driver
* latches its interlock and times out either weak phase, because a stage
* whose output still sits above its input in a start can stall a weak edge.
Xdrive_pa1 PA_H PB1 AA1 PA1 VDDH GND plate_driver
Xdrive_pb1 PB_H PA1 AB1 PB1 VDDH GND plate_driver
Xdrive_pa2 PA_H PB2 AA2 PA2 VDDH GND plate_driver
Xdrive_pb2 PB_H PA2 AB2 PB2 VDDH GND plate_driver
Xdrive_pa3 PA_H PB3 AA3 PA3 VDDH GND plate_driver
Xdrive_pb3 PB_H PA3 AB3 PB3 VDDH GND plate_driver

* Auxiliary drivers, each gated by its own plate
Xdrive_aa1 AA_H PA1 AA1 VDDH GND aux_driver
Xdrive_ab1 AB_H PB1 AB1 VDDH GND aux_driver
Xdrive_aa2 AA_H PA2 AA2 VDDH GND aux_driver
Xdrive_ab2 AB_H PB2 AB2 VDDH GND aux_driver
Xdrive_aa3 AA_H PA3 AA3 VDDH GND aux_driver
Xdrive_ab3 AB_H PB3 AB3 VDDH GND aux_driver

* Aux plate detectors
* Only stage 1 is sensed. Stages 2 and 3 follow within a few hundred
* picoseconds, because each aux plate waits for its own plate.
Xdetect_aa AA1 DAA VDDH VDDL GND plate_detect
Xdetect_ab AB1 DAB VDDH VDDL GND plate_detect

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Plain capacitors below stand for routing between blocks, not for devices.

* sequencer to shifters
Cwire_pa_l  PA_L   GND  5f
Cwire_pb_l  PB_L   GND  5f
Cwire_aa_l  AA_L   GND  5f
Cwire_ab_l  AB_L   GND  5f

* shifters to the drivers of all three stages
Cwire_pa_h  PA_H   GND  60f
Cwire_pb_h  PB_H   GND  60f
Cwire_aa_h  AA_H   GND  60f
Cwire_ab_h  AB_H   GND  60f

* drivers to the pump capacitors
Cwire_pa1   PA1    GND  50f
Cwire_pb1   PB1    GND  50f
Cwire_aa1   AA1    GND  20f
Cwire_ab1   AB1    GND  20f
Cwire_pa2   PA2    GND  50f
Cwire_pb2   PB2    GND  50f
Cwire_aa2   AA2    GND  20f
Cwire_ab2   AB2    GND  20f
Cwire_pa3   PA3    GND  50f
Cwire_pb3   PB3    GND  50f
Cwire_aa3   AA3    GND  20f
Cwire_ab3   AB3    GND  20f

* detectors back to the sequencer
Cwire_daa   DAA    GND  20f
Cwire_dab   DAB    GND  20f

* sample clock to the comparator
Cwire_sample SAMPLE GND 20f

.ends clocking
