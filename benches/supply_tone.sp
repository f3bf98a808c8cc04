* WISP-RAIL supply tone: 20 mV at 1 MHz on VIN, 5 mA
* ==============================================================================
* supply_tone.sp : 1 MHz VIN tone reaching VOUT at 5 mA
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 sin({vdd} 20m 1meg)

* load
* The sink reaches 5 mA at 170 ns, and the tone is judged over the two
* periods from 0.25 us.
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 170n 5m)

.ic v(vout)=0.9 v(xdut.vfb)=0.45

.tran 0.1n 2.25u

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) v(vin) v(code) v(clk)
run
rusage traniter tranpoints accept rejected
linearize
let vout = v(vout)
let vin = v(vin)
let code = v(code)
let clk = v(clk)
wrdata wave.txt vout vin code clk
.endc
