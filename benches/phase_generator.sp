* phase_generator bench: phase timing, CLKC, SEL and supply current at 60 MHz
* ==============================================================================
* phase_generator.sp : phase generator timing and current
* ==============================================================================

.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* VIN ramps up in 1 ns. With VIN already up at t = 0 the operating point fails
* at tt, because the comparator copy in its compare phase has floating nodes.

vsup   vsup     0 pwl(0 0 1n {vdd})
rsup   vsup     vin 0.2
vpin   vin      vin_pg 0
vclk   clk_src  0 pulse(0 {vdd} 2n 100p 100p 8.2335n 16.667n)
rclk   clk_src  clk 200

xdut   vin_pg 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc sel phase_generator

* ------------------------------------------------------------------------------
* Comparator copies A and B
* ------------------------------------------------------------------------------

vfbs   vfb_src  0 0.45
rfb    vfb_src  vfb 22.5k
vrefs  vref_src 0 0.45
rref   vref_src vref 10k
vout   vout     0 0.9

xcmpa  vin 0 vfb vref vout phi1 phi1b phi1e phi1eb phi2 phi2b cmpa pda_comparator
xcmpb  vin 0 vfb vref vout phi2 phi2b phi2e phi2eb phi1 phi1b cmpb pda_comparator

* ------------------------------------------------------------------------------
* Controller input buffers
* ------------------------------------------------------------------------------

xbclkc clkc_buf clkc vin 0 sg13g2_buf_1
xbsel  sel_buf  sel  vin 0 sg13g2_buf_1
xbcmpa cmpa_buf cmpa vin 0 sg13g2_buf_1
xbcmpb cmpb_buf cmpb vin 0 sg13g2_buf_1

.tran 5p 55n

.control
save vsup vpin#branch clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc sel
run

* ------------------------------------------------------------------------------
* Levels and windows
* ------------------------------------------------------------------------------
* Every figure comes from the second clock cycle and the one after it, so the
* start-up of the latches and of VIN stays out.

let vdd_level = v(vsup)[length(v(vsup)) - 1]
let vh        = 0.5 * vdd_level
let period    = 16.667e-9
let t_from    = 2e-9 + period - 0.5e-9
let t_to      = t_from + 2 * period

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

meas tran i_pin avg i(vpin) from=$&t_from to=$&t_to
let supply_ua = 1e6 * i_pin
if supply_ua > 0
  print supply_ua
end

* ------------------------------------------------------------------------------
* Edges after each CLK edge
* ------------------------------------------------------------------------------
* After a rising CLK edge PHI2 leads (falls) and PHI1 follows (rises). After a
* falling edge the roles swap. SEL counts as settled at 90 % or 10 % of VIN.
* The following phase's early copy ends within this half cycle, and the phase
* itself ends in the next one.

let k = 0
while k < 2
  if k = 0
    set dir = rise
    set lead = phi2
    set follow = phi1
    let v_sel = 0.9 * vdd_level
  else
    set dir = fall
    set lead = phi1
    set follow = phi2
    let v_sel = 0.1 * vdd_level
  end
  let t_start = t_from + k * period / 2

  * clear last window's times, so that a failed measure cannot pass as valid
  let t_clk = 0
  let t_lead = 0
  let t_lead_b = 0
  let t_follow = 0
  let t_follow_b = 0
  let t_follow_e = 0
  let t_follow_eb = 0
  let t_early_end = 0
  let t_early_end_b = 0
  let t_follow_end = 0
  let t_clkc_up = 0
  let t_clkc_down = 0
  let t_sel = 0

  meas tran t_clk         when v(clk)=$&vh $dir=1 from=$&t_start
  meas tran t_lead        when v($lead)=$&vh fall=1 from=$&t_clk
  meas tran t_lead_b      when v({$lead}b)=$&vh rise=1 from=$&t_clk
  meas tran t_follow      when v($follow)=$&vh rise=1 from=$&t_clk
  meas tran t_follow_b    when v({$follow}b)=$&vh fall=1 from=$&t_clk
  meas tran t_follow_e    when v({$follow}e)=$&vh rise=1 from=$&t_clk
  meas tran t_follow_eb   when v({$follow}eb)=$&vh fall=1 from=$&t_clk
  meas tran t_early_end   when v({$follow}e)=$&vh fall=1 from=$&t_follow_e
  meas tran t_early_end_b when v({$follow}eb)=$&vh rise=1 from=$&t_follow_eb
  meas tran t_follow_end  when v($follow)=$&vh fall=1 from=$&t_follow
  meas tran t_clkc_up     when v(clkc)=$&vh rise=1 from=$&t_clk
  meas tran t_clkc_down   when v(clkc)=$&vh fall=1 from=$&t_clk
  meas tran t_sel         when v(sel)=$&v_sel $dir=1 from=$&t_clk

  * every edge must fall inside this half cycle, the end of the phase inside
  * the next one
  let t_end = t_start + period / 2
  let valid = (t_clk gt t_start) and (t_clk lt t_end)
  foreach edge t_lead t_lead_b t_follow t_follow_b t_follow_e t_follow_eb t_clkc_up t_clkc_down t_sel
    let valid = valid and ({$edge} gt t_clk) and ({$edge} lt t_end)
  end
  let valid = valid and (t_early_end gt t_follow_e) and (t_early_end lt t_end)
  let valid = valid and (t_early_end_b gt t_follow_eb) and (t_early_end_b lt t_end)
  let valid = valid and (t_follow_end gt t_end) and (t_follow_end lt t_end + period / 2)

  if valid
    let gap_ns             = 1e9 * (t_follow - t_lead)
    let early_width_ns     = 1e9 * (t_early_end - t_follow)
    let release_ns         = 1e9 * (t_follow_end - t_early_end)
    let early_rise_ps      = 1e12 * (t_follow_e - t_follow)
    let clkc_delay_ns      = 1e9 * (t_clkc_up - t_clk)
    let clkc_width_ns      = 1e9 * (t_clkc_down - t_clkc_up)
    let clkc_after_lead_ns = 1e9 * (t_clkc_up - t_lead)
    let sel_setup_ns       = 1e9 * (t_clkc_up - t_sel)
    print gap_ns early_width_ns release_ns early_rise_ps clkc_delay_ns clkc_width_ns clkc_after_lead_ns sel_setup_ns

    * one skew figure for each phase and complement pair, and one for the
    * early pair's end
    let skew_ps = 1e12 * abs(t_lead - t_lead_b)
    print skew_ps
    let skew_ps = 1e12 * abs(t_follow - t_follow_b)
    print skew_ps
    let skew_ps = 1e12 * abs(t_follow_e - t_follow_eb)
    print skew_ps
    let skew_ps = 1e12 * abs(t_early_end - t_early_end_b)
    print skew_ps
  end
  let k = k + 1
end
.endc
