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
    logic [SECTIONS-1:0] section_wanted;
    logic [SECTIONS-1:0] section_clock;
    logic [UNITS-1:0]    state;
    logic                taken;
    logic                armed;
    logic                pending;

    // Kept apart in synthesis, so that only the sections at the code's edge
    // see a decision or a steering edge.
    (* keep *) logic [SECTIONS-1:0] section_up;
    (* keep *) logic [SECTIONS-1:0] section_steering;

    // decision select
    // SEL is high from the end of copy A's compare phase to the end of B's.
    assign up = sel ? cmpa : cmpb;

    // each flip-flop's view of the decision
    // The decision reaches only the sections at the code's edge, and within
    // them every flip-flop, where an unresolved CMP can be read differently
    // at each one. The vector names that fan-out so that a testbench can
    // force each view apart. Elsewhere the view is 0, which leaves the state
    // as it is, because every flip-flop there equals both its neighbours.
    for (genvar section = 0; section < SECTIONS; section++) begin : g_section_up
        assign section_wanted[section] = |wanted[section*MEMBERS +: MEMBERS];
        assign section_up[section]     = up & section_wanted[section];
        assign view[section*SECTION +: SECTION] = {SECTION{section_up[section]}};
    end

    // thermometer shift
    // Each flip-flop takes its lower neighbour on a step up and its upper
    // neighbour on a step down, so a decision that two flip-flops read
    // differently moves the code by one unit at most.
    assign padded = {1'b0, state, 1'b1};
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
            .enable (section_wanted[section]),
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
        logic [GROUP-1:0] group_state;

        assign wanted[group] = |(padded[LOW+GROUP:LOW] ^ padded[LOW+GROUP+1:LOW+1]);

        wisp_clock_gate gate (
            .clk    (section_clock[group/MEMBERS]),
            .enable (wanted[group]),
            .gated  (gated)
        );

        // The reset is asynchronous and reaches every flip-flop, gated or not.
        always_ff @(posedge gated or negedge rst_n) begin
            if (!rst_n) begin
                group_state <= '0;
            end else begin
                group_state <= next[LOW+GROUP-1:LOW];
            end
        end

        assign state[LOW+GROUP-1:LOW] = group_state;
    end

    // copy last taken
    // The flip-flop records which copy's decision the register holds. It
    // takes CLKC ungated, so it changes two gate delays before the group
    // flip-flops, and the unit at the edge drops back for that long at the
    // end of steering. Two always-enabled gates to match them drew more
    // current than such a glitch is worth.
    // A reset released between a CLKC and the next CLK edge would otherwise
    // steer a decision that no CLKC loads, so steering waits for the first
    // CLKC after the release.
    always_ff @(posedge clkc or negedge rst_n) begin
        if (!rst_n) begin
            taken <= 1'b0;
            armed <= 1'b0;
        end else begin
            taken <= sel;
            armed <= 1'b1;
        end
    end

    // steering
    // SEL turns to a copy when that copy's compare phase ends and its latch
    // holds. From then until the register has taken the decision, the
    // sections at the code's edge show the next code, so the array steps
    // without waiting for CLKC. Elsewhere the next code equals the register.
    assign pending = sel ^ taken;

    for (genvar section = 0; section < SECTIONS; section++) begin : g_section_steering
        assign section_steering[section] = pending & armed & section_wanted[section];
        assign en[section*SECTION +: SECTION] = section_steering[section] ? next[section*SECTION +: SECTION]
                                                                         : state[section*SECTION +: SECTION];
    end

endmodule
