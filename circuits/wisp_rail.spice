* ==============================================================================
* wisp_rail.spice : WISP-RAIL regulator top
* ==============================================================================

.subckt wisp_rail VIN VSS VOUT VREF CLK RST_N

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
xphase VIN VSS CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB CLKC SEL phase_generator

* ------------------------------------------------------------------------------
* Comparators in ping-pong
* ------------------------------------------------------------------------------
* A auto-zeroes in PHI1 and decides at the rising CLK edge, B the reverse.
xcmpa VIN VSS VFB VREF VOUT PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B CMPA pda_comparator
xcmpb VIN VSS VFB VREF VOUT PHI2 PHI2B PHI2E PHI2EB PHI1 PHI1B CMPB pda_comparator

* reference decoupling
* The sampling caps of both copies take their charge from this cap, so the
* 10 kOhm source only supplies the average.
xcvref VREF VSS cap_cmim w=50u l=50u         ; 3.75 pF
xcwref VREF VSS cparasitic c=8f             ; wire-load estimate, both copies

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Kit buffers give the comparators and the phase generator a real gate load.
* CLKC takes a buf_4, because it drives the controller's four section clock
* gates and EN must follow CLKC within 1 ns.
xbufa  CMPA_B  CMPA  VIN VSS sg13g2_buf_1
xbufb  CMPB_B  CMPB  VIN VSS sg13g2_buf_1
xbufs  SEL_B   SEL   VIN VSS sg13g2_buf_1
xbufc  CLKC_B  CLKC  VIN VSS sg13g2_buf_4
xbufr  RST_B   RST_N VIN VSS sg13g2_buf_1

* The loop benches define wisp_ctrl through d_cosim, the quiescent bench as
* the routed kit cells.
xctrl VIN VSS CLKC_B RST_B SEL_B CMPA_B CMPB_B EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 wisp_ctrl

* ------------------------------------------------------------------------------
* Power path
* ------------------------------------------------------------------------------
xarray VIN VSS VOUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 power_array
xdiv   VOUT VFB VSS feedback_divider
xcout  VOUT VSS output_cap

.ends wisp_rail
