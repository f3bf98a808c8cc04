// =============================================================================
// wisp_ctrl.sv : clock-gated thermometer up/down controller
// =============================================================================

module wisp_ctrl #(
    parameter int UNITS   = 32,
    parameter int GROUP   = 4,
    parameter int SECTION = 8
) (
    input  logic             clkc,
    input  logic             rst_n,
    input  logic             sel,
    input  logic             cmpa,
    input  logic             cmpb,
    output logic [UNITS-1:0] en
);

    localparam int GROUPS   = UNITS / GROUP;
    localparam int SECTIONS = UNITS / SECTION;
    localparam int MEMBERS  = SECTION / GROUP;

    logic                up;
    logic [UNITS-1:0]    view;
    logic [UNITS+1:0]    padded;
    logic [UNITS-1:0]    next;
    logic [GROUPS-1:0]   wanted;
    logic [SECTIONS-1:0] section_clock;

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

    // section clocks
    // CLKC reaches only the section gates, and a section gate passes the
    // clock on to its group gates wherever one of them is enabled. Both
    // levels close their latches at the same rising edge of CLKC. A group
    // gate's latch stays open through a cycle in which its section is off,
    // while its output is held low, so each group clock is exactly that of
    // a single gate on CLKC.
    for (genvar section = 0; section < SECTIONS; section++) begin : g_section
        wisp_clock_gate gate (
            .clk    (clkc),
            .enable (|wanted[section*MEMBERS +: MEMBERS]),
            .gated  (section_clock[section])
        );
    end

    // group clocks
    // A group is clocked wherever two neighbours differ from the flip-flop
    // below it to the one above it. The pair at its top is needed for a step
    // down at the group's top, and every pair inside it keeps a bubble moving.
    for (genvar group = 0; group < GROUPS; group++) begin : g_group
        localparam int LOW = group * GROUP;

        logic             gated;
        logic [GROUP-1:0] state;

        assign wanted[group] = |(padded[LOW+GROUP:LOW] ^ padded[LOW+GROUP+1:LOW+1]);

        wisp_clock_gate gate (
            .clk    (section_clock[group/MEMBERS]),
            .enable (wanted[group]),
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
