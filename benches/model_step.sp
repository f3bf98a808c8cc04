* model_step bench: one load step of the whole loop at the model's phase
* ==============================================================================
* model_step.sp : transistor droop for the loop model
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* The sink ramps to low over 50 ns after reset, then steps to high over edge
* at tstep. The parameters tstep, low, high, edge and stop come from the
* script that runs this deck.

vsense vout load 0
iload  load 0 pwl(0 0 20n 0 70n {low} {tstep} {low} {tstep + edge} {high})

.ic v(vout)=0.9 v(xdut.vfb)=0.45
.tran 0.1n {stop}

.control
set wr_singlescale
set wr_vecnames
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
