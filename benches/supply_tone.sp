* WISP-RAIL supply tone: 20 mV at 1 MHz on VIN, 5 mA
* ==============================================================================
* supply_tone.sp : 1 MHz VIN tone reaching VOUT at 5 mA
* ==============================================================================

.include ../circuits/wisp_rail.spice
.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include ../circuits/power_array.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/output_cap.spice
.include code_sense.inc

* supply with tone, clock, reference and reset
vvin  vin_src 0 sin({vdd} 20m 1meg)
rvin  vin_src vin 0.2
vclk  clk_src 0 pulse(0 {vdd} 2n 100p 100p 8.233n 16.667n)
rclk  clk_src clk 200
vvref vref_src 0 0.45
rvref vref_src vref 10k
vrst  rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst  rst_src rst_n 1k

xdut vin 0 vout vref clk rst_n wisp_rail

* load
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 520n 5m)

.ic v(vout)=0.9 v(xdut.vfb)=0.45

* Loop runs use SPICE's default reltol. The block benches' 1e-4 takes three
* times the time points here, and no loop figure needs better than 1 mV.
.option reltol=1e-3

.tran 0.1n 4u

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) v(vin)
run
linearize
let vout = v(vout)
let vin = v(vin)
wrdata wave.txt vout vin
.endc
