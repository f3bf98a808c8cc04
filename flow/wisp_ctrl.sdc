# ==============================================================================
# wisp_ctrl.sdc : controller constraints, CLKC at 120 MHz
# ==============================================================================

current_design wisp_ctrl

set period   8.333
set settle   1.0
set lead     0.6
set sel_lead 0.85
set hold_min 7.4

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clkc -period $period [get_ports clkc]

# 5 % on every delay, late paths slower and early paths faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# A comparator's output settles at the end of its compare phase, and its latch
# holds it 0.1 ns later. The phase generator at ss_cold puts CLKC 0.71 ns after
# that phase edge and SEL 0.89 ns ahead of CLKC, so CMPA and CMPB are taken as
# settled 0.6 ns and SEL 0.85 ns before the CLKC that takes them. The earliest
# change after a CLKC edge is SEL's at the next CLK edge, 7.44 ns later at
# ss_cold, and the comparator latches open later still.

set data_inputs [get_ports {cmpa cmpb sel}]
set_input_delay -max [expr {$period - $lead}]     -clock clkc [get_ports {cmpa cmpb}]
set_input_delay -max [expr {$period - $sel_lead}] -clock clkc [get_ports sel]
set_input_delay -min $hold_min                    -clock clkc $data_inputs

# kit buffers at the top drive every input, a stronger one for the clock
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmpa cmpb sel rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clkc]

# The reset is released asynchronously with every flip-flop at zero. Only the
# lowest flip-flop can change at the first edge, so a release too close to it
# delays the first step by one decision.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Every EN bit must settle within 1 ns of CLKC, so the array current steps
# inside the loop's lag budget.

set_output_delay -max [expr {$period - $settle}] -clock clkc [get_ports {en[*]}]
set_output_delay -min 0                          -clock clkc [get_ports {en[*]}]

# one array driver, 3 um of gate
set_load 0.005 [get_ports {en[*]}]
