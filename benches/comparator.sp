* comparator bench: supply current, resolve time and decision for +-1 mV
* ==============================================================================
* comparator.sp : PDA comparator block bench
* ==============================================================================

.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.45
.param dvfb=1m
.param dvout=-20m

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vin   vin_src 0 {vdd}
rvin  vin_src vin 0.2
vbuf  vbuf 0 {vdd}

vref  vref_src 0 {vref}
rref  vref_src vref 10k
xcref vref 0 cap_cmim w=50u l=50u        ; 3.8 pF reference decoupling

vfb   vfb_src 0 {vref + dvfb}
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
.save v(cmp) v(cp) v(vin) i(vin)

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
.endc
