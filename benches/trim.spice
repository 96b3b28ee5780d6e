* ----------------------------------------------------------------------------
* trim.spice   trim code of the typical trim, shared by the benches
* ----------------------------------------------------------------------------

* Code 16 is the design point until the trim bench chooses the code.
.param trim_code = 16
.param trim_bit0 = 0 trim_bit1 = 0 trim_bit2 = 0 trim_bit3 = 0 trim_bit4 = 1
