* power_array bench: unit spread, array current, leakage and turn-on
* ==============================================================================
* power_array.sp : unit spread, array current and turn-on
* ==============================================================================

.include ../circuits/power_array.spice

* ------------------------------------------------------------------------------
* Bare unit
* ------------------------------------------------------------------------------
* The driver and switch of an array unit, with the drain straight on VOUT, for
* the spread without a ballast.

.subckt bare_unit VIN VSS VOUT EN
xdriver_p gate EN   VIN VIN sg13_lv_pmos w=2u  l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdriver_n gate EN   VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch   VOUT gate VIN VIN sg13_lv_pmos w=30u l=0.13u ng=10 as=6.6p  ad=5.7p  ps=40.4u pd=33.8u
xcgate    gate VSS  cparasitic c=3f   ; wire-load estimate
.ends bare_unit

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* phases
*   0 to 20 ns    every unit off
*   20 ns         unit 0 on
*   40 to 50 ns   VOUT at 0.85 V
*   60 ns         every unit on
*   80 ns         VIN 21 mV down, the trough of the supply tone

vsupply   vin_src  0 pwl(0 {vdd} 80n {vdd} 80.1n {vdd-0.021})
rsupply   vin_src  vin  0.2
vhold     vout_src 0 pwl(0 0.9 40n 0.9 40.1n 0.85 50n 0.85 50.1n 0.9)
rhold     vout_src vout 0.2

* EN as the dac_bridge drives it
ven0      en0      0 pwl(0 0 20n 0 20.1n {vdd})
ven_rest  en_rest  0 pwl(0 0 60n 0 60.1n {vdd})

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

xarray vin 0 vout en0
+ en_rest en_rest en_rest en_rest en_rest en_rest en_rest en_rest
+ en_rest en_rest en_rest en_rest en_rest en_rest en_rest en_rest
+ en_rest en_rest en_rest en_rest en_rest en_rest en_rest en_rest
+ en_rest en_rest en_rest en_rest en_rest en_rest en_rest
+ power_array

vbare_supply  bare_in_src  0 {vdd}
rbare_supply  bare_in_src  bare_in  0.2
vbare_hold    bare_out_src 0 0.9
rbare_hold    bare_out_src bare_out 0.2
xbare bare_in 0 bare_out en0 bare_unit

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each measure starts from a sentinel that fails its guard, because a failed
* measure leaves the old value in place.

.tran 10p 100n 0 0.1n
.control
save vsupply#branch vhold#branch vbare_hold#branch vout en0
run

* sentinels
let leak_in      = 1
let hold_off     = -1
let bare_off     = -1
let hold_unit    = -1
let bare_unit_on = -1
let vout_unit    = -1
let hold_low     = -1
let vout_low     = -1
let hold_array   = -1
let hold_trough  = -1
let t_enable     = -1
let t_settle     = -1

* every unit off
meas tran leak_in  avg vsupply#branch    from=10n to=20n
meas tran hold_off avg vhold#branch      from=10n to=20n
meas tran bare_off avg vbare_hold#branch from=10n to=20n
if leak_in < 0
  let leak_ua = -1e6 * leak_in
  print leak_ua
end

* one unit on
meas tran hold_unit    avg vhold#branch      from=30n to=40n
meas tran bare_unit_on avg vbare_hold#branch from=30n to=40n
meas tran vout_unit    avg v(vout)           from=30n to=40n
if hold_unit > 0 & hold_off > -1
  let unit_ua = 1e6 * (hold_unit - hold_off)
  print unit_ua
end
if bare_unit_on > 0 & bare_off > -1
  let unit_bare_ua = 1e6 * (bare_unit_on - bare_off)
  print unit_bare_ua
end

* output slope
meas tran hold_low avg vhold#branch from=45n to=50n
meas tran vout_low avg v(vout)      from=45n to=50n
if hold_low > 0 & hold_unit > 0 & vout_low > 0 & vout_unit > 0
  let unit_gout_us = 1e6 * (hold_low - hold_unit) / (vout_unit - vout_low)
  print unit_gout_us
end

* whole array
meas tran hold_array  avg vhold#branch from=70n to=80n
meas tran hold_trough avg vhold#branch from=90n to=100n
if hold_array > 0
  let array_ma = 1e3 * hold_array
  print array_ma
end
if hold_trough > 0
  let array_trough_ma = 1e3 * hold_trough
  print array_trough_ma
end

* turn-on
* The last crossing of 98 % of the settled current is taken, because the gate
* edge first kicks the unit current negative through the switch's Cgd.
if hold_unit > 0 & hold_off > -1
  let settle_level = hold_off + 0.98 * (hold_unit - hold_off)
  let enable_level = 0.5 * vecmax(v(en0))
  meas tran t_enable when v(en0)=$&enable_level       rise=1    from=19n to=21n
  meas tran t_settle when vhold#branch=$&settle_level cross=last from=20n to=40n
  if t_enable > 0 & t_settle > t_enable
    let unit_ton_ns = 1e9 * (t_settle - t_enable)
    print unit_ton_ns
  end
end
.endc
