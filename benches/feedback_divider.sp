* feedback_divider bench: DC ratio, current and step settling
* ==============================================================================
* feedback_divider.sp : divider ratio, current and settling
* ==============================================================================

.include ../circuits/feedback_divider.spice

* supply and source
vout vout_src 0 pwl(0 0.9 20n 0.9 20.01n 0.91)
rsrc vout_src vout 0.2
xdiv vout vfb 0 feedback_divider

* comparator sampling load
xcload vfb 0 cap_cmim w=5u l=5u       ; about two C_P copies, 38 fF

vdummy vdd 0 {vdd}
rdummy vdd 0 1meg

.tran 10p 120n
.control
run

* figures
let vfb_dc = -1
let vout_dc = -1
let t_settle = -1
meas tran vfb_dc  avg v(vfb) from=15n to=20n
meas tran vout_dc avg v(vout) from=15n to=20n
meas tran idiv    avg i(vout) from=15n to=20n
if vout_dc > 0
  let ratio_error_pct = 100 * (vfb_dc / vout_dc - 0.5) / 0.5
  let current_ua = -1e6 * idiv
  print ratio_error_pct current_ua
end

* settling to 50 uV of the new level after a 10 mV step on VOUT
* The level is read at the end of the run, because mismatch moves it, and
* the last crossing of either edge of the band counts, because the wide
* segments' substrate capacitance gives a dip after the first edge.
let vfb_end = -1
let t_high = 0
let t_low = 0
meas tran vfb_end avg v(vfb) from=110n to=120n
if vfb_end > 0
  let level_high = vfb_end + 50e-6
  let level_low = vfb_end - 50e-6
  meas tran t_high when v(vfb)=$&level_high cross=last from=20n
  meas tran t_low when v(vfb)=$&level_low cross=last from=20n
  let t_settle = max(t_high, t_low)
  if t_settle > 20n
    let settle_ns = 1e9 * (t_settle - 20n)
    print settle_ns
  end
end
.endc
