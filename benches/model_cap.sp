* model_cap bench: capacitance on VOUT and divider current
* ==============================================================================
* model_cap.sp : VOUT capacitance for the loop model
* ==============================================================================

.include ../circuits/output_cap.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/power_array.spice

* ------------------------------------------------------------------------------
* Everything on VOUT
* ------------------------------------------------------------------------------
* The array is off, so the probe's DC current is the divider's. The two
* comparators' derivative caps (under 60 fF together) are left out.

vvin    vin_src 0 {vdd}
rvin    vin_src vin 0.2
vprobe  vout 0 dc 0.9 ac 1

xarray  vin 0 vout
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ power_array
xdiv    vout vfb 0 feedback_divider
xcout   vout 0 output_cap

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* 10 MHz lies in the droop's band, where the plate resistance is negligible.

.control
op
let divider_ua = -1e6 * i(vprobe)
print divider_ua
ac lin 1 10meg 10meg
let cap_nf = -1e9 * imag(i(vprobe)) / (2 * pi * 10e6)
print cap_nf
.endc
