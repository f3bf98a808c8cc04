* WISP-RAIL function: whole loop at 1 mA for 0.6 us
* ==============================================================================
* function.sp : whole loop at 1 mA from VOUT = 0.9 V
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* load
* The sink ramps in over 50 ns, so the counter climbs from code 0 without a
* start-up droop.
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 70n 1m)

.ic v(vout)=0.9 v(xdut.vfb)=0.45

.option klu
.tran 0.1n 0.6u 0 1n

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) v(code) i(vsense)
run
rusage traniter tranpoints accept rejected
linearize
let vout = v(vout)
let code = v(code)
let iload = i(vsense)
wrdata wave.txt vout code iload
.endc
