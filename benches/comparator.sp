* comparator bench: supply current, decision, strobe delay, resolve time and ramp delay
* ==============================================================================
* comparator.sp : PDA comparator block bench
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param dvfb=0
.param dvout=0
.param slope=0
.param tzero=28n
.param width=7.94n
.param tfall={16.667n + 4.33n + width}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vin   vin_src 0 {vdd}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {vdd}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

* VFB is a level or a ramp that passes VREF + dvfb at tzero
vfb   vfb_src 0 pwl(0 {vref + dvfb - slope * tzero} 40n {vref + dvfb + slope * (40n - tzero)})
rfb   vfb_src vfb 22.5k

* The step on VOUT in the first compare phase forces the opposite decision,
* so CMP must swing rail to rail in the measured phase.
vout  vout_src 0 pwl(0 0.9 5n 0.9 6n {0.9 + dvout})
rout  vout_src vout 0.2

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Two cycles starting inside auto-zero. The first compare phase runs from
* 4.33 to 12.27 ns. The second starts at 21.0 ns and lasts width, and auto-zero
* returns 0.4 ns after CP falls.

vaz   az_src   0 pwl(0 {vdd} 3.88n {vdd} 3.98n 0 12.617n 0 12.717n {vdd} 20.55n {vdd} 20.65n 0
+                    {tfall + 0.35n} 0 {tfall + 0.45n} {vdd}) r=0
vazb  azb_src  0 pwl(0 0 3.88n 0 3.98n {vdd} 12.617n {vdd} 12.717n 0 20.55n 0 20.65n {vdd}
+                    {tfall + 0.35n} {vdd} {tfall + 0.45n} 0) r=0
vaze  aze_src  0 pwl(0 {vdd} 3.68n {vdd} 3.78n 0 12.617n 0 12.717n {vdd} 20.35n {vdd} 20.45n 0
+                    {tfall + 0.35n} 0 {tfall + 0.45n} {vdd}) r=0
vazeb azeb_src 0 pwl(0 0 3.68n 0 3.78n {vdd} 12.617n {vdd} 12.717n 0 20.35n 0 20.45n {vdd}
+                    {tfall + 0.35n} {vdd} {tfall + 0.45n} 0) r=0
vcp   cp_src   0 pwl(0 0 4.28n 0 4.38n {vdd} 12.22n {vdd} 12.32n 0 20.95n 0 21.05n {vdd}
+                    {tfall - 0.05n} {vdd} {tfall + 0.05n} 0) r=0
vcpb  cpb_src  0 pwl(0 {vdd} 4.28n {vdd} 4.38n 0 12.22n 0 12.32n {vdd} 20.95n {vdd} 21.05n 0
+                    {tfall - 0.05n} 0 {tfall + 0.05n} {vdd}) r=0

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

.tran 10p 36n
.save v(cmp) v(cp) v(vin) i(vin) v(xdut.x1)

.control
let fail = -99

* ------------------------------------------------------------------------------
* Decision and strobe delay, 1 mV either way
* ------------------------------------------------------------------------------
* The window's sign is +1 for VFB above VREF, which must turn CMP low.

let strobe_worst = 0
set strobe_worst = 0
set decisions = 0
foreach sign 1 -1
  alterparam dvfb = {$sign * 1m}
  alterparam dvout = {$sign * -20m}
  alterparam width = 7.94n
  reset
  run
  let vhalf = v(vin)[0] / 2
  let strobe = fail
  let before = fail
  let after = fail
  let held = fail
  meas tran strobe when v(cp)=vhalf fall=2
  meas tran before find v(cmp) at=20.9n
  meas tran after find v(cmp) at=32n
  meas tran held find v(cmp) at=36n
  let want = $sign * (before - vhalf) gt 0 & $sign * (after - vhalf) lt 0 & $sign * (held - vhalf) lt 0
  if strobe gt 0 & before gt fail & after gt fail & held gt fail & want
    let settle = fail
    meas tran settle when v(cmp)=vhalf cross=last from=$&strobe to=32n
    if settle gt strobe
      let count = $decisions + 1
      set decisions = "$&count"
      let delay = 1e9 * (settle - strobe)
      let worst = max(delay, $strobe_worst)
      set strobe_worst = "$&worst"
    end
  end
end

let decision_ok = 0
if $decisions = 2
  let decision_ok = 1
  let strobe_to_cmp_ns = $strobe_worst
  print strobe_to_cmp_ns
end
print decision_ok

* ------------------------------------------------------------------------------
* Supply current and X1 at zero input
* ------------------------------------------------------------------------------

alterparam dvfb = 0
alterparam dvout = 0
alterparam width = 7.94n
reset
run
let ivin = 1
meas tran ivin avg i(vin) from=16.667n to=33.333n
if ivin lt 0
  let supply_ua = -1e6 * ivin
  print supply_ua
