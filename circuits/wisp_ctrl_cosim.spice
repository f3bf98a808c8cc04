* ==============================================================================
* wisp_ctrl_cosim.spice : controller through d_cosim and its bridges
* ==============================================================================

.subckt wisp_ctrl VIN VSS CLKC RST_N SEL CMPA CMPB EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31

abridge_in [CMPB CMPA SEL RST_N CLKC] [d_cmpb d_cmpa d_sel d_rst_n d_clkc] ctrl_adc
.model ctrl_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

* vlnggen takes the wrapper's vectors most significant bit first, so the
* inputs run cmpb down to clkc and the outputs en31 down to en0. The delay is
* the routed controller's CLKC to EN at the slow corner, from the build.
actrl [d_cmpb d_cmpa d_sel d_rst_n d_clkc] [d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] ctrl_cosim
.model ctrl_cosim d_cosim (simulation="$ROOT/build/cosim/wisp_ctrl_cosim.so" delay={ctrl_delay})

abridge_out [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23 d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31] [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31] ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.ends wisp_ctrl
