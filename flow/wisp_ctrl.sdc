# ==============================================================================
# wisp_ctrl.sdc : controller constraints, CLKC at 120 MHz
# ==============================================================================

current_design wisp_ctrl

set period   8.333
set settle   2.5
set lead     0.6
set sel_lead 0.55
set hold_min 7.4
set steer    1.5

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
# holds it 0.1 ns later. The phase generator at ss_cold puts CLKC 0.72 ns after
# that phase edge, so CMPA and CMPB are taken as settled 0.6 ns before the
# CLKC that takes them. SEL turns at the phase's end, 0.61 ns ahead of CLKC at
# ss_cold and 0.35 ns at ff_cold, and is taken as settled 0.55 ns ahead. The
# fast library's paths are about 0.4 times the slow ones, so the ff_cold lead
# needs no constraint of its own. The earliest change after a CLKC edge is
# SEL's at the next phase end, more than 7.4 ns later at every corner, and the
# comparator latches open later still.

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
# With steering, EN follows CLKC only where the register's change meets the
# end of steering and in the first decision after reset, so it must settle
# well before the next SEL turn, 7.4 ns later at the earliest. The timed paths
# include those through the next code into the select, which steering's end
# masks, so the limit is 2.5 ns rather than the register path alone.

set_output_delay -max [expr {$period - $settle}] -clock clkc [get_ports {en[*]}]
set_output_delay -min 0                          -clock clkc [get_ports {en[*]}]

# one array driver, 3 um of gate
set_load 0.005 [get_ports {en[*]}]

# ------------------------------------------------------------------------------
# Steering
# ------------------------------------------------------------------------------
# From SEL's turn to the register's CLKC, EN follows CMPA, CMPB and SEL
# through logic alone. These paths are timed on a virtual clock from each
# input's own change, and their clkc relationship is cut.
# For the array current to step 1.2 ns after the CLK edge at tt, with SEL
# turning 0.33 ns after the edge, 0.1 ns in the top's buffers and 0.5 ns in
# the array, EN would have to follow SEL within 0.27 ns at tt, about 0.42 ns
# at the slow library. One kit mux alone takes 0.36 ns there, so that can't be
# met. The limit is set instead so that steering never comes later than the
# register would. At ss_cold CLKC comes 0.61 ns after SEL, and the register
# took 0.905 ns from CLKC to EN before steering, 1.5 ns from SEL in all.

create_clock -name steer -period $period

set steer_inputs [get_ports {cmpa cmpb sel}]
set_input_delay  0                               -clock steer -add_delay $steer_inputs
set_output_delay -max [expr {$period - $steer}] -clock steer -add_delay [get_ports {en[*]}]
set_output_delay -min 0                          -clock steer -add_delay [get_ports {en[*]}]

set_false_path -from [get_clocks clkc]  -to [get_clocks steer]
set_false_path -from [get_clocks steer] -to [get_clocks clkc]

# An exception through the input nets crashes this OpenSTA, so the cut names
# the ports.
set_false_path -from [get_clocks clkc] -through [get_ports {cmpa cmpb sel}] -to [get_ports {en[*]}]
