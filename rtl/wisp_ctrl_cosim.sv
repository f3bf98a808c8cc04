// =============================================================================
// wisp_ctrl_cosim.sv : d_cosim wrapper with one input and one output vector
// =============================================================================

// vlnggen orders the ports of the top module by its own rules, so the
// wrapper has exactly one input vector and one output vector.
module wisp_ctrl_cosim (
    input  logic [4:0]  pins_in,
    output logic [31:0] pins_out
);

    wisp_ctrl #(.UNITS(32)) ctrl (
        .clkc  (pins_in[0]),
        .rst_n (pins_in[1]),
        .sel   (pins_in[2]),
        .cmpa  (pins_in[3]),
        .cmpb  (pins_in[4]),
        .en    (pins_out)
    );

endmodule
