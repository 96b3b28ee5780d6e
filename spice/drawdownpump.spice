* ----------------------------------------------------------------------------
* drawdownpump.spice   regulated -6.0 V charge pump, top level
* ----------------------------------------------------------------------------

.subckt drawdownpump VDDH VDDL GND VREF CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ VNEG READY

* Controller, synthesised to kit cells, and its reference detector
Xcontrol   CLK EN DEC VREF_OK CKG READY VDDL GND pump_ctrl
Xvref      VREF VREF_OK VDDL GND vref_detect

* Sequencer, shifters and drivers
Xclocking  CKG CLK SAMPLE PA1 PB1 AA1 AB1 PA2 PB2 AA2 AB2 PA3 PB3 AA3 AB3
+ VDDH VDDL GND clocking

* Pump stages and reservoir
Xcore      VNEG PA1 PB1 AA1 AB1 PA2 PB2 AA2 AB2 PA3 PB3 AA3 AB3 VDDH GND
+ pump_core

* Divider, trim and comparator
Xregulator VREF VNEG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SAMPLE DEC VDDL GND
+ regulator

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Plain capacitors below stand for routing between blocks, not for devices.

Cwire_clk    CLK    GND  30f
Cwire_ckg    CKG    GND  30f
Cwire_dec    DEC    GND  20f
Cwire_ok     VREF_OK GND 10f
Cwire_vneg   VNEG   GND  100f

.ends drawdownpump
