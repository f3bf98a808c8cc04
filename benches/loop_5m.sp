* WISP-RAIL limit cycle: whole loop at 5 mA with the code trace
* ==============================================================================
* loop_5m.sp : 5 mA limit cycle, VOUT and code
* ==============================================================================

.include ../circuits/wisp_rail.spice
.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include ../circuits/power_array.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/output_cap.spice
.include code_sense.inc

* supply, clock, reference and reset
vvin  vin_src 0 {vdd}
rvin  vin_src vin 0.2
vclk  clk_src 0 pulse(0 {vdd} 2n 100p 100p 8.233n 16.667n)
rclk  clk_src clk 200
vvref vref_src 0 0.45
rvref vref_src vref 10k
vrst  rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_src rst_n 1k

xdut vin 0 vout vref clk rst_n wisp_rail

* load
.param iload=5m
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 220n {iload})

.ic v(vout)=0.9 v(xdut.vfb)=0.45
.option reltol=1e-3
.tran 0.1n 1.2u

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(vout) v(code) v(clk)
run
rusage totcputime
linearize
let vout = v(vout)
let code = v(code)
let clk = v(clk)
wrdata wave.txt vout code clk
.endc
