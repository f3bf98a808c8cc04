* WISP-RAIL load step: four 1 to 2 mA steps at four clock phases
* ==============================================================================
* load_step.sp : droop and recovery for 1 to 2 mA steps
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
* Each step comes 0.8 us plus a quarter clock period after the one before,
* so the four steps fall on four phases of the 16.667 ns cycle.
.param period=16.667n
.param t1=0.8u t2={1.6u + period/4} t3={2.4u + period/2} t4={3.2u + 3*period/4}
.param edge=10n hold=0.55u
vsense vout load 0
iload  load 0 pwl(0 0 20n 0 120n 1m
+ {t1} 1m {t1+edge} 2m {t1+hold} 2m {t1+hold+edge} 1m
+ {t2} 1m {t2+edge} 2m {t2+hold} 2m {t2+hold+edge} 1m
+ {t3} 1m {t3+edge} 2m {t3+hold} 2m {t3+hold+edge} 1m
+ {t4} 1m {t4+edge} 2m {t4+hold} 2m {t4+hold+edge} 1m)

.ic v(vout)=0.9 v(xdut.vfb)=0.45

* Loop runs use SPICE's default reltol. The block benches' 1e-4 takes three
* times the time points here, and no loop figure needs better than 1 mV.
.option reltol=1e-3

.tran 0.1n 3.95u

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) i(vsense)
run
linearize
let vout = v(vout)
let iload = i(vsense)
wrdata wave.txt vout iload
.endc
