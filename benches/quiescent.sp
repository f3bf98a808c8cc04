* WISP-RAIL quiescent: VIN current at no load, clock running, 1 us
* ==============================================================================
* quiescent.sp : VIN current at no load
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

.ic v(vout)=0.9 v(xdut.vfb)=0.45

.tran 0.1n 1u

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save i(vvin)
run
rusage traniter tranpoints accept rejected
linearize
let ivin = i(vvin)
wrdata wave.txt ivin
.endc
