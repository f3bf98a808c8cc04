# ==============================================================================
# model_tests.tcl : known-answer tests of the loop model fits
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, near, within, fails, grid
# and scratch.

source [file join $root scripts model.tcl]

# ------------------------------------------------------------------------------
# Array grid
# ------------------------------------------------------------------------------
# Units of 375 uA at 0.9 V that gain 1.2 uA for every mV that VOUT falls, and
# 40 uA of VIN current besides the output at every code.

proc unit_grid {folder codes {skip -1}} {
    file mkdir $folder
    set channel [open [file join $folder grid.txt] w]
    puts $channel "vout code iout ivin"
    foreach code $codes {
        if {$code == $skip} {
            continue
        }
        foreach vout {0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92} {
            set iout [expr {$code * (375e-6 + 1.2e-3 * (0.9 - $vout))}]
            puts $channel [format "%.9e %.9e %.9e %.9e" $vout $code $iout [expr {$iout + 40e-6}]]
        }
    }
    close $channel
    return [file join $folder grid.txt]
}

set codes {}
for {set code 0} {$code <= 32} {incr code} {
    lappend codes $code
}
set grid [model::read_grid [unit_grid [file join $scratch model_grid] $codes]]
near model.grid_current [model::grid_at $grid 4 0.85 iout] [expr {4 * (375e-6 + 1.2e-3 * 0.05)}] 1e-9
near model.grid_vin [model::grid_at $grid 0 0.903 ivin] 40e-6 1e-9
near model.code_for [model::code_for $grid 1e-3 0.9] [expr {1e-3 / 375e-6}] 1e-9
near model.code_for_low_vout [model::code_for $grid 2e-3 0.8] [expr {2e-3 / 495e-6}] 1e-9

set voltages {0.80 0.82 0.84 0.86 0.88 0.90}
lassign [model::unit_fit $grid 1e-3 2e-3 0.9 $voltages] unit slope low high
near model.unit [expr {$unit}] 375e-6 1e-6
near model.unit_slope $slope 1.2e-3 1e-6
record model.unit_codes [expr {$low == 3 && $high == 5}] "codes $low and $high"

fails model.grid_missing {no grid file} {model::read_grid [file join $scratch nothing grid.txt]}
fails model.grid_garbled {is not a number} {model::read_grid [file join $root tests cases garbled_grid.txt]}
fails model.grid_code_gap {every code} {model::read_grid [unit_grid [file join $scratch model_gap] $codes 7]}
fails model.grid_column {no column ivin} {model::read_grid [file join $root tests cases no_ivin_grid.txt]}
fails model.grid_outside {outside the grid} {model::grid_at $grid 3 0.95 iout}
fails model.code_unreached {does not reach} {model::code_for $grid 20e-3 0.9}
set short [model::read_grid [unit_grid [file join $scratch model_short] {0 1 2 3 4}]]
fails model.codes_equal {are both} {model::unit_fit $short 1e-3 1.1e-3 0.9 $voltages}

# ------------------------------------------------------------------------------
# Straight line
# ------------------------------------------------------------------------------

near model.line_offset [lindex [model::line_fit {0 1 2 3} {1 3 5 7}] 0] 1.0 1e-9
near model.line_slope [lindex [model::line_fit {0 1 2 3} {1 3 5 7}] 1] 2.0 1e-9
near model.line_falling [lindex [model::line_fit {0 1 2 3} {7 5 3 1}] 1] -2.0 1e-9
fails model.line_single {two points} {model::line_fit {1} {1}}
fails model.line_flat_x {two different} {model::line_fit {1 1} {1 2}}

# ------------------------------------------------------------------------------
# Path run
# ------------------------------------------------------------------------------

# 60 MHz bench clock from 2 ns: 120 MHz of decisions, and 60 MHz at 30 MHz
proc clock_wave {times period} {
    lmap time $times {expr {$time >= 2e-9 && fmod($time - 2e-9, $period) < $period / 2 ? 1.2 : 0.0}}
}
set times [grid 0 200e-9 0.05e-9]
near model.rate [model::decision_rate $times [clock_wave $times 16.667e-9]] 120e6 1e-3
near model.rate_slow [model::decision_rate $times [clock_wave $times 33.333e-9]] 60e6 1e-3
fails model.rate_flat {too few} {model::decision_rate $times [lmap time $times {expr {0.0}}]}

# VOUT forced down as under a 1 mA step with a 10 ns edge on 1 nF from
# 100 ns, the array stepping to 0.4 mA at 112 ns. The source sees the array
# plus what the capacitance gives up, 1 mA after the edge.
set tstep 100e-9
proc forced {time tstep} {
    set age [expr {max($time - $tstep, 0.0)}]
    if {$age < 10e-9} {
        return [list [expr {0.903 - 1e6 * $age ** 2 / 20e-9}] [expr {1e-3 * $age / 10e-9}]]
    }
    return [list [expr {0.903 - 1e6 * ($age - 5e-9)}] 1e-3]
}
set vout [lmap time $times {lindex [forced $time $tstep] 0}]
set array [lmap time $times {expr {$time < 112e-9 ? 0.0 : 0.4e-3}}]
set hold [lmap time $times current $array {expr {$current + [lindex [forced $time $tstep] 1]}}]
set current [model::array_current $times $vout $hold 1e-9]
near model.array_current_after [measure::mean $times $current 120e-9 190e-9] 0.4e-3 1e-3
within model.array_current_before [measure::mean $times $current 50e-9 95e-9] 0.0 1e-9
near model.first_step [model::first_step $times $current $tstep 0.4e-3 16.667e-9] 112e-9 1e-3

