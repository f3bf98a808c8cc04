* WISP-RAIL offset: trip points of both comparator copies in ping-pong
* ==============================================================================
* offset.sp : successive-approximation trip search of copies A and B
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include ../circuits/phase_generator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param period=16.667n
.param first=10n
.param read=6.5n
.param steps=12
.param radix=1.6
.param span=5m
.param scale=100
.param width=0.4n
.param settle=3
.param release={first + period / 2 - 3n + settle * period}
.param starta={first + period / 2 + read + settle * period}
.param startb={first + period + read + settle * period}
.param current={1p * scale * span / width}

* ------------------------------------------------------------------------------
* Supplies, reference and output
* ------------------------------------------------------------------------------

* VIN ramps up from 0 V, because a DC operating point with one copy in its
* compare phase has floating inverter inputs and fails for some samples.
vin   vin_src  0    pwl(0 0 1n {vdd})
rvin  vin_src  vin  0.2

vref  vref_src 0    {vref}
rref  vref_src vref 10k

* The VIN ramp and copy B's first auto-zero, from an unknown compare state,
* kick VREF by several mV, which the 10 kOhm source would take 0.2 us to
* remove. The source is bypassed until just before B's first decision.
vhold hold     0    pwl(0 1 {release} 1 {release + 1n} 0)
bhold vref_src vref i = 10m * v(hold) * (v(vref_src) - v(vref))
xcref vref     0    cap_cmim w=50u l=50u      ; 3.75 pF decoupling, as in the top
xcwref vref    0    cparasitic c=8f          ; wire-load estimate, both copies

vout  vout_src 0    0.9
rout  vout_src vout 0.2

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------
* CLK starts high, so A auto-zeroes for 9 ns once VIN is up. A decides at
* every rising edge (first at 18.33 ns) and B at every falling edge (first
* valid at 26.67 ns).

vclk  clk_src 0 pulse({vdd} 0 {first} 100p 100p {period / 2 - 100p} {period})
rclk  clk_src clk 200

xphase vin 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc sel phase_generator
xbclkc clkc_buf clkc vin 0 sg13g2_buf_1
xbsel  sel_buf  sel  vin 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparators and their loads
* ------------------------------------------------------------------------------

xcmpa vin 0 vfba vref vout phi1 phi1b phi1e phi1eb phi2 phi2b cmpa pda_comparator
xcmpb vin 0 vfbb vref vout phi2 phi2b phi2e phi2eb phi1 phi1b cmpb pda_comparator
xbcmpa cmpa_buf cmpa vin 0 sg13g2_buf_1
xbcmpb cmpb_buf cmpb vin 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Trip search
* ------------------------------------------------------------------------------
* Each copy's trial is held on an integrator node, scale volts to one volt at
* VFB, and stepped once a cycle by a gated current. CMP high means VFB below
* the trip point, so the trial moves up. The step is read 6.5 ns after the
* decision, late in the held phase, so a slow latch has resolved and CMP is
* never read while it is transparent.
*
* Steps shrink by 1.6 rather than 2. The averaging branch still holds part
* of the previous step when the next decision is made (17 ns against the
* 10 ns from the step to the decision), and the overlap of a sub-binary
* search absorbs that error.

vgatea gatea 0 pulse(0 1 {starta} 100p 100p {width - 100p} {period})
vgateb gateb 0 pulse(0 1 {startb} 100p 100p {width - 100p} {period})

ctriala triala 0 1p
ctrialb trialb 0 1p
* Sums inside braces go wrong in a B source line, so the start times and
* the current are parameters of their own.
btriala 0 triala i = {current} * v(gatea) * tanh((v(cmpa) - v(vin) / 2) / 50m)
+ * pow({radix}, 0 - floor((time - {starta}) / {period} + 0.5))
btrialb 0 trialb i = {current} * v(gateb) * tanh((v(cmpb) - v(vin) / 2) / 50m)
+ * pow({radix}, 0 - floor((time - {startb}) / {period} + 0.5))

bvfba vfba_src 0 v = {vref} + v(triala) / {scale}
bvfbb vfbb_src 0 v = {vref} + v(trialb) / {scale}
rfba  vfba_src vfba 22.5k
rfbb  vfbb_src vfbb 22.5k

* The first stage's early phase is only about 2.5 ns of each auto-zero, so
* X1 needs a few cycles to come from its power-up level into range. Both
* copies decide on VFB at VREF for settle cycles before the search begins.
.tran 0.1n {first + (steps + settle) * period + read + 1.5n}
.save v(triala) v(trialb) v(cmpa) v(cmpb) v(clk)

.control
run
rusage traniter tranpoints accept rejected

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* A trial at either end of the 13.3 mV range means that the trip point lies
* outside it, and a run that stopped before the last step at 267.5 ns holds
* no result. Neither gives a trip point.

let last = length(time) - 1
let trip_a_mv = 1e3 * v(triala)[last] / 100
let trip_b_mv = 1e3 * v(trialb)[last] / 100
let range_mv = 13

let searched = 0
if time[last] > 267.5n & abs(trip_a_mv) < range_mv & abs(trip_b_mv) < range_mv
  let searched = 1
  let offset_mv = max(abs(trip_a_mv), abs(trip_b_mv))
  let offset_pair_mv = abs(trip_a_mv - trip_b_mv)
  print offset_mv offset_pair_mv trip_a_mv trip_b_mv
end
print searched
.endc
