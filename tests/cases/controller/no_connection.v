// Two-cell netlist in the form the flow writes, for the netlist generator.
module wisp_ctrl (clkc,
    rst_n,
    en);
 input clkc;
 input rst_n;
 output [31:0] en;

 wire \g_group[0].gate.gated ;
 wire net7;

 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_lgcp_1 \g_group[0].gate.icg  (.GATE(net7),
    .CLK(clkc),
    .GCLK(\g_group[0].gate.gated ));
 sg13g2_dfrbpq_1 \g_group[0].state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .Q(en[0]),
    .CLK(\g_group[0].gate.gated ));
 sg13g2_tiehi tie (.L_HI(net7),
    .L_LO());
endmodule
