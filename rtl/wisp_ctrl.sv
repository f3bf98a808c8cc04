// =============================================================================
// wisp_ctrl.sv : thermometer up/down controller for the power array
// =============================================================================

module wisp_ctrl #(
    parameter int UNITS = 32
) (
    input  logic             clkc,
    input  logic             rst_n,
    input  logic             sel,
    input  logic             cmpa,
    input  logic             cmpb,
    output logic [UNITS-1:0] en
);

    logic up;

    // decision select
    // SEL is high after a rising CLK edge, when copy A has just latched.
    assign up = sel ? cmpa : cmpb;

    // thermometer shift register
    // One flip-flop per unit, so a decision that is still unresolved at the
    // clock edge can move the code by one unit at most.
    always_ff @(posedge clkc or negedge rst_n) begin
        if (!rst_n) begin
            en <= '0;
        end else if (up) begin
            en <= {en[UNITS-2:0], 1'b1};
        end else begin
            en <= {1'b0, en[UNITS-1:1]};
        end
    end

endmodule
