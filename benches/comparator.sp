* comparator bench: supply current, resolve time, decision and ramp delay
* ==============================================================================
* comparator.sp : PDA comparator block bench
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param dvfb=1m
.param dvout=-6m
.param slope=0
.param tzero=28n
.param drop=0
.param supply={vdd - drop}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* drop takes VIN to the trough of the supply tone, 21 mV below the corner.

vin   vin_src 0 {supply}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {supply}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

* VFB is a level, or a ramp that passes VREF + dvfb at tzero
vfb   vfb_src 0 pwl(0 {vref + dvfb - slope * tzero} 40n {vref + dvfb + slope * (40n - tzero)})
rfb   vfb_src vfb 22.5k

* The step on VOUT in the first compare phase forces the opposite decision,
* so CMP must swing rail to rail in the measured phase. It is 6 mV, which
* through C_D of 60 fF moves X1 as 20 mV did through the former 18 fF, and is
* about the change of VOUT per decision in the loop. A larger step leaves X1
* apart between the two signs after stage 1's own auto-zero.
vout  vout_src 0 pwl(0 0.9 5n 0.9 6n {0.9 + dvout})
rout  vout_src vout 0.2

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* A 16.667 ns cycle that starts inside auto-zero. AZ falls at 3.93 ns, CP is
* high from 4.33 to 12.27 ns and AZ returns at 12.67 ns. AZE rises with AZ
* and falls 2.5 ns after it, so stage 1 has the rest of the phase for its
* release. AZE is written out rather than repeated, because the first cycle
* has no AZ rise before it and AZE falls there at 1.43 ns.

vaz   az_src   0 pwl(0 {supply} 3.88n {supply} 3.98n 0 12.617n 0 12.717n {supply} 16.667n {supply}) r=0
vazb  azb_src  0 pwl(0 0 3.88n 0 3.98n {supply} 12.617n {supply} 12.717n 0 16.667n 0) r=0
vaze  aze_src  0 pwl(0 {supply} 1.38n {supply} 1.48n 0
+                    12.617n 0 12.717n {supply} 15.117n {supply} 15.217n 0
+                    29.283n 0 29.383n {supply} 31.783n {supply} 31.883n 0
+                    45.95n 0 46.05n {supply} 48.45n {supply} 48.55n 0)
vazeb azeb_src 0 pwl(0 0 1.38n 0 1.48n {supply}
+                    12.617n {supply} 12.717n 0 15.117n 0 15.217n {supply}
+                    29.283n {supply} 29.383n 0 31.783n 0 31.883n {supply}
+                    45.95n {supply} 46.05n 0 48.45n 0 48.55n {supply})
vcp   cp_src   0 pwl(0 0 4.28n 0 4.38n {supply} 12.22n {supply} 12.32n 0 16.667n 0) r=0
vcpb  cpb_src  0 pwl(0 {supply} 4.28n {supply} 4.38n 0 12.22n 0 12.32n {supply} 16.667n {supply}) r=0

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

* Every figure is read by 33.3 ns, the end of the second cycle. The searches
* run at a 25 ps step, which halves their time against 10 ps. The supply and
* decision runs keep 10 ps, because 25 ps moved a resolve time by 0.11 ns.
.tran 25p 33.4n
.save v(cmp) v(cp) v(vin) i(vin)

.control

* ------------------------------------------------------------------------------
* Supply current at VFB = VREF
* ------------------------------------------------------------------------------

alterparam dvfb=0
alterparam dvout=0
reset
tran 10p 33.4n
meas tran ivin avg i(vin) from=16.667n to=33.333n
let supply_ua = -1e6 * ivin
print supply_ua

* ------------------------------------------------------------------------------
* Decisions of 1 mV either way
* ------------------------------------------------------------------------------
* Each sign is decided at the corner's VIN and 21 mV below it. decision_ok
* is 1 only if both decide, and resolve_ns is the slower of the two.

foreach sign 1 -1
  set decided = 1
  set resolve_worst = -99
  foreach low 0 21e-3
    alterparam dvfb = {$sign * 1e-3}
    alterparam dvout = {$sign * -6e-3}
    alterparam drop = $low
    reset
    tran 10p 33.4n
    let vhalf = v(vin)[0] / 2
    meas tran cp_rise when v(cp)=vhalf rise=2
    meas tran before find v(cmp) at=20.9n
    meas tran after find v(cmp) at=28.85n
    meas tran held find v(cmp) at=33n
    let turned = $sign * (before - vhalf) gt 0 & $sign * (after - vhalf) lt 0 & $sign * (held - vhalf) lt 0
    if turned
      meas tran crossing when v(cmp)=vhalf cross=last from=20.9n to=28.85n
      let resolve = 1e9 * (crossing - cp_rise)
      let worst = max(resolve, $resolve_worst)
      set resolve_worst = "$&worst"
    else
      set decided = 0
    end
  end
  let decision_ok = $decided
  if $decided = 1
    let resolve_ns = $resolve_worst
    print resolve_ns
  end
  print decision_ok
