// =============================================================================
// wisp_ctrl_reset_tb.sv : unknown outputs after reset, RTL or netlist
// =============================================================================

`timescale 1ns / 1ps

module wisp_ctrl_reset_tb;

    localparam int  UNITS = 32;
    localparam real HALF  = 8.333;   // CLK half period (ns)

    logic             clk   = 1'b0;
    logic             clkc  = 1'b0;
    logic             rst_n = 1'b0;
    logic             sel, cmpa, cmpb;
    logic [UNITS-1:0] en;
    logic [UNITS-1:0] unknown = '0;
    int               seed    = 7;
    int               samples = 0;

    wisp_ctrl dut (
        .clkc  (clkc),
        .rst_n (rst_n),
        .sel   (sel),
        .cmpa  (cmpa),
        .cmpb  (cmpb),
        .en    (en)
    );

    // ------------------------------------------------------------------------
    // Clocks and decisions
    // ------------------------------------------------------------------------
    // The copies start unknown, as a comparator latch does at power-up, and
    // decide at their own edges from the first one on. The code climbs for
    // 40 decisions, so that every group is clocked, and then walks at random.

    assign sel = clk;

    initial begin
        #10.0;
        forever #(HALF) clk = ~clk;
    end

    always @(clk) begin
        #0.5 clkc = 1'b1;
        #1.0 clkc = 1'b0;
    end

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
    // code and hide it. Every output bit that reads x or z at a sample after
    // the release counts once.

    initial begin
        @(posedge clk);
        #4.0 rst_n = 1'b1;

        repeat (160) begin
            @(clk);
            #3.0;
            for (int index = 0; index < UNITS; index++) begin
                if (en[index] !== 1'b0 && en[index] !== 1'b1) begin
                    unknown[index] = 1'b1;
                end
            end
            samples++;
        end

        $display("%0d samples, unknown bits %b", samples, unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