end
linearize v(xdut.x1)
let x1_zero = v(xdut.x1)
set zero_plot = $curplot

* ------------------------------------------------------------------------------
* Resolve time
* ------------------------------------------------------------------------------
* Bisection of the second compare window's width between 0.2 and 7.94 ns, in
* eight steps, for the shortest window that still decides 1 mV either way.
* The figure is taken from the window's start to CMP at VIN/2 in that window.

set short = 0.2e-9
set long = 7.94e-9
set long_ns = 0
set step = 0
while $step lt 9
  if $step = 0
    set trial = $long
  else
    let middle = ($short + $long) / 2
    set trial = "$&middle"
  end
  set passes = 0
  let resolve_trial = 0
  set resolve_trial = 0
  foreach sign 1 -1
    alterparam dvfb = {$sign * 1m}
    alterparam dvout = {$sign * -20m}
    alterparam width = $trial
    reset
    run
    let vhalf = v(vin)[0] / 2
    let start = fail
    let strobe = fail
    let before = fail
    let after = fail
    let held = fail
    meas tran start when v(cp)=vhalf rise=2
    meas tran strobe when v(cp)=vhalf fall=2
    meas tran before find v(cmp) at=20.9n
    meas tran after find v(cmp) at=34n
    meas tran held find v(cmp) at=36n
    let want = $sign * (before - vhalf) gt 0 & $sign * (after - vhalf) lt 0 & $sign * (held - vhalf) lt 0
    if start gt 0 & strobe gt start & before gt fail & after gt fail & held gt fail & want
      let settle = fail
      meas tran settle when v(cmp)=vhalf cross=last from=$&start to=34n
      if settle gt start
        let count = $passes + 1
        set passes = "$&count"
        let resolve = max(1e9 * (settle - start), $resolve_trial)
        set resolve_trial = "$&resolve"
      end
    end
  end
  if $step = 0
    if $passes = 2
      set long_ns = $resolve_trial
    else
      echo resolve search: the full window does not decide
      break
    end
  else
    if $passes = 2
      set long = $trial
      set long_ns = $resolve_trial
    else
      set short = $trial
    end
  end
  let next = $step + 1
  set step = "$&next"
end
if $step = 9
  let resolve_ns = $long_ns
  print resolve_ns
end

* ------------------------------------------------------------------------------
* Ramp delay
* ------------------------------------------------------------------------------
* VFB ramps at 0.15 mV/ns with VOUT held. The bisection over the ramp's
* timing, seven steps from 10 ns before to 4 ns after the strobe, finds the
* latest ramp that still flips the decision. The figure is the strobe time
* less the time at which X1 crosses its level in the zero-input run.

set ramp_worst = -99
set ramps = 0
foreach sign 1 -1
  set early = 18.94e-9
  set late = 32.94e-9
  set lag = -99
  set ends = 0
  set step = 0
  while $step lt 9
    if $step = 0
      set trial = $early
    end
    if $step = 1
      set trial = $late
    end
    if $step gt 1
      let middle = ($early + $late) / 2
      set trial = "$&middle"
    end
    alterparam dvfb = 0
    alterparam dvout = 0
    alterparam width = 7.94n
    alterparam slope = {$sign * 0.15e6}
    alterparam tzero = $trial
    reset
    run
    let vhalf = v(vin)[0] / 2
    let strobe = fail
    let before = fail
    let after = fail
    meas tran strobe when v(cp)=vhalf fall=2
    meas tran before find v(cmp) at=20.9n
    meas tran after find v(cmp) at=34n
    let flips = 0
    if strobe gt 0 & before gt fail & after gt fail
      let flips = $sign * (before - vhalf) gt 0 & $sign * (after - vhalf) lt 0
    end
    set strobe_time = "$&strobe"
    set flipped = "$&flips"
    linearize v(xdut.x1)
    let offset_x1 = v(xdut.x1) - {$zero_plot}.x1_zero
    let crossing = fail
    meas tran crossing when offset_x1=0 cross=last from=21.5n to=$strobe_time
    if $step = 0
      if $flipped
        set ends = 1
      else
        echo ramp search: the early ramp does not flip
        break
      end
    end
    if $step = 1
      if $flipped
        echo ramp search: the late ramp still flips
        break
      end
    end
    if $step gt 1
      if $flipped
        if crossing gt 0
          set early = $trial
          let lag_ns = 1e9 * ($strobe_time - crossing)
          set lag = "$&lag_ns"
        else
          echo ramp search: X1 does not cross before the strobe
          break
        end
      else
        set late = $trial
      end
    end
    let next = $step + 1
  set step = "$&next"
  end
  if $step = 9 & $lag gt 0
    let worst = max($lag, $ramp_worst)
    set ramp_worst = "$&worst"
    let count = $ramps + 1
    set ramps = "$&count"
  end
end
if $ramps = 2
  let ramp_delay_ns = $ramp_worst
  print ramp_delay_ns
end
.endc
