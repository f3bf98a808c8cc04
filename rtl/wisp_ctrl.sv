// =============================================================================
// wisp_ctrl.sv : clock-gated thermometer up/down controller
// =============================================================================

module wisp_ctrl #(
    parameter int UNITS = 32,
    parameter int GROUP = 4
) (
    input  logic             clkc,
    input  logic             rst_n,
    input  logic             sel,
    input  logic             cmpa,
    input  logic             cmpb,
    output logic [UNITS-1:0] en
);

    localparam int GROUPS = UNITS / GROUP;

    logic             up;
    logic [UNITS-1:0] view;
    logic [UNITS+1:0] padded;
    logic [UNITS-1:0] next;

    // decision select
    // SEL is high after a rising CLK edge, when copy A has just latched.
    assign up = sel ? cmpa : cmpb;

    // each flip-flop's view of the decision
    // The decision fans out to every flip-flop, and an unresolved CMP can be
    // read differently at each one. The vector names that fan-out so that a
    // testbench can force each view apart. Synthesis merges it into one net.
    assign view = {UNITS{up}};

    // thermometer shift
    // Each flip-flop takes its lower neighbour on a step up and its upper
    // neighbour on a step down, so a decision that two flip-flops read
    // differently moves the code by one unit at most.
    assign padded = {1'b0, en, 1'b1};
    assign next   = (view & padded[UNITS-1:0]) | (~view & padded[UNITS+1:2]);

    // group clocks
    // A group is clocked wherever two neighbours differ from the flip-flop
    // below it to the one above it. The pair at its top is needed for a step
    // down at the group's top, and every pair inside it keeps a bubble moving.
    for (genvar group = 0; group < GROUPS; group++) begin : g_group
        localparam int LOW = group * GROUP;

        logic             enable;
        logic             gated;
        logic [GROUP-1:0] state;

        assign enable = |(padded[LOW+GROUP:LOW] ^ padded[LOW+GROUP+1:LOW+1]);

        wisp_clock_gate gate (
            .clk    (clkc),
            .enable (enable),
            .gated  (gated)
        );

        // The reset is asynchronous and reaches every flip-flop, gated or not.
        always_ff @(posedge gated or negedge rst_n) begin
            if (!rst_n) begin
                state <= '0;
            end else begin
                state <= next[LOW+GROUP-1:LOW];
            end
        end

        assign en[LOW+GROUP-1:LOW] = state;
    end

endmodule
