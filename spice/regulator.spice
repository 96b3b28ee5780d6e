* ----------------------------------------------------------------------------
* regulator.spice   divider, tap select and comparator for VNEG
* ----------------------------------------------------------------------------

.subckt regulator VREF VNEG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SAMPLE DEC VDDL GND

* string
xdiv VREF VNEG
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ GND divider

* tap tree and replica
xsel
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE REF VDDL GND tap_select

* comparator
xcmp SENSE REF SAMPLE DEC DECB VDDL GND strongarm

* Estimated wire loads. The tap bus runs about 100 um from the string to the
* tree; SENSE and REF are routed as a matched pair so that kickback stays
* common-mode.
ctap0  TAP0  GND 3f
ctap1  TAP1  GND 3f
ctap2  TAP2  GND 3f
ctap3  TAP3  GND 3f
ctap4  TAP4  GND 3f
ctap5  TAP5  GND 3f
ctap6  TAP6  GND 3f
ctap7  TAP7  GND 3f
ctap8  TAP8  GND 3f
ctap9  TAP9  GND 3f
ctap10 TAP10 GND 3f
ctap11 TAP11 GND 3f
ctap12 TAP12 GND 3f
ctap13 TAP13 GND 3f
ctap14 TAP14 GND 3f
ctap15 TAP15 GND 3f
ctap16 TAP16 GND 3f
ctap17 TAP17 GND 3f
ctap18 TAP18 GND 3f
ctap19 TAP19 GND 3f
ctap20 TAP20 GND 3f
ctap21 TAP21 GND 3f
ctap22 TAP22 GND 3f
ctap23 TAP23 GND 3f
ctap24 TAP24 GND 3f
ctap25 TAP25 GND 3f
ctap26 TAP26 GND 3f
ctap27 TAP27 GND 3f
ctap28 TAP28 GND 3f
ctap29 TAP29 GND 3f
ctap30 TAP30 GND 3f
ctap31 TAP31 GND 3f
csense SENSE GND 5f
cref   REF   GND 5f

.ends regulator
