* lag_path bench: CLK edge to the array current step, VOUT held
* ==============================================================================
* lag_path.sp : CLK edge to array current step
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* VOUT held
* 6 mV low, so every decision counts up from reset, then 6 mV high from
* 120 ns, so the code steps down again. The source takes the array current.
vhold hold_src 0 pwl(0 0.894 120n 0.894 120.2n 0.906)
rhold hold_src vout 0.2

.ic v(vout)=0.894 v(xdut.vfb)=0.447
.option klu
.tran 0.1n 220n 0 1n

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(clk) v(xdut.clkc) i(vhold)
run
linearize
let clk = v(clk)
let clkc = v(xdut.clkc)
let iarray = i(vhold)
wrdata wave.txt clk clkc iarray
.endc
