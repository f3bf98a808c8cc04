* ==============================================================================
* regulator.inc : regulator, sources and code sense without the controller
* ==============================================================================

.include ../circuits/wisp_rail.spice
.include ../circuits/phase_generator.spice
.include ../circuits/pda_comparator.spice
.include ../circuits/power_array.spice
.include ../circuits/feedback_divider.spice
.include ../circuits/output_cap.spice
.include code_sense.inc

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The deck drives vin_src and sets the reset release time trelease.

rvin  vin_src  vin   0.2
vclk  clk_src  0     pulse(0 {vdd} 2n 100p 100p 8.233n 16.667n)
rclk  clk_src  clk   200
vvref vref_src 0     0.45
rvref vref_src vref  10k
vrst  rst_src  0     pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst  rst_src  rst_n 1k

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

xdut vin 0 vout vref clk rst_n wisp_rail

* Loop runs use SPICE's default reltol. The block benches' 1e-4 takes three
* times the time points here, and no loop figure needs better than 1 mV.
.option reltol=1e-3
* Decks that take .option klu also cap their step at 1 ns, 0.1 ns being only
* the output grid. The supply tone and model decks can't: with both, the tone
* at ss_cold stopped on a time step too small and the model's path run moved
* its code before the step.
