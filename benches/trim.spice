* ----------------------------------------------------------------------------
* trim.spice   trim code of the typical trim, shared by the benches
* ----------------------------------------------------------------------------

* Code 15 was chosen by a sweep of codes 14 to 18 at tt until the trim
* bench exists; the sweep is recorded in the README.
.param trim_code = 15

* Bits of the code (bit 4 is the most significant)
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
