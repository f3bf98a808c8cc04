* lag_path bench: CLK edge to the array current step, VOUT held
* ==============================================================================
* lag_path.sp : CLK edge to array current step
* ==============================================================================

.include ../circuits/wisp_rail.spice
.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include ../circuits/power_array.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/output_cap.spice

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

* VOUT held
* 6 mV low, so every decision counts up from reset, then 6 mV high from
* 120 ns, so the code steps down again. The source takes the array current.
vhold hold_src 0 pwl(0 0.894 120n 0.894 120.2n 0.906)
rhold hold_src vout 0.2

.ic v(vout)=0.894 v(xdut.vfb)=0.447
.option reltol=1e-3
.tran 0.1n 220n

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(clk) i(vhold)
run
linearize
let clk = v(clk)
let iarray = i(vhold)
wrdata wave.txt clk iarray
.endc
