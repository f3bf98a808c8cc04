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

    logic [UNITS+1:0]    padded;
    logic [UNITS-1:0]    view_a;
    logic [UNITS-1:0]    view_b;
    logic [UNITS-1:0]    next_a;
    logic [UNITS-1:0]    next_b;
    logic [UNITS-1:0]    next;
    logic [GROUPS-1:0]   wanted;
    logic [SECTIONS-1:0] section_wanted;
    logic [SECTIONS-1:0] section_clock;
    logic [UNITS-1:0]    state;
    logic                taken;
    logic                armed;

    // Kept apart in synthesis, so that only the sections at the code's edge
    // see a decision, SEL or a steering edge.
    (* keep *) logic [SECTIONS-1:0] section_a;
    (* keep *) logic [SECTIONS-1:0] section_b;
    (* keep *) logic [SECTIONS-1:0] section_sel;
    (* keep *) logic [SECTIONS-1:0] steer_a;
    (* keep *) logic [SECTIONS-1:0] steer_b;

    // each flip-flop's view of each copy's decision
    // A decision reaches only the sections at the code's edge, and within
    // them every flip-flop, where an unresolved CMP can be read differently
    // at each one. The vectors name that fan-out so that a testbench can
    // force each view apart. Elsewhere a view is 0, which leaves the state as
    // it is, because every flip-flop there equals both its neighbours.
    for (genvar section = 0; section < SECTIONS; section++) begin : g_section_views
        assign section_wanted[section] = |wanted[section*MEMBERS +: MEMBERS];
        assign section_a[section]      = cmpa & section_wanted[section];
        assign section_b[section]      = cmpb & section_wanted[section];
        assign section_sel[section]    = sel & section_wanted[section];
        assign view_a[section*SECTION +: SECTION] = {SECTION{section_a[section]}};
        assign view_b[section*SECTION +: SECTION] = {SECTION{section_b[section]}};
    end

    // thermometer shift
    // Each flip-flop takes its lower neighbour on a step up and its upper
    // neighbour on a step down, so a decision that two flip-flops read
    // differently moves the code by one unit at most. Both copies' next codes
    // are ready before SEL turns, and SEL picks one, high from the end of copy
    // A's compare phase to the end of B's.
    assign padded = {1'b0, state, 1'b1};
    assign next_a = (view_a & padded[UNITS-1:0]) | (~view_a & padded[UNITS+1:2]);
    assign next_b = (view_b & padded[UNITS-1:0]) | (~view_b & padded[UNITS+1:2]);

    for (genvar section = 0; section < SECTIONS; section++) begin : g_section_next
        assign next[section*SECTION +: SECTION] = section_sel[section] ? next_a[section*SECTION +: SECTION]
                                                                       : next_b[section*SECTION +: SECTION];
    end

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
    // sections at the code's edge show that copy's next code, so the array
    // steps without waiting for CLKC. Elsewhere both next codes equal the
    // register. SEL reaches EN through one gate and the select, because the
    // next codes are ready before it turns.
    for (genvar section = 0; section < SECTIONS; section++) begin : g_section_steering
        localparam int LOW = section * SECTION;

        assign steer_a[section] = sel & ~taken & armed & section_wanted[section];
        assign steer_b[section] = ~sel & taken & armed & section_wanted[section];

        assign en[LOW +: SECTION] = ({SECTION{steer_a[section]}} & next_a[LOW +: SECTION])
                                  | ({SECTION{steer_b[section]}} & next_b[LOW +: SECTION])
                                  | ({SECTION{~(steer_a[section] | steer_b[section])}} & state[LOW +: SECTION]);
    end

endmodule
