* model_dither bench: array overhead current at the 5 mA code
* ==============================================================================
* model_dither.sp : array VIN current less output current, code dithering
* ==============================================================================

.include ../circuits/power_array.spice
.include model_enable.inc

* The code toggles between code and code + 1 at every decision, as the loop
* does around a load between codes. The parameter code comes from the
* script that runs this deck.
vcode  code     0 pulse({code} {code + 1} 2n 100p 100p 8.233n 16.667n)
vvin   vin_src  0 {vdd}
rvin   vin_src  vin  0.2
vhold  hold_src 0 0.9
rhold  hold_src vout 0.2

xarray vin 0 vout
+ en0  en1  en2  en3  en4  en5  en6  en7  en8  en9  en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ power_array

.tran 0.1n 54n

.control
save i(vhold) i(vvin)
run
let ivin = 1
let iout = -1
meas tran ivin avg i(vvin)  from=20.667n to=54n
meas tran iout avg i(vhold) from=20.667n to=54n
if ivin < 0 & iout > 0
  let overhead_ua = -1e6 * (ivin + iout)
  let output_ma = 1e3 * iout
  print overhead_ua output_ma
end
.endc
