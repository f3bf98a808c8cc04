* model_path bench: loop latency with VOUT forced through a droop
* ==============================================================================
* model_path.sp : first array step after a load step, VOUT forced
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* ------------------------------------------------------------------------------
* VOUT forced
* ------------------------------------------------------------------------------
* VOUT starts at top, where every decision counts down, and moves slowly to
* rest, just above the level at which the first copy counts up, so the code
* stays at 0. The first cycles after the start run at top because the
* comparators leave their initial state there. From tstep it falls as the open loop would under the load step
* (high - low) over edge on the fitted capacitance cap: a parabola through
* the edge and a ramp after it. The source takes the array current. The
* parameters top, rest, tstep, low, high, edge and cap come from the script
* that runs this deck.

.param slope={(high - low) / cap}
vhold hold_src 0 pwl(0 {top} 40n {top} 70n {rest} {tstep} {rest}
+ {tstep + edge / 4}  {rest - slope * edge / 32}
+ {tstep + edge / 2}  {rest - slope * edge / 8}
+ {tstep + 3 * edge / 4} {rest - slope * 9 * edge / 32}
+ {tstep + edge}      {rest - slope * edge / 2}
+ {tstep + 60n}       {rest - slope * (60n - edge / 2)})
rhold hold_src vout 0.2

.ic v(vout)={top} v(xdut.vfb)={top / 2}
.tran 0.1n {tstep + 40n}

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(clk) v(vout) i(vhold) i(vvin)
run
rusage traniter tranpoints accept rejected
linearize
let clk = v(clk)
let vout = v(vout)
let ihold = i(vhold)
let ivin = -i(vvin)
wrdata wave.txt clk vout ihold ivin
.endc
