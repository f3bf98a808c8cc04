* model_array bench: array current over code and VOUT
* ==============================================================================
* model_array.sp : array current over code and VOUT for the loop model
* ==============================================================================

.include ../circuits/power_array.spice
.include model_enable.inc

vvin   vin_src  0 {vdd}
rvin   vin_src  vin  0.2
vhold  hold_src 0 0.9
rhold  hold_src vout 0.2
vcode  code     0 0

xarray vin 0 vout
+ en0  en1  en2  en3  en4  en5  en6  en7  en8  en9  en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ power_array

* ------------------------------------------------------------------------------
* Grid
* ------------------------------------------------------------------------------
* VOUT from 0.78 to 0.92 V at every code. The table holds the VOUT reached
* behind the 0.2 Ohm, the current into VOUT and the current from VIN.

.dc vhold 0.78 0.92 0.01 vcode 0 32 1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(code) i(vhold) i(vvin)
run
let vout = v(vout)
let code = v(code)
let iout = i(vhold)
let ivin = -i(vvin)
wrdata grid.txt vout code iout ivin
.endc
