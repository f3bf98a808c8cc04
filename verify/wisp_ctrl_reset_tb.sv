// =============================================================================
// wisp_ctrl_reset_tb.sv : unknown outputs after reset, RTL or netlist
// =============================================================================

`timescale 1ns / 1ps

module wisp_ctrl_reset_tb;

    localparam int  UNITS   = 32;
    localparam real HALF    = 8.333;   // CLK half period (ns)
    localparam real T_SEL   = 0.33;    // CLK edge to SEL, after the ending phase (ns)
    localparam real T_CLKC  = 0.79;    // CLK edge to CLKC (ns)
    localparam real W_CLKC  = 0.46;    // CLKC pulse width (ns)

    logic             clk          = 1'b0;
    logic             clkc         = 1'b0;
    logic             rst_n        = 1'b0;
    logic             phase_sel    = 1'bx;
    logic             sel, cmpa, cmpb;
    logic [UNITS-1:0] en;
    logic [UNITS-1:0] unknown = '0;
    int               seed    = 7;
    int               samples = 0;

    wisp_ctrl dut (
        .clkc   (clkc),
        .rst_n  (rst_n),
        .sel    (sel),
        .cmpa   (cmpa),
        .cmpb   (cmpb),
        .en     (en)
    );

    // ------------------------------------------------------------------------
    // Clocks and decisions
    // ------------------------------------------------------------------------
    // The copies start unknown, as a comparator latch does at power-up, and
    // decide at their own edges from the first one on. The code climbs for
    // 40 decisions, so that every group is clocked, and then walks at random.
    // The phase timing is the phase generator's at tt. SEL is unknown until
    // the clock has set the phases, and is driven unknown for as long as
    // reset is held, so a steering path that reset does not block shows up
    // as unknown bits.

    initial begin
        #10.0;
        forever #(HALF) clk = ~clk;
    end

    always @(clk) begin
        phase_sel <= #(T_SEL) clk;
        clkc <= #(T_CLKC) 1'b1;
        clkc <= #(T_CLKC + W_CLKC) 1'b0;
    end

    assign sel = rst_n ? phase_sel : 1'bx;

    int decisions = 0;

    always @(posedge clk) begin
        decisions++;
        cmpa <= decisions < 40 ? 1'b1 : 1'($random(seed));
    end

    always @(negedge clk) begin
        cmpb <= decisions < 40 ? 1'b1 : 1'($random(seed));
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // Reset is asserted from time zero with the clock stopped, sees a single
    // CLKC pulse, and is released between pulses with the clock running. More
    // pulses under reset would shift a missing reset's unknowns out of the
    // code and hide it. EN is sampled once under reset after that pulse, and
    // after the release both while steering is on and after CLKC. Every
    // output bit that reads x or z at a sample counts once.

    task automatic sample;
        for (int index = 0; index < UNITS; index++) begin
            if (en[index] !== 1'b0 && en[index] !== 1'b1) begin
                unknown[index] = 1'b1;
            end
        end
        samples++;
    endtask

    initial begin
        @(posedge clk);
        #3.0 sample;
        #1.0 rst_n = 1'b1;

        repeat (160) begin
            @(clk);
            #0.5 sample;
            #2.5 sample;
        end

        $display("%0d samples, unknown bits %b", samples, unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
