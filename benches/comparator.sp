* comparator bench: supply current, resolve time, decision and ramp delay
* ==============================================================================
* comparator.sp : PDA comparator block bench
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param dvfb=1m
.param dvout=-20m
.param slope=0
.param tzero=28n

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vin   vin_src 0 {vdd}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {vdd}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

* VFB is a level, or a ramp that passes VREF + dvfb at tzero
vfb   vfb_src 0 pwl(0 {vref + dvfb - slope * tzero} 40n {vref + dvfb + slope * (40n - tzero)})
rfb   vfb_src vfb 22.5k

* The step on VOUT in the first compare phase forces the opposite decision,
* so CMP must swing rail to rail in the measured phase.
vout  vout_src 0 pwl(0 0.9 5n 0.9 6n {0.9 + dvout})
rout  vout_src vout 0.2

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* One 16.667 ns cycle starting inside auto-zero: AZE falls at 3.73 ns, AZ at
* 3.93 ns, CP is high from 4.33 to 12.27 ns and AZ returns at 12.67 ns.

vaz   az_src   0 pwl(0 {vdd} 3.88n {vdd} 3.98n 0 12.617n 0 12.717n {vdd} 16.667n {vdd}) r=0
vazb  azb_src  0 pwl(0 0 3.88n 0 3.98n {vdd} 12.617n {vdd} 12.717n 0 16.667n 0) r=0
vaze  aze_src  0 pwl(0 {vdd} 3.68n {vdd} 3.78n 0 12.617n 0 12.717n {vdd} 16.667n {vdd}) r=0
vazeb azeb_src 0 pwl(0 0 3.68n 0 3.78n {vdd} 12.617n {vdd} 12.717n 0 16.667n 0) r=0
vcp   cp_src   0 pwl(0 0 4.28n 0 4.38n {vdd} 12.22n {vdd} 12.32n 0 16.667n 0) r=0
vcpb  cpb_src  0 pwl(0 {vdd} 4.28n {vdd} 4.38n 0 12.22n 0 12.32n {vdd} 16.667n {vdd}) r=0

raz   az_src   az   1k
razb  azb_src  azb  1k
raze  aze_src  aze  1k
razeb azeb_src azeb 1k
rcp   cp_src   cp   1k
rcpb  cpb_src  cpb  1k

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut  vin 0 vfb vref vout az azb aze azeb cp cpb cmp pda_comparator
xload cmp_buf cmp vbuf 0 sg13g2_buf_1

.tran 10p 50n
.save v(cmp) v(cp) v(vin) i(vin) v(xdut.x1)

.control
run

* ------------------------------------------------------------------------------
* VFB 1 mV above VREF
* ------------------------------------------------------------------------------

let vhalf = v(vin)[0] / 2
meas tran cp_rise_p when v(cp)=vhalf rise=2
meas tran before_p find v(cmp) at=20.9n
meas tran after_p find v(cmp) at=28.85n
meas tran held_p find v(cmp) at=33n
let decision_ok = 0
if before_p > vhalf & after_p < vhalf & held_p < vhalf
  let decision_ok = 1
  meas tran cross_p when v(cmp)=vhalf cross=last from=20.9n to=28.85n
  let resolve_ns = 1e9 * (cross_p - cp_rise_p)
  print resolve_ns
end
print decision_ok

* ------------------------------------------------------------------------------
* VFB 1 mV below VREF
* ------------------------------------------------------------------------------

alterparam dvfb=-1m
alterparam dvout=20m
reset
run
let vhalf = v(vin)[0] / 2
meas tran cp_rise_n when v(cp)=vhalf rise=2
meas tran before_n find v(cmp) at=20.9n
meas tran after_n find v(cmp) at=28.85n
meas tran held_n find v(cmp) at=33n
let decision_ok = 0
if before_n < vhalf & after_n > vhalf & held_n > vhalf
  let decision_ok = 1
  meas tran cross_n when v(cmp)=vhalf cross=last from=20.9n to=28.85n
  let resolve_ns = 1e9 * (cross_n - cp_rise_n)
  print resolve_ns
end
print decision_ok

* ------------------------------------------------------------------------------
* Supply current at VFB = VREF
* ------------------------------------------------------------------------------

alterparam dvfb=0
alterparam dvout=0
reset
run
meas tran ivin avg i(vin) from=33.333n to=50n
let supply_ua = -1e6 * ivin
print supply_ua

* ------------------------------------------------------------------------------
* Static trip
* ------------------------------------------------------------------------------
* Ten halvings of VFB between -4 and +4 mV about VREF, judged by the decision
* held at 33 ns. VOUT stays at 0.9 V from here on. Each run starts a plot of
* its own, so the search state is kept in variables rather than vectors.
* A search that never moved one of its bounds found no trip inside the
* range, yet would end next to that bound, so it prints no trip and skips the
* ramp.

set low = -4e-3
set high = 4e-3
set raised = 0
set lowered = 0
set step = 0
while $step lt 10
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alterparam dvfb = $trial
  reset
  run
  let vhalf = v(vin)[0] / 2
  let held = -99
  meas tran held find v(cmp) at=33n
  if held lt vhalf
    set high = $trial
    set lowered = 1
  else
    set low = $trial
    set raised = 1
  end
  let next = $step + 1
  set step = "$&next"
end
let trip = ($low + $high) / 2
set trip = "$&trip"
set bracketed = 0
if $raised = 1
  if $lowered = 1
    set bracketed = 1
  end
end

* ------------------------------------------------------------------------------
* Ramp delay
* ------------------------------------------------------------------------------
* VFB ramps through the trip at 0.15 mV/ns, about the limit cycle's slope at
* VFB. Ten halvings of the ramp's timing find the latest ramp that still
* flips the decision held at 33 ns. The delay runs from the time at which
* X1 passes its level of the trip run to the strobe, where CP falls.

if $bracketed = 1

* X1 with VFB held at the trip
  alterparam dvfb = $trip
  reset
  run
  linearize v(xdut.x1)
  let x1_trip = v(xdut.x1)
  set trip_plot = $curplot

  set ramp_worst = -99
  set ramps = 0
  foreach sign 1 -1
    set early = 16e-9
    set late = 30e-9
    set found = 0
    set crossing_time = -99
    set strobe_time = -99
    set step = 0
    while $step lt 10
      let middle = ($early + $late) / 2
      set trial = "$&middle"
      alterparam slope = {$sign * 0.15e6}
      alterparam tzero = $trial
      reset
      run
      let vhalf = v(vin)[0] / 2
      let held = -99
      let strobe = -99
      meas tran held find v(cmp) at=33n
      meas tran strobe when v(cp)=vhalf fall=2
      let flips = $sign * (held - vhalf) lt 0
      if flips
        set early = $trial
        set found = 1
        set strobe_time = "$&strobe"
        linearize v(xdut.x1)
        let moved = $sign * (v(xdut.x1) - {$trip_plot}.x1_trip)
        let crossing = -99
        meas tran crossing when moved=0 cross=last from=22n to=$strobe_time
        set crossing_time = "$&crossing"
      else
        set late = $trial
      end
      let next = $step + 1
      set step = "$&next"
    end
    if $found = 1
      if $crossing_time gt 0
        let delay = 1e9 * ($strobe_time - $crossing_time)
        let worst = max(delay, $ramp_worst)
        set ramp_worst = "$&worst"
        let count = $ramps + 1
        set ramps = "$&count"
      end
    end
  end
  if $ramps = 2
    let ramp_delay_ns = $ramp_worst
    let trip_mv = 1e3 * $trip
    print ramp_delay_ns trip_mv
  end
end
.endc
