* WISP-RAIL quiescent: VIN current at no load, clock running, 0.3 us
* ==============================================================================
* quiescent.sp : VIN current at no load, controller as routed kit cells
* ==============================================================================

.param trelease=20n
.include regulator.inc

* Written by the build from the routed controller, with a zero-volt source
* in its own supply.
.include ../build/controller/wisp_ctrl_cells.spice

vvin vin_src 0 {vdd}

.ic v(vout)=0.9 v(xdut.vfb)=0.45

* The controller's cells put a 1 us run at 16 CPU minutes. Both currents are
* flat from 0.1 us on, so the run stops at 0.3 us and its second half is
* averaged.
.option klu
.tran 0.1n 0.3u 0 1n

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(v.xdut.xctrl.vsupply) v(xdut.clkc_b) v(xdut.en0) v(vout)
run
rusage traniter tranpoints accept rejected
linearize
let ivin = i(vvin)
let ictrl = i(v.xdut.xctrl.vsupply)
let clkc = v(xdut.clkc_b)
let en0 = v(xdut.en0)
let vout = v(vout)
wrdata wave.txt ivin ictrl clkc en0 vout
.endc