end

* ------------------------------------------------------------------------------
* Static trip
* ------------------------------------------------------------------------------
* Halvings of VFB about VREF, judged by the decision held at 33 ns: nine
* between -4 and +4 mV at the corner's VIN, then eight within 2 mV of that
* trip with VIN 21 mV low. Both end on 16 uV, which the ramp passes in
* 0.1 ns. VOUT stays at 0.9 V from here on. Each run starts a plot of its
* own, so the search state is kept in variables rather than vectors. A search
* that never moved one of its bounds found no trip inside its range, yet would
* end next to that bound, so it gives no trip and skips the ramp.

alterparam dvout = 0
set trip_full = 99
set trip_trough = 99
set low_bound = -4e-3
set high_bound = 4e-3
set halvings = 9
foreach low 0 21e-3
  alterparam drop = $low
  set raised = 0
  set lowered = 0
  set step = 0
  while $step lt $halvings
    let middle = ($low_bound + $high_bound) / 2
    set trial = "$&middle"
    alterparam dvfb = $trial
    reset
    run
    let vhalf = v(vin)[0] / 2
    let held = -99
    meas tran held find v(cmp) at=33n
    if held lt vhalf
      set high_bound = $trial
      set lowered = 1
    else
      set low_bound = $trial
      set raised = 1
    end
    let next = $step + 1
    set step = "$&next"
  end
  set bracketed = 0
  if $raised = 1
    if $lowered = 1
      set bracketed = 1
    end
  end
  if $bracketed = 0
    break
  end
  let trip = ($low_bound + $high_bound) / 2
  if $halvings = 9
    set trip_full = "$&trip"
    let next_low = trip - 2e-3
    let next_high = trip + 2e-3
    set low_bound = "$&next_low"
    set high_bound = "$&next_high"
    set halvings = 8
  else
    set trip_trough = "$&trip"
  end
end

* ------------------------------------------------------------------------------
* Ramp delay
* ------------------------------------------------------------------------------
* VFB ramps through the trip at 0.15 mV/ns, about the limit cycle's slope at
* VFB. Nine halvings of the ramp's timing between 8 and 30 ns find the
* latest ramp that still flips the decision held at 33 ns, to 43 ps. The
* window opens a whole phase early, because a comparator that needs VFB
* past its trip by some margin before the phase begins needs the ramp to
* cross that much earlier. The delay runs from the time at which the ramp's
* source passes the trip to the strobe, where CP falls. X1 sees VFB only
* from the rise of CP, so a ramp that crossed before then counts from that
* rise. The source's crossing is taken rather than X1's, because at the slow
* corners the decision flips while X1 is still short of its level in a run
* held at the trip. Both VINs run with their own trip, and the slower one
* counts.

set ramp_worst = -99
set ramps = 0
foreach low 0 21e-3
  if $trip_trough > 1
    break
  end
  set ramp_trip = $trip_full
  if $low > 0
    set ramp_trip = $trip_trough
  end
  alterparam drop = $low
  alterparam dvfb = $ramp_trip

  foreach sign 1 -1
    set early = 8e-9
    set late = 30e-9
    set found = 0
    set crossing_time = -99
    set strobe_time = -99
    set step = 0
    while $step lt 9
      let middle = ($early + $late) / 2
      set trial = "$&middle"
      alterparam slope = {$sign * 0.15e6}
      alterparam tzero = $trial
      reset
      run
      let vhalf = v(vin)[0] / 2
      let held = -99
      let strobe = -99
      let phase_start = -99
      meas tran held find v(cmp) at=33n
      meas tran strobe when v(cp)=vhalf fall=2
      meas tran phase_start when v(cp)=vhalf rise=2
      let flips = $sign * (held - vhalf) lt 0
      if flips
        set early = $trial
        set found = 1
        set strobe_time = "$&strobe"
        let crossing = max($trial, phase_start)
        set crossing_time = "$&crossing"
      else
        set late = $trial
      end
      let next = $step + 1
      set step = "$&next"
    end
    if $found = 1
      if $strobe_time gt $crossing_time
        let delay = 1e9 * ($strobe_time - $crossing_time)
        let worst = max(delay, $ramp_worst)
        set ramp_worst = "$&worst"
        let count = $ramps + 1
        set ramps = "$&count"
      end
    end
  end
end
if $ramps = 4
  let ramp_delay_ns = $ramp_worst
  let trip_mv = 1e3 * $trip_full
  print ramp_delay_ns trip_mv
end
.endc
