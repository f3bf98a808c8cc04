// =============================================================================
// wisp_ctrl_tb.sv : self-checking controller testbench on the loop model
// =============================================================================

`timescale 1ns / 1ps

module wisp_ctrl_tb;

    localparam int  UNITS           = 32;
    localparam real IU              = 374.7e-6;   // unit current of the model (A)
    localparam real R_DIV           = 90e3;       // divider of the model (Ohm)
    localparam real VREF            = 0.45;       // (V)
    localparam real TARGET          = 0.9;        // (V)
    localparam real BAND            = 1.0e-3;     // comparator input band, each view random (V)
    localparam real MEAN_TOL        = 15e-3;      // mean VOUT about TARGET (V)
    localparam real PEAK_TOL        = 30e-3;      // any VOUT sample about TARGET (V)
    localparam real CODE_TOL        = 0.5;        // mean code about the load's (units)
    localparam int  CODES           = 3;          // codes visited in a window, at most
    localparam int  REPORTED        = 40;         // failures printed in full
    localparam real READ            = 0.1;        // CLK edge to the register's code, ahead of SEL (ns)
    localparam real SETTLE          = 3.0;        // CLK edge to the decision's check, after CLKC (ns)
    localparam real SAMPLE          = 0.001;      // change to its reading by the EN monitor (ns)
    localparam real CLOCK_TO_OUTPUT = 0.43;       // kit flip-flop at the slow corner (ns)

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
        .clkc   (clkc),
        .rst_n  (rst_n),
        .sel    (sel),
        .cmpa   (cmpa),
        .cmpb   (cmpb),
        .en     (en)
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
        $display("case %-16s %0d failures", name, failures - prior);
    endtask

    // load's code: the units that carry the load and the divider at TARGET
    function automatic real load_code(input real load);
        return (load + TARGET / R_DIV) / IU;
    endfunction

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    function automatic logic [UNITS-1:0] thermometer_code(input int code);
        logic [UNITS-1:0] full;
        full = '1;
        return code > 0 ? full >> (UNITS - code) : '0;
    endfunction

    // ------------------------------------------------------------------------
    // Steering windows
    // ------------------------------------------------------------------------
    // A window opens at each CLK edge and closes one clock-to-output delay
    // after the CLKC pulse ends. Outside the windows EN must hold the
    // register's code, so it may move there only under reset or while the
    // testbench plants a state.

    bit      window_open  = 1'b0;
    bit      planting     = 1'b0;
    realtime window_start = 0.0;
    realtime clkc_rise    = 0.0;
    realtime released_at  = 0.0;

    always @(clk) begin
        window_open  = 1'b1;
        window_start = $realtime;
    end

    always @(posedge clkc) clkc_rise = $realtime;

    always @(negedge clkc) begin
        #(CLOCK_TO_OUTPUT);
        window_open = 1'b0;
    end

    always @(posedge rst_n) released_at = $realtime;

    // ------------------------------------------------------------------------
    // EN monitor
    // ------------------------------------------------------------------------
    // Every change of every EN bit is timed. A bit that changes twice within
    // one window has made a pulse. Where the end of steering meets the
    // register's own change a pulse of one clock-to-output delay is allowed,
    // and in a zero-delay run it has no width at all.

    realtime          changed_at [UNITS];
    logic [UNITS-1:0] seen           = '0;
    int               window_changes = 0;
    int               short_pulses   = 0;
    int               long_pulses    = 0;
    realtime          trace_time  [$];
    logic [UNITS-1:0] trace_value [$];

    always @(en) begin : monitor
        realtime width;

        // Each bit is judged on its value at the end of the time step, so a
        // change undone within the same instant counts as no change.
        #(SAMPLE);
        trace_time.push_back($realtime);
        trace_value.push_back(en);

        for (int index = 0; index < UNITS; index++) begin
            if (en[index] !== seen[index]) begin
                if (window_open) begin
                    window_changes++;
                end
                width = $realtime - changed_at[index];
                if (window_open && changed_at[index] >= window_start) begin
                    if (width > CLOCK_TO_OUTPUT) begin
                        long_pulses++;
                        fail($sformatf("glitch: en[%0d] pulse of %0.3f ns in the steering window", index, width));
                    end else begin
                        short_pulses++;
                    end
                end
                changed_at[index] = $realtime;
            end
        end
        seen = en;

        if (!window_open && rst_n === 1'b1 && !planting) begin
            fail($sformatf("en moved between decisions, to %b", en));
        end
    end

    // ------------------------------------------------------------------------
    // Step checker
    // ------------------------------------------------------------------------
    // Runs at every CLK edge, so at every decision. The codes that EN holds
    // for longer than one clock-to-output delay must step once from the
    // register's code to the next one, the code EN shows when CLKC comes must
    // be the one the register loads, and that must be the step of a plain
    // shift register. In the R8 cases each flip-flop reads the decision at
    // random, in the loop only within BAND of the trip point.

    int               steps      = 0;
    int               steered    = 0;
    int               splits     = 0;
    int               bubbles    = 0;
    bit               counting   = 1'b0;
    int               count      = 0;
    int               unit_steps = 0;
    int               unit_moves = 0;
    realtime          last_start = 0.0;
    logic [UNITS-1:0] views;

    always @(clk) begin : step_check
        logic [UNITS-1:0] prior, expected, shown, held;
        logic             decision;
        realtime          start, ended;
        int               moves, walked, farthest, counted;

        #(READ);
        start    = $realtime;
        prior    = en;
        decision = clk ? cmpa : cmpb;
        trace_time.delete();
        trace_value.delete();

        if (r8 && (!closed || (margin < BAND && margin > -BAND))) begin
            views = $random(seed);
            force dut.view_a = views;
            force dut.view_b = views;
            if (views != '0 && views != '1) begin
                splits++;
            end
        end else begin
            views = {UNITS{decision}};
            release dut.view_a;
            release dut.view_b;
        end

        #(SETTLE - READ);
        steps++;
        expected = rst_n ? shifted(prior, views) : '0;
        moves    = distance(code_of(expected), code_of(prior));

        // codes held, and the code shown at CLKC
        held     = prior;
        shown    = prior;
        walked   = 0;
        farthest = 0;
        for (int index = 0; index < trace_time.size(); index++) begin
            ended = index + 1 < trace_time.size() ? trace_time[index + 1] : $realtime;
            if (trace_time[index] < clkc_rise) begin
                shown = trace_value[index];
            end
            if (ended - trace_time[index] > CLOCK_TO_OUTPUT && trace_value[index] !== held) begin
                walked += distance(code_of(trace_value[index]), code_of(held));
                held    = trace_value[index];
                if (distance(code_of(held), code_of(prior)) > farthest) begin
                    farthest = distance(code_of(held), code_of(prior));
                end
            end
        end

        if ($isunknown(en)) begin
            fail($sformatf("step %0d: en is unknown (%b)", steps, en));
        end else if (en !== expected) begin
            fail($sformatf("step %0d: en %b, expected %b from %b, views %b",
                           steps, en, expected, prior, views));
        end else if (farthest > 1) begin
            fail($sformatf("step %0d: code moved by %0d", steps, farthest));
        end else if (walked > moves) begin
            fail($sformatf("step %0d: decision taken twice, en stepped %0d units for a move of %0d",
                           steps, walked, moves));
        end else if (walked < moves) begin
            fail($sformatf("step %0d: decision lost, en stepped %0d units for a move of %0d",
                           steps, walked, moves));
        end

        // The code shown at CLKC must be the one loaded, and from the second
        // decision after a release every move must be shown before CLKC.
        if (rst_n === 1'b1 && released_at < start) begin
            if (shown !== prior) begin
                steered++;
                if (shown !== en) begin
                    fail($sformatf("step %0d: en steered to %b, register loaded %b", steps, shown, en));
                end
            end else if (en !== prior && released_at < last_start) begin
                fail($sformatf("step %0d: decision not steered before CLKC", steps));
            end
        end
        last_start = start;

        // code counted from the decisions alone
        if (counting && rst_n === 1'b1) begin
            counted     = count;
            count       = decision ? count + 1 : count - 1;
            count       = count < 0 ? 0 : (count > UNITS ? UNITS : count);
            unit_moves += distance(count, counted);
            unit_steps += walked;
            if (code_of(en) != count) begin
                fail($sformatf("step %0d: code %0d, counted %0d from the decisions", steps, code_of(en), count));
                count = code_of(en);
            end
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
        int    prior = failures;
        string edge_name;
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

        // released after each kind of edge
        for (int kind = 0; kind < 2; kind++) begin
            edge_name = kind == 0 ? "rising" : "falling";
            rst_n     = 1'b0;
            decisions(2);
            if (kind == 0) begin
                @(posedge clk);
            end else begin
                @(negedge clk);
            end
            #5;
            rst_n = 1'b1;
            #0.1;
            expect_code($sformatf("released after a %s edge", edge_name), 0);
            decisions(3);
            expect_code($sformatf("three decisions after a %s edge", edge_name), 3);
        end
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

    // decisions that meet the end of steering: one step up and back at every
    // code, so across every group and section boundary both ways, saturation,
    // and random decisions, with the code counted from the decisions alone
    task automatic case_steering_end;
        int prior = failures;
        closed = 1'b0;
        r8     = 1'b0;
        want_a = 1'b0;
        want_b = 1'b0;
        decisions(40);

        count      = code_of(en);
        unit_steps = 0;
        unit_moves = 0;
        counting   = 1'b1;

        for (int pass = 0; pass < 2; pass++) begin
            for (int code = 0; code <= UNITS; code++) begin
                want_a = pass == 0;
                want_b = pass != 0;
                decisions(4);
                want_a = pass == 0;
                want_b = pass == 0;
                decisions(1);
            end
            want_a = pass == 0;
            want_b = pass == 0;
            decisions(6);
        end

        for (int index = 0; index < 600; index++) begin
            want_a = $random(seed);
            want_b = $random(seed);
            decisions(1);
        end

        counting = 1'b0;
        $display("  code counted from the decisions moved %0d units, en stepped %0d units", unit_moves, unit_steps);
        if (unit_steps != unit_moves) begin
            fail($sformatf("steering end: en stepped %0d units for %0d units of decisions", unit_steps, unit_moves));
        end
        if (unit_moves < 200) begin
            fail($sformatf("steering end: only %0d units of decisions", unit_moves));
        end
        summary("steering_end", prior);
    endtask

    // every EN bit switched both ways, each step shown by steering first
    task automatic case_glitch;
        int prior        = failures;
        int changes_base = window_changes;
        int short_base   = short_pulses;
        int long_base    = long_pulses;
        closed = 1'b0;
        r8     = 1'b0;

        for (int pass = 0; pass < 2; pass++) begin
            want_a = pass == 0;
            want_b = pass == 0;
            decisions(UNITS + 4);
            for (int code = 0; code < UNITS; code++) begin
                want_a = pass != 0;
                want_b = pass == 0;
                decisions(3);
                want_a = pass != 0;
                want_b = pass != 0;
                decisions(1);
            end
        end

        $display("  %0d en bit changes in steering windows, %0d pulses of %0.2f ns or less, %0d longer",
                 window_changes - changes_base, short_pulses - short_base, CLOCK_TO_OUTPUT, long_pulses - long_base);
        if (window_changes - changes_base < 4 * UNITS) begin
            fail($sformatf("glitch: only %0d en changes in steering windows", window_changes - changes_base));
        end
        summary("glitch", prior);
    endtask

    // R8 with steering: thermometer codes planted at random, and every
    // decision read at random by each flip-flop
    task automatic case_split_steering;
        int prior      = failures;
        int split_base = splits;
        int moved      = 0;
        int code;
        closed = 1'b0;
        r8     = 1'b1;

        for (int trial = 0; trial < 300; trial++) begin
            code = $unsigned($random(seed)) % (UNITS + 1);
            plant(thermometer_code(code));
            decisions(1);
            if (code_of(en) != code) begin
                moved++;
            end
        end

        r8 = 1'b0;
        $display("  %0d split decisions, %0d moved the code", splits - split_base, moved);
        if (splits - split_base < 200 || moved < 50) begin
            fail($sformatf("split steering: %0d split decisions, %0d moves", splits - split_base, moved));
        end
        summary("split_steering", prior);
    endtask

    // R13's bubble clocked out with steering on
    task automatic case_bubble_steering;
        int prior = failures;
        closed = 1'b0;
        r8     = 1'b0;

        // code 4 with flop 4 up and flop 3 down, then four steps down
        want_a = 1'b0;
        want_b = 1'b0;
        decisions(2);
        plant(32'b1_0111);
        decisions(4);
        expect_code("R13 bubble clocked out", 1);

        // nine below the edge, kept through steps both ways, then stepped out
        // The down step that shifts the bubble out of flop 0 leaves the code
        // as it is, so six steps down end at code 9.
        want_a = 1'b1;
        want_b = 1'b1;
        decisions(20);
        plant(32'b0111_1111_1101_1111);
        want_a = 1'b1;
        want_b = 1'b0;
        decisions(8);
        if (thermometer(en) || code_of(en) != 14) begin
            fail($sformatf("bubble steering: en %b after steps both ways", en));
        end
        want_a = 1'b0;
        want_b = 1'b0;
        decisions(6);
        expect_code("bubble below the edge clocked out", 9);
        summary("bubble_steering", prior);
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
        planting = 1'b1;
        dut.g_group[0].group_state = state[3:0];
        dut.g_group[1].group_state = state[7:4];
        dut.g_group[2].group_state = state[11:8];
        dut.g_group[3].group_state = state[15:12];
        dut.g_group[4].group_state = state[19:16];
        dut.g_group[5].group_state = state[23:20];
        dut.g_group[6].group_state = state[27:24];
        dut.g_group[7].group_state = state[31:28];
        #0.1;
        planting = 1'b0;
        if (en !== state) begin
            fail($sformatf("plant: planted %b, en reads %b", state, en));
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
        case_steering_end;
        case_glitch;
        case_split_steering;
        case_bubble_steering;
        case_regulation;
        case_r8;
        case_bubble;

        $display("%0d steps checked, %0d steered before CLKC", steps, steered);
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
