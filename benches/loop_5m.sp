* WISP-RAIL held load: whole loop at one load with the code trace
* ==============================================================================
* loop_5m.sp : limit cycle at a held load, 5 mA unless swept
* ==============================================================================

.param trelease=20n
.param iload=5m
.include loop_top.inc

vvin vin_src 0 {vdd}

* load
* The sink ramps in over 200 ns from VOUT = 0.9 V, and the last 0.5 us of
* the run is judged.
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 220n {iload})

.ic v(vout)=0.9 v(xdut.vfb)=0.45

* Copy A's stage inputs start near their trip, as an auto-zero leaves them.
* Copy A compares while CLK is low, and at t=0 X1, X2 and X3 hold only leakage
* against rshunt, on which the operating point stops for some mismatch draws
* at ff_cold.
.ic v(xdut.xcmpa.x1)={0.45*vdd} v(xdut.xcmpa.x2)={0.45*vdd} v(xdut.xcmpa.x3)={0.45*vdd}

.option klu
.tran 0.1n 1.2u 0 1n

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(vout) v(code) v(clk)
run
linearize
let vout = v(vout)
let code = v(code)
let clk = v(clk)
wrdata wave.txt vout code clk
.endc
