// =============================================================================
// wisp_ctrl_tb.sv : self-checking controller testbench on the loop model
// =============================================================================

`timescale 1ns / 1ps

module wisp_ctrl_tb;

    localparam int  UNITS    = 32;
    localparam real IU       = 374.7e-6;   // unit current of the model (A)
    localparam real R_DIV    = 90e3;       // divider of the model (Ohm)
    localparam real VREF     = 0.45;       // (V)
    localparam real TARGET   = 0.9;        // (V)
    localparam real BAND     = 1.0e-3;     // comparator input band, each view random (V)
    localparam real MEAN_TOL = 15e-3;      // mean VOUT about TARGET (V)
    localparam real PEAK_TOL = 30e-3;      // any VOUT sample about TARGET (V)
    localparam real CODE_TOL = 0.5;        // mean code about the load's (units)
    localparam int  CODES    = 3;          // codes visited in a window, at most
    localparam int  REPORTED = 40;         // failures printed in full

    // ------------------------------------------------------------------------
    // Loop and controller
    // ------------------------------------------------------------------------

    logic             clk, clkc, sel;
    logic             loop_cmpa, loop_cmpb;
    logic             drive_a, drive_b, want_a, want_b;
    logic             closed, r8;
    logic             cmpa, cmpb, rst_n;
    logic [UNITS-1:0] en;
    real              iload, vout, vfb, margin, iarray;

    wisp_loop #(
        .Iu    (IU),
        .R_DIV (R_DIV),
        .VREF  (VREF)
    ) loop (
        .en     (en),
        .iload  (iload),
        .clk    (clk),
        .clkc   (clkc),
        .sel    (sel),
        .cmpa   (loop_cmpa),
        .cmpb   (loop_cmpb),
        .vout   (vout),
        .vfb    (vfb),
        .margin (margin),
        .iarray (iarray)
    );

    // Open-loop decisions change only at their own copy's edge, as the
    // comparator latches do.
    always @(posedge clk) drive_a <= want_a;
    always @(negedge clk) drive_b <= want_b;

    assign cmpa = closed ? loop_cmpa : drive_a;
    assign cmpb = closed ? loop_cmpb : drive_b;

    wisp_ctrl #(.UNITS(UNITS)) dut (
        .clkc  (clkc),
        .rst_n (rst_n),
        .sel   (sel),
        .cmpa  (cmpa),
        .cmpb  (cmpb),
        .en    (en)
    );

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    int failures = 0;
    int seed     = 1;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED) begin
            $display("%10.2f ns  FAIL  %s", $realtime, message);
        end
    endtask

    function automatic int code_of(input logic [UNITS-1:0] state);
        return $countones(state);
    endfunction

    function automatic bit thermometer(input logic [UNITS-1:0] state);
        logic [UNITS-1:0] above;
        above = state + 1'b1;
        return (above & state) == '0;
    endfunction

    // The state after one step of a plain shift register, each flip-flop
    // taking its lower neighbour where its view is up and its upper neighbour
    // where it is down. The clock gates must never change this.
    function automatic logic [UNITS-1:0] shifted(input logic [UNITS-1:0] state,
                                                 input logic [UNITS-1:0] views);
        logic [UNITS+1:0] padded;
        padded = {1'b0, state, 1'b1};
        for (int index = 0; index < UNITS; index++) begin
            shifted[index] = views[index] ? padded[index] : padded[index+2];
        end
    endfunction

    // mid-way between two CLK edges, after the given number of decisions
    task automatic decisions(input int count);
        repeat (count) @(clk);
        #5;
    endtask

    task automatic expect_code(input string name, input int code);
        if ($isunknown(en)) begin
            fail($sformatf("%s: en is unknown (%b)", name, en));
        end else if (!thermometer(en) || code_of(en) != code) begin
            fail($sformatf("%s: en %b, expected code %0d", name, en, code));
        end
    endtask

    task automatic summary(input string name, input int prior);
        $display("case %-12s %0d failures", name, failures - prior);
    endtask

    // load's code: the units that carry the load and the divider at TARGET
    function automatic real load_code(input real load);
        return (load + TARGET / R_DIV) / IU;
    endfunction

    // ------------------------------------------------------------------------
    // Step checker
    // ------------------------------------------------------------------------
    // Runs at every CLK edge, so at every decision. In the R8 case, a decision
    // taken with the comparator's input within BAND of its trip point is read
    // at random by each flip-flop.

    int               steps   = 0;
    int               splits  = 0;
    int               bubbles = 0;
    logic [UNITS-1:0] views;

    always @(clk) begin : step_check
        logic [UNITS-1:0] prior, expected;
        logic             decision;
        int               change;

        #0.2;
        prior    = en;
        decision = clk ? cmpa : cmpb;

        if (r8 && closed && margin < BAND && margin > -BAND) begin
            views = $random(seed);
            force dut.view = views;
            if (views != '0 && views != '1) begin
                splits++;
            end
        end else begin
            views = {UNITS{decision}};
            release dut.view;
        end

        #3.0;
        steps++;
        expected = rst_n ? shifted(prior, views) : '0;
        change   = code_of(en) - code_of(prior);
        if ($isunknown(en)) begin
            fail($sformatf("step %0d: en is unknown (%b)", steps, en));
        end else if (en !== expected) begin
            fail($sformatf("step %0d: en %b, expected %b from %b, views %b",
                           steps, en, expected, prior, views));
        end else if (change > 1 || change < -1) begin
            fail($sformatf("step %0d: code moved by %0d", steps, change));
        end
        if (!thermometer(en)) begin
            bubbles++;
        end
    end

    // ------------------------------------------------------------------------
    // Window statistics
    // ------------------------------------------------------------------------

    real mean_v, low_v, high_v, mean_code;
    int  codes, bubble_samples;

    task automatic window(input real span);
        real sum_v, sum_code;
        int  samples, low_code, high_code, code;
        sum_v          = 0.0;
        sum_code       = 0.0;
        samples        = 0;
        low_v          = 1e9;
        high_v         = -1e9;
        low_code       = UNITS + 1;
        high_code      = -1;
        bubble_samples = 0;
        repeat (int'(span)) begin
            #1;
            code = code_of(en);
            sum_v    += vout;
            sum_code += code;
            samples++;
            low_v     = vout < low_v ? vout : low_v;
            high_v    = vout > high_v ? vout : high_v;
            low_code  = code < low_code ? code : low_code;
            high_code = code > high_code ? code : high_code;
            if (!thermometer(en)) begin
                bubble_samples++;
            end
        end
        mean_v    = sum_v / samples;
        mean_code = sum_code / samples;
        codes     = high_code - low_code + 1;
    endtask

    // VOUT held about TARGET and the code tracking the load
    task automatic expect_regulation(input string name, input bit bounded);
        real error;
        $display("  %-22s load %4.1f mA  VOUT mean %6.4f V, %6.4f to %6.4f V  code mean %5.2f (load %5.2f)  codes %0d  bubble samples %0d",
                 name, iload * 1e3, mean_v, low_v, high_v, mean_code, load_code(iload), codes, bubble_samples);
        if (mean_v > TARGET + MEAN_TOL || mean_v < TARGET - MEAN_TOL) begin
            fail($sformatf("%s: mean VOUT %0.4f V", name, mean_v));
        end
        if (high_v > TARGET + PEAK_TOL || low_v < TARGET - PEAK_TOL) begin
            fail($sformatf("%s: VOUT from %0.4f to %0.4f V", name, low_v, high_v));
        end
        error = mean_code - load_code(iload);
        if (error > CODE_TOL || error < -CODE_TOL) begin
            fail($sformatf("%s: mean code %0.2f against %0.2f for the load", name, mean_code, load_code(iload)));
        end
        if (bounded && codes > CODES) begin
            fail($sformatf("%s: %0d codes visited", name, codes));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // reset held with the clock running, released, and asserted between
    // CLKC pulses
    task automatic case_reset;
        int prior = failures;
        closed = 1'b0;
        want_a = 1'b1;
        want_b = 1'b1;
        decisions(8);
        expect_code("reset held", 0);

        rst_n = 1'b1;
        decisions(5);
        expect_code("reset released", 5);

        rst_n = 1'b0;
        #0.1;
        expect_code("reset asserted", 0);
        decisions(4);
        expect_code("reset held again", 0);

        rst_n = 1'b1;
        decisions(3);
        expect_code("reset released again", 3);
        summary("reset", prior);
    endtask

    // down to 0, up to 32 one unit a decision, held, and down again
    task automatic case_runs;
        int prior = failures;
        closed = 1'b0;
        want_a = 1'b0;
        want_b = 1'b0;
        decisions(40);
        expect_code("saturated at 0", 0);

        want_a = 1'b1;
        want_b = 1'b1;
        for (int code = 1; code <= UNITS; code++) begin
            decisions(1);
            expect_code($sformatf("run up, code %0d", code), code);
        end
        decisions(12);
        expect_code("saturated at 32", UNITS);

        want_a = 1'b0;
        want_b = 1'b0;
        for (int code = UNITS - 1; code >= 0; code--) begin
            decisions(1);
            expect_code($sformatf("run down, code %0d", code), code);
        end
        decisions(12);
        expect_code("saturated at 0 again", 0);
        summary("runs", prior);
    endtask

    // copies that disagree: each must move the code at its own edge alone
    task automatic case_select;
        int prior = failures;
        int base, high;
        closed = 1'b0;
        want_a = 1'b1;
        want_b = 1'b1;
        decisions(12);

        // SEL is high after a rising edge, when copy A has just decided.
        for (int pass = 0; pass < 2; pass++) begin
            want_a = pass == 0;
            want_b = pass != 0;
            decisions(4);
            high = want_a ? sel : !sel;
            base = code_of(en) - high;
            for (int count = 0; count < 16; count++) begin
                decisions(1);
                high = want_a ? sel : !sel;
                expect_code($sformatf("A %0d and B %0d, after %s edge", want_a, want_b, sel ? "A's" : "B's"),
                            base + high);
            end
        end

        // random decisions of both copies
        for (int count = 0; count < 400; count++) begin
            want_a = $random(seed);
            want_b = $random(seed);
            decisions(1);
        end
        summary("select", prior);
    endtask

    // the loop at the three loads
    task automatic case_regulation;
        int  prior = failures;
        real loads [3] = '{0.2e-3, 1e-3, 5e-3};
        closed = 1'b1;
        foreach (loads[index]) begin
            iload = loads[index];
            #1500;
            window(1000);
            expect_regulation("regulation", 1'b1);
        end
        summary("regulation", prior);
    endtask

    // R8: each flip-flop's view resolved at random near the trip point
    task automatic case_r8;
        int  prior = failures;
        real loads [2] = '{1e-3, 5e-3};
        closed  = 1'b1;
        r8      = 1'b1;
        splits  = 0;
        bubbles = 0;
        foreach (loads[index]) begin
            iload = loads[index];
            #1000;
            window(2000);
            expect_regulation("split views", 1'b0);
        end
        $display("  %0d split decisions, %0d steps left a bubble", splits, bubbles);
        if (splits < 20 || bubbles < 5) begin
            fail($sformatf("R8: only %0d split decisions and %0d bubbles", splits, bubbles));
        end

        // Views agree again, and every bubble leaves as the code falls.
        r8    = 1'b0;
        iload = 0.2e-3;
        #1500;
        window(500);
        expect_regulation("after split views", 1'b1);
        if (bubble_samples != 0) begin
            fail($sformatf("R8: a bubble stayed at 0.2 mA in %0d samples", bubble_samples));
        end
        summary("r8", prior);
    endtask

    // planted bubbles: the code keeps regulating, and a bubble leaves when
    // the code passes below it
    task automatic plant(input logic [UNITS-1:0] state);
        dut.g_group[0].state = state[3:0];
        dut.g_group[1].state = state[7:4];
        dut.g_group[2].state = state[11:8];
        dut.g_group[3].state = state[15:12];
        dut.g_group[4].state = state[19:16];
        dut.g_group[5].state = state[23:20];
        dut.g_group[6].state = state[27:24];
        dut.g_group[7].state = state[31:28];
        #0.1;
        if (en !== state) begin
            fail($sformatf("bubble: planted %b, en reads %b", state, en));
        end
    endtask

    task automatic case_bubble;
        int prior = failures;
        closed = 1'b1;
        r8     = 1'b0;

        // design review R13: code 4 at 1 mA, flop 4 read up, flop 3 down
        iload = 1e-3;
        #1000;
        decisions(1);
        plant(32'b1_0111);
        decisions(16);
        if (code_of(en) >= 4) begin
            fail($sformatf("bubble at the edge: code still %0d after 16 decisions", code_of(en)));
        end
        window(2000);
        expect_regulation("bubble at the edge", 1'b0);

        iload = 0.2e-3;
        #1500;
        window(500);
        expect_regulation("edge bubble passed", 1'b1);
        if (bubble_samples != 0) begin
            fail($sformatf("bubble at the edge: still there at 0.2 mA in %0d samples", bubble_samples));
        end

        // a bubble nine flip-flops below the edge at 5 mA
        iload = 5e-3;
        #1000;
        decisions(1);
        plant(32'b0111_1111_1101_1111);
        window(2000);
        expect_regulation("bubble below the edge", 1'b0);

        iload = 0.2e-3;
        #1500;
        window(500);
        expect_regulation("bubble passed", 1'b1);
        if (bubble_samples != 0) begin
            fail($sformatf("bubble: still there at 0.2 mA in %0d samples", bubble_samples));
        end

        iload = 5e-3;
        #1000;
        window(1000);
        expect_regulation("back at 5 mA", 1'b1);
        if (bubble_samples != 0) begin
            fail($sformatf("bubble: back at 5 mA in %0d samples", bubble_samples));
        end
        summary("bubble", prior);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        rst_n  = 1'b0;
        closed = 1'b0;
        r8     = 1'b0;
        want_a = 1'b0;
        want_b = 1'b0;
        iload  = 1e-3;
        #2;

        case_reset;
        case_runs;
        case_select;
        case_regulation;
        case_r8;
        case_bubble;

        $display("%0d steps checked", steps);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hang prints no count, which the sign-off takes as a failed run.
    initial begin
        #100_000;
        $display("controller bench ran past 100 us");
        $finish;
    end

endmodule
