// =============================================================================
// wisp_clock_gate.sv : latch-based clock gate, the kit cell in synthesis
// =============================================================================

module wisp_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 icg (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    // simulation model of the kit cell
    // The latch is open while the clock is low, so the enable may change
    // anywhere in the high phase without a glitch on the gated clock.
    logic held;

    always_latch begin
        if (!clk) begin
            held = enable;
        end
    end

    assign gated = clk & held;
`endif

endmodule
