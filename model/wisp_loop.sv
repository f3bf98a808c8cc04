// =============================================================================
// wisp_loop.sv : real-number model of the loop plant
// =============================================================================

`timescale 1ns / 1ps

module wisp_loop #(
    // loop
    parameter real f        = 120e6,     // decision rate, both CLK edges (Hz)
    parameter real C        = 1.0e-9,    // output cap (F)
    parameter real Iu       = 374.7e-6,  // unit current at VOUT 0.9 V, tt (A)
    parameter real Gu       = 1.247e-3,  // unit current gained per volt of droop (A/V)
    parameter real VNOMINAL = 0.9,       // VOUT at which Iu holds (V)
    parameter real R_DIV    = 90e3,      // feedback divider, whole string (Ohm)

    // comparators
    parameter real VREF     = 0.45,      // (V)
    parameter real OFFSET_A = 0.0,       // trip point shift of copy A at VFB (V)
    parameter real OFFSET_B = 0.0,       // trip point shift of copy B at VFB (V)
    parameter real tau_D    = 9.6e-9,    // derivative lead in VOUT terms (s)

    // timing
    parameter real T_CLKC   = 0.5e-9,    // CLK edge to CLKC (s)
    parameter real W_CLKC   = 1.0e-9,    // CLKC pulse width (s)
    parameter real T_ARRAY  = 0.8e-9,    // EN to array current step (s)
    parameter real DT       = 0.05e-9,   // integration step (s)
    parameter real VSTART   = 0.0        // VOUT at time zero (V)
) (
    input  logic [31:0] en,
    input  real         iload,
    output logic        clk,
    output logic        clkc,
    output logic        sel,
    output logic        cmpa,
    output logic        cmpb,
    output real         vout,
    output real         vfb,
    output real         margin,
    output real         iarray
);

    // Iu and Gu are the power_array bench's unit_ua and unit_gout_us at tt.
    // T_ARRAY is what is left of the 1.3 ns from the CLK edge to the current
    // step once CLKC has come. Delays are in seconds, scaled to the 1 ns unit.
    localparam real NS = 1e9;

    logic [31:0] units_on;
    real         iunit;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // CLK runs at f / 2, so every edge is a decision. SEL follows CLK, high
    // after a rising edge, and CLKC pulses T_CLKC after each edge.

    initial begin
        clk  = 1'b0;
        clkc = 1'b0;
    end

    always #(NS / f) clk = ~clk;

    assign sel = clk;

    always @(clk) begin
        clkc <= #(NS * T_CLKC) 1'b1;
        clkc <= #(NS * (T_CLKC + W_CLKC)) 1'b0;
    end

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    // Copy A compares while CLK is low and latches at the rising edge, copy B
    // the other way round. Each weighs VFB plus tau_D times its slope over the
    // compare window, which is what the derivative cap injects, and says up
    // (1) below its trip point. Each holds its decision until its next edge.
    // margin is the input of the copy that decided last, less its trip point.

    real window_a;
    real window_b;

    assign vfb = vout / 2.0;

    initial begin
        cmpa     = 1'b0;
        cmpb     = 1'b0;
        window_a = VSTART / 2.0;
        window_b = VSTART / 2.0;
        margin   = 0.0;
    end

    always @(posedge clk) begin
        margin   = vfb + tau_D * f * (vfb - window_a) - (VREF + OFFSET_A);
        cmpa    <= margin < 0.0;
        window_b = vfb;
    end

    always @(negedge clk) begin
        margin   = vfb + tau_D * f * (vfb - window_b) - (VREF + OFFSET_B);
        cmpb    <= margin < 0.0;
        window_a = vfb;
    end

    // ------------------------------------------------------------------------
    // Array and output node
    // ------------------------------------------------------------------------
    // C dVOUT/dt = n Iu(VOUT) - iload - VOUT / R_DIV, with n the units on and
    // Iu(VOUT) = Iu + Gu (VNOMINAL - VOUT) from the ballast, never negative.

    initial units_on = '0;

    always @(en) units_on <= #(NS * T_ARRAY) en;

    initial vout = VSTART;

    always #(NS * DT) begin
        iunit  = Iu + Gu * (VNOMINAL - vout);
        iunit  = iunit > 0.0 ? iunit : 0.0;
        iarray = $countones(units_on) * iunit;
        vout   = vout + (iarray - iload - vout / R_DIV) * DT / C;
    end

endmodule
