* WISP-RAIL regulation: start-up, then 0.2, 1 and 5 mA over 3.65 us
* ==============================================================================
* regulation.sp : start-up and mean VOUT at three loads
* ==============================================================================

.param trelease=110n
.include loop_top.inc

vvin vin_src 0 pwl(0 0 100n {vdd})

* load
* Each level is judged over its last 0.5 us. Start-up gets 1.4 us before the
* 0.2 mA window, because the counter overshoots and only the 0.2 mA sink
* brings VOUT back down (about 220 mV at 0.2 mV/ns at tt). The 1 mA step
* gets 0.25 us and the slower 5 mA ramp 0.25 us after it ends.
vsense vout load 0
iload  load 0 pwl(0 0 110n 0 160n 0.2m 2u 0.2m 2.05u 1m 2.8u 1m 2.9u 5m)

.option klu
.tran 0.1n 3.65u 0 1n

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) v(code) i(vsense) v(rst_n)
run
rusage traniter tranpoints accept rejected
linearize
let vout = v(vout)
let code = v(code)
let iload = i(vsense)
let rst = v(rst_n)
wrdata wave.txt vout code iload rst
.endc
