* offset bench: comparator trip points on a slow VFB ramp up and down
* ==============================================================================
* offset.sp : PDA comparator offset after auto-zero
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include ../circuits/phase_generator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param tper=16.6667n
.param tstart={3 * tper}
.param span=5m

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vin   vin_src 0 {vdd}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {vdd}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

vout  vout_src 0 0.9
rout  vout_src vout 0.2

* 50 decisions up and 50 down, 0.2 mV apart
vfb   vfb_src 0 pwl(0 {vref - span} {tstart} {vref - span}
+                  {tstart + 50 * tper} {vref + span}
+                  {tstart + 100 * tper} {vref - span})
rfb   vfb_src vfb 22.5k

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------
* CLK starts high, so the operating point is taken in auto-zero, and rises
* 4 ns before every multiple of tper. The held decision is sampled there.

vclk  clk_src 0 pulse({vdd} 0 {tper / 2 - 4n} 100p 100p {tper / 2 - 100p} {tper})
rclk  clk_src clk 200

xphase vin 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc sel phase_generator
xclkc clkc_buf clkc vbuf 0 sg13g2_buf_1
xsel  sel_buf  sel  vbuf 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator copy A and load
* ------------------------------------------------------------------------------

xdut  vin 0 vfb vref vout phi1 phi1b phi1e phi1eb phi2 phi2b cmp pda_comparator
xload cmp_buf cmp vbuf 0 sg13g2_buf_1

.tran {tper} {tstart + 101 * tper} 0 1n
.save v(cmp) v(vfb_src) v(vref_src) v(vin)

.control
run
linearize v(cmp) v(vfb_src) v(vref_src) v(vin)
let vhalf = mean(v(vin)) / 2
let vfb_mv = 1e3 * (v(vfb_src) - mean(v(vref_src)))

* up ramp, samples 4 to 53
let high = v(cmp)[4,53] gt vhalf
let count_up = nint(mean(high) * length(high))
let last_high = 3 + count_up
let first_low = 4 + count_up
let trip_up = (vfb_mv[last_high] + vfb_mv[first_low]) / 2

* down ramp, samples 54 to 103
let low = v(cmp)[54,103] lt vhalf
let count_down = nint(mean(low) * length(low))
let last_low = 53 + count_down
let first_high = 54 + count_down
let trip_down = (vfb_mv[last_low] + vfb_mv[first_high]) / 2

* A trip beyond either end of the ramp is printed at that end. Rounding to
* 10 uV drops the float residue of the 0.1 mV grid.
let offset_mv = nint(50 * abs(trip_up + trip_down)) / 100
let trip_up_mv = nint(100 * trip_up) / 100
let trip_down_mv = nint(100 * trip_down) / 100
print offset_mv trip_up_mv trip_down_mv
.endc
