* WISP-RAIL load step: four 1 to 2 mA steps at four clock phases
* ==============================================================================
* load_step.sp : droop and recovery for 1 to 2 mA steps
* ==============================================================================

.param trelease=20n
.include loop_top.inc

vvin vin_src 0 {vdd}

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* Steps come 33 clock periods plus a quarter apart, so the four land on four
* phases of the cycle. Each holds 2 mA for 0.3 us and returns over 0.1 us,
* slow beside the counter, so the return adds no transient of its own and
* the recovery is judged up to the next step. The last 0.15 us at 1 mA before
* a step gives its baseline.

.param period=16.667n
.param spacing={33 * period + period / 4}
.param edge=10n hold=0.3u fall=0.1u
.param t1=0.25u t2={t1 + spacing} t3={t1 + 2 * spacing} t4={t1 + 3 * spacing}

vsense vout load 0
iload  load 0 pwl(0 0 20n 0 70n 1m
+ {t1} 1m {t1 + edge} 2m {t1 + hold} 2m {t1 + hold + fall} 1m
+ {t2} 1m {t2 + edge} 2m {t2 + hold} 2m {t2 + hold + fall} 1m
+ {t3} 1m {t3 + edge} 2m {t3 + hold} 2m {t3 + hold + fall} 1m
+ {t4} 1m {t4 + edge} 2m {t4 + hold} 2m {t4 + hold + fall} 1m)

.ic v(vout)=0.9 v(xdut.vfb)=0.45

.option klu
.tran 0.1n 2.46u 0 1n

.control
set wr_singlescale
set wr_vecnames

* XSPICE bridges drop trtol to 1 unless told otherwise
set xtrtol=7
save v(vout) i(vsense)
run
rusage traniter tranpoints accept rejected
linearize
let vout = v(vout)
let iload = i(vsense)
wrdata wave.txt vout iload
.endc
