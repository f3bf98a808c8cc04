* ==============================================================================
* wisp_rail.spice : WISP-RAIL regulator top with the co-simulated controller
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
* Controller interface
* ------------------------------------------------------------------------------
* Kit buffers give the comparators and the phase generator a real gate load.
xbufa  CMPA_B  CMPA  VIN VSS sg13g2_buf_1
xbufb  CMPB_B  CMPB  VIN VSS sg13g2_buf_1
xbufs  SEL_B   SEL   VIN VSS sg13g2_buf_1
xbufc  CLKC_B  CLKC  VIN VSS sg13g2_buf_1
xbufr  RST_B   RST_N VIN VSS sg13g2_buf_1

abridge_in [CMPB_B CMPA_B SEL_B RST_B CLKC_B] [d_cmpb d_cmpa d_sel d_rst_n d_clkc] ctrl_adc
.model ctrl_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

* vlnggen takes the wrapper's vectors most significant bit first, so the
* inputs run cmpb down to clkc and the outputs en31 down to en0.
actrl [d_cmpb d_cmpa d_sel d_rst_n d_clkc] [d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] ctrl_cosim
.model ctrl_cosim d_cosim (simulation="$ROOT/build/cosim/wisp_ctrl_cosim.so" delay=100p)

abridge_out [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23 d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31] [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31] ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Power path
* ------------------------------------------------------------------------------
xarray VIN VSS VOUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 power_array
xdiv   VOUT VFB VSS feedback_divider
xcout  VOUT VSS output_cap

.ends wisp_rail
