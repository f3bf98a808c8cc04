* WISP-RAIL regulation: start-up, then 0.2, 1 and 5 mA over 6 us
* ==============================================================================
* regulation.sp : start-up and mean VOUT at three loads
* ==============================================================================

.include ../circuits/wisp_rail.spice
.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include ../circuits/power_array.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/output_cap.spice
.include code_sense.inc

* supply, clock, reference and reset
vvin  vin_src 0 pwl(0 0 100n {vdd})
rvin  vin_src vin 0.2
vclk  clk_src 0 pulse(0 {vdd} 2n 100p 100p 8.233n 16.667n)
rclk  clk_src clk 200
vvref vref_src 0 0.45
rvref vref_src vref 10k
vrst  rst_src 0 pwl(0 0 300n 0 300.1n {vdd})
rrst  rst_src rst_n 1k

xdut vin 0 vout vref clk rst_n wisp_rail

* load
* 0.2 mA from reset release, 1 mA from 2.5 us and 5 mA from 4 us
vsense vout load 0
iload  load 0 pwl(0 0 300n 0 350n 0.2m 2.5u 0.2m 2.6u 1m 4u 1m 4.3u 5m)

* Loop runs use SPICE's default reltol. The block benches' 1e-4 takes three
* times the time points here, and no loop figure needs better than 1 mV.
.option reltol=1e-3

.tran 0.1n 6u

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) v(code) i(vsense) v(rst_n)
run
linearize
let vout = v(vout)
let code = v(code)
let iload = i(vsense)
let rst = v(rst_n)
wrdata wave.txt vout code iload rst
.endc
