* Kit-style cell library with the port orders of the cells in routed.v.
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XN0 GCLK CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI L_LO VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
