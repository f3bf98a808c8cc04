* model_trip bench: VOUT at which the loop's first decision counts up
* ==============================================================================
* model_trip.sp : slow VOUT ramp through the comparators' trip
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* ------------------------------------------------------------------------------
* VOUT forced
* ------------------------------------------------------------------------------
* VOUT rests at top, where every decision counts down, and falls from start
* at 0.1 mV/ns, slow beside the decisions, although the derivative cap moves
* the level found by a few millivolts at this slope. The parameters top,
* start and stop come from the script that runs this deck.

vhold hold_src 0 pwl(0 {top} {start} {top} {stop} {top - 1e5 * (stop - start)})
rhold hold_src vout 0.2

.ic v(vout)={top} v(xdut.vfb)={top / 2}
.tran 0.1n {stop}

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(clk) v(vout) i(vhold)
run
rusage traniter tranpoints accept rejected
linearize
let clk = v(clk)
let vout = v(vout)
let ihold = i(vhold)
wrdata wave.txt clk vout ihold
.endc