set early [lmap time $times {expr {$time < 90e-9 || $time > 95e-9 ? 0.0 : 0.4e-3}}]
fails model.step_before {moves before} {model::first_step $times $early $tstep 0.4e-3 16.667e-9}
set flat [lmap time $times {expr {0.0}}]
fails model.step_never {never steps} {model::first_step $times $flat $tstep 0.4e-3 16.667e-9}

# VOUT falling 0.1 mV/ns from 0.910 V at 40 ns, and the array stepping 1.3 ns
# after the CLK edge at 110.335 ns: the trip is VOUT at that edge
set slow [lmap time $times {expr {$time < 40e-9 ? 0.910 : 0.910 - 1e5 * ($time - 40e-9)}}]
set clock [clock_wave $times 16.667e-9]
set stepped [lmap time $times {expr {$time < 111.635e-9 ? 0.0 : 0.2e-3}}]
near model.trip [model::trip $times $clock $slow $stepped 40e-9 0.2e-3 16.667e-9] [expr {0.910 - 1e5 * (110.335e-9 - 40e-9)}] 1e-5
set quick [lmap time $times {expr {$time < 41e-9 ? 0.0 : 0.2e-3}}]
fails model.trip_no_edge {no clock edge} {model::trip $times $clock $slow $quick 40e-9 0.2e-3 16.667e-9}

# first step 1.5 decisions after the edge's midpoint: one decision of latency
near model.latency [model::latency 100e-9 10e-9 [expr {100e-9 + 5e-9 + 12.5e-9}] 120e6] 1.0 1e-9
within model.latency_short [model::latency 100e-9 10e-9 [expr {100e-9 + 5e-9 + 4.1667e-9}] 120e6] 0.0 1e-3

# ------------------------------------------------------------------------------
# Transistor droop
# ------------------------------------------------------------------------------
# VOUT at 0.9 V with 2 mV of 66.7 MHz ripple before a step at 300 ns, then
# two dips of 30 and 20 mV, in both orders.

proc dips {times tstep first second} {
    lmap time $times {
        set age [expr {$time - $tstep}]
        if {$age < 0} {
            expr {0.9 + 0.002 * sin(2 * acos(-1) * $time / 15e-9)}
        } else {
            expr {0.9 - $first * exp(-pow(($age - 30e-9) / 10e-9, 2)) - $second * exp(-pow(($age - 70e-9) / 10e-9, 2))}
        }
    }
}
set times [grid 0 400e-9 0.1e-9]
lassign [model::step_droop $times [dips $times 300e-9 0.030 0.020] 300e-9 0.15e-6] droop peak
near model.droop_first [expr {$droop}] 0.030 1e-3
near model.droop_first_peak $peak 330e-9 1e-3
lassign [model::step_droop $times [dips $times 300e-9 0.020 0.030] 300e-9 0.15e-6] droop peak
near model.droop_second $droop 0.030 1e-3
near model.droop_second_peak $peak 370e-9 1e-3

set falling [lmap time $times {expr {$time < 300e-9 ? 0.9 : 0.9 - 1e5 * ($time - 300e-9)}}]
fails model.droop_still_falling {still falls} {model::step_droop $times $falling 300e-9 0.15e-6}
set rising [lmap time $times {expr {$time < 300e-9 ? 0.9 : 0.9 + 1e5 * ($time - 300e-9)}}]
fails model.droop_rise {does not fall} {model::step_droop $times $rising 300e-9 0.15e-6}

near model.error_high [model::error_pct 0.011 0.010] 10.0 1e-9
near model.error_low [model::error_pct 0.009 0.010] 10.0 1e-9
near model.error_double [model::error_pct 0.020 0.010] 100.0 1e-9
fails model.error_zero {not positive} {model::error_pct 0.010 0.0}

# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------
# 1 mA step, one decision, 1 nF, 120 MHz, 375 uA: 8.333 + 11.111 mV. With a
# unit slope the droop is the fixed point of the same equation.

proc model_figure {log name} {
    lag::printed $log $name
}
set folder [file join $scratch model_sv]
set base {step 1e-3 latency 1 cap 1e-9 rate 120e6 unit 375e-6 unit_slope 0 vout 0.9 load 5e-3 quiescent 100e-6}
set log [model::simulate_model $folder $base]
near model.sv_droop [model_figure $log model_droop_mv] [expr {8.3333333 + 11.1111111}] 1e-6
near model.sv_efficiency [model_figure $log model_efficiency_pct] [expr {100.0 * 5 / 5.1}] 1e-6

set sloped [dict replace $base unit_slope 1.2e-3 latency 2]
set log [model::simulate_model $folder $sloped]
set depth 0.02
for {set pass 0} {$pass < 100} {incr pass} {
    set depth [expr {2e-3 / 0.12 + 1e-6 / (0.24 * (375e-6 + 1.2e-3 * $depth))}]
}
near model.sv_droop_at_peak [model_figure $log model_droop_mv] [expr {1e3 * $depth}] 1e-6
near model.sv_unit_at_peak [model_figure $log model_unit_ua] [expr {1e6 * (375e-6 + 1.2e-3 * $depth)}] 1e-6

fails model.sv_missing {no \+latency} {model::simulate_model $folder [dict remove $base latency]}
fails model.sv_negative_cap {out of range} {model::simulate_model $folder [dict replace $base cap -1e-9]}

# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

set lines [split [model::deck model_step.sp HEADER NETLIST {tstep 252e-9 low 1e-3}] "\n"]
record model.deck_parameters [expr {[lrange $lines 1 4] eq {{.include HEADER} {.include NETLIST} {.param tstep=2.52e-07} {.param low=0.001}}}] "lines [lrange $lines 0 4]"
