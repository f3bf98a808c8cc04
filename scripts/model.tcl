#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl : loop model fits, transistor step and model run
# ==============================================================================
# Usage: tclsh scripts/model.tcl
# Runs as a command bench. SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST
# come from signoff, and the netlist holds every leaf block.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] lag.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # load step of the droop row
    variable low   1e-3
    variable high  2e-3
    variable edge  10e-9

    # Both load edges start 3 ns after a rising CLK edge of the bench source,
    # just after copy A decides. Copy B decides next on VOUT from before the
    # edge, because the comparator's delay is 4.5 ns or more, so the first
    # decision to see the step is the second one at every corner. A step at
    # the CLK edge itself leaves copy B on its trip, and the fitted latency
    # then jumps by a whole decision with a millivolt of rest level.
    variable clockStart 2e-9
    variable period     16.667e-9
    variable phase      3e-9

    # The forced VOUT falls to its rest between 40 and 70 ns, and the
    # derivative weight counts up on that fall (at ss_cold also the first
    # decisions after the reset release), so the step waits twelve cycles
    # for the code to return to 0.
    variable pathCycles 12

    # The loop's step comes near the load_step bench's first one, after the
    # same start-up and with the same 0.15 us baseline.
    variable stepCycles 15
    variable baseline   0.15e-6
    variable window     80e-9

    # Slow ramp through the trip, and the rest above it. The ramp starts
    # 100 ns after the reset release, because at ss_cold the first stage's
    # short early phases take a few cycles to bring X1 into range, and the
    # first decisions count up from where the power-up left it.
    variable tripTop   0.910
    variable tripStart 120e-9
    variable tripStop  260e-9
    variable margin    2e-3

    variable nominal 0.9
    variable heavy   5e-3
}

# ------------------------------------------------------------------------------
# Array grid
# ------------------------------------------------------------------------------
# grid.txt of the array deck: VOUT, code, current into VOUT and current from
# VIN, one row a point of the nested sweep.

proc model::read_grid {path} {
    if {![file readable $path]} {
        error "no grid file $path"
    }
    set columns [measure::read_columns $path]
    foreach name {vout code iout ivin} {
        if {![dict exists $columns $name]} {
            error "$path has no column $name"
        }
    }
    if {![llength [dict get $columns vout]]} {
        error "$path holds no points"
    }
    set grid [dict create]
    set row 1
    foreach vout [dict get $columns vout] value [dict get $columns code] \
            iout [dict get $columns iout] ivin [dict get $columns ivin] {
        incr row
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-6} {
            error "$path line $row: code $value is not whole"
        }
        dict lappend grid $code [list $vout $iout $ivin]
    }
    set codes [lsort -integer [dict keys $grid]]
    if {[lindex $codes 0] != 0 || [llength $codes] != [lindex $codes end] + 1} {
        error "$path does not hold every code from 0 up"
    }
    dict for {code points} $grid {
        if {[llength $points] < 2} {
            error "$path holds one VOUT at code $code"
        }
        dict set grid $code [lsort -real -index 0 $points]
    }
    return $grid
}

# a column of one code's points at a VOUT inside the sweep
proc model::grid_at {grid code vout column} {
    if {![dict exists $grid $code]} {
        error "the grid has no code $code"
    }
    set points [dict get $grid $code]
    set voltages [lmap point $points {lindex $point 0}]
    if {$vout < [lindex $voltages 0] || $vout > [lindex $voltages end]} {
        error "VOUT $vout lies outside the grid ([lindex $voltages 0] to [lindex $voltages end])"
    }
    set index [expr {$column eq "ivin" ? 2 : 1}]
    return [measure::at $voltages [lmap point $points {lindex $point $index}] $vout]
}

# Code, as a real number, at which the array carries current at VOUT. The
# array current rises with the code, and a grid where it does not is refused.
proc model::code_for {grid current vout} {
    set codes [lsort -integer [dict keys $grid]]
    set previous [grid_at $grid 0 $vout iout]
    foreach code [lrange $codes 1 end] {
        set present [grid_at $grid $code $vout iout]
        if {$present <= $previous} {
            error "the array current does not rise from code [expr {$code - 1}] to $code at $vout V"
        }
        if {$present >= $current} {
            return [expr {$code - 1 + ($current - $previous) / ($present - $previous)}]
        }
        set previous $present
    }
    error "the array does not reach [expr {1e3 * $current}] mA at $vout V"
}

# Current gained per code between the codes of the low and high loads,
# at each VOUT of a list, and its straight line against the VOUT lost below
# the nominal: {unit slope codeLow codeHigh}.
proc model::unit_fit {grid low high nominal voltages} {
    set codeLow [expr {round([code_for $grid $low $nominal])}]
    set codeHigh [expr {round([code_for $grid $high $nominal])}]
    if {$codeHigh <= $codeLow} {
        error "the codes of [expr {1e3 * $low}] and [expr {1e3 * $high}] mA are both $codeLow"
    }
    set losses {}
    set units {}
    foreach vout $voltages {
        lappend losses [expr {$nominal - $vout}]
        lappend units [expr {([grid_at $grid $codeHigh $vout iout] - [grid_at $grid $codeLow $vout iout]) / ($codeHigh - $codeLow)}]
    }
    lassign [line_fit $losses $units] unit slope
    return [list $unit $slope $codeLow $codeHigh]
}

# least-squares straight line y = a + b x: {a b}
proc model::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two points or more, and as many x as y"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "a line needs two different x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# ------------------------------------------------------------------------------
# Path run
# ------------------------------------------------------------------------------

# Decision rate from the clock: two decisions a period.
proc model::decision_rate {times clock} {
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set rises [measure::crossings $times $clock $threshold rise]
    if {[llength $rises] < 3} {
        error "the clock rises [llength $rises] times, too few for its rate"
    }
    return [expr {2.0 * ([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# Array current from the forced VOUT's source current. The source also
# carries what the capacitance on VOUT gives up as VOUT falls, which is taken
# out with the fitted capacitance.
proc model::array_current {times vout hold cap} {
    set last [expr {[llength $times] - 1}]
    set current {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [expr {max($index - 1, 0)}]
        set after [expr {min($index + 1, $last)}]
        set slope [expr {([lindex $vout $after] - [lindex $vout $before]) / ([lindex $times $after] - [lindex $times $before])}]
        lappend current [expr {[lindex $hold $index] + $cap * $slope}]
    }
    return $current
}

# Time of the first array step after the load step starts: the first rising
# crossing of half a unit above the resting current. The code must rest at
# 0 over the two periods before, or the step is not the load step's.
proc model::first_step {times current tstep unit period} {
    set resting [measure::mean $times $current [expr {$tstep - 2.0 * $period}] $tstep]
    set level [expr {$resting + 0.5 * $unit}]
    if {[measure::maximum $times $current [expr {$tstep - 2.0 * $period}] $tstep] >= $level} {
        error "the array current moves before the load step"
    }
    foreach crossing [measure::crossings $times $current $level rise] {
        if {$crossing > $tstep} {
            return $crossing
        }
    }
    error "the array current never steps after the load step"
}

# VOUT at the last clock edge before the first array step on a falling
# VOUT: the level at which the first of the two copies counts up.
proc model::trip {times clock vout current start unit period} {
    set first [first_step $times $current $start $unit $period]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set edges [lsort -real [concat \
        [measure::crossings $times $clock $threshold rise] \
        [measure::crossings $times $clock $threshold fall]]]
    set decision {}
    foreach edge $edges {
        if {$edge < $first} {
            set decision $edge
        }
    }
    if {$decision eq "" || $decision < $start} {
        error "no clock edge falls between the ramp's start and the first array step"
    }
    return [measure::at $times $vout $decision]
}

# Latency in decisions. A staircase of one unit a decision from its first
# step at first delivers the charge of a ramp that starts half a decision
# earlier, and a load edge loses the charge of a step at its midpoint.
proc model::latency {tstep edge first rate} {
    return [expr {($first - ($tstep + 0.5 * $edge)) * $rate - 0.5}]
}

# ------------------------------------------------------------------------------
# Transistor step
# ------------------------------------------------------------------------------

# Droop below the mean of the baseline before tstep, with the peak inside
# the window: a VOUT still falling at the window's end has no droop yet.
proc model::step_droop {times vout tstep baseline} {
    set end [lindex $times end]
    set droop [measure::droop $times $vout [expr {$tstep - $baseline}] $tstep $end]
    set lowest [measure::minimum $times $vout $tstep $end]
    lassign [measure::window $times $vout $tstep $end] windowTimes windowValues
    set peak [lindex $windowTimes [lsearch -exact -real $windowValues $lowest]]
    if {$peak >= $end - 2e-9} {
        error "VOUT still falls at the end of the window ([format %.4g $end] s)"
    }
    if {$droop <= 0 || $peak <= $tstep} {
        error "VOUT does not fall below its mean after the step"
    }
    return [list $droop $peak]
}

# droop error in percent of the transistor droop
proc model::error_pct {model transistor} {
    if {$transistor <= 0} {
        error "the transistor droop $transistor is not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A bench deck with its parameters set after the header and netlist.
proc model::deck {bench header netlist parameters} {
    set lines [split [lag::deck $bench $header $netlist] "\n"]
    set settings [lmap {name value} $parameters {format ".param %s=%.9g" $name $value}]
    return [join [concat [lrange $lines 0 2] $settings [lrange $lines 3 end]] "\n"]
}

proc model::run {name bench parameters folder} {
    return [lag::simulate $name [deck $bench $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $parameters] $folder]
}

proc model::wave {folder name} {
    return [measure::read_table [file join $folder $name wave.txt]]
}

# The model, compiled with Icarus into the run folder.
proc model::simulate_model {folder arguments} {
    variable root
    set work [file join $folder model]
    file mkdir $work
    set sources [lmap name {wisp_loop_pkg.sv wisp_model.sv} {file join $root model $name}]
    if {[catch {exec iverilog -g2012 -o [file join $work wisp_model.vvp] {*}$sources 2>@1} message]} {
        error "iverilog stopped: $message"
    }
    set plusargs [lmap {name value} $arguments {format "+%s=%.9g" $name $value}]
    if {[catch {exec vvp -N [file join $work wisp_model.vvp] {*}$plusargs 2>@1} log]} {
        error "the model stopped: $log"
    }
    set channel [open [file join $work model.log] w]
    puts $channel $log
    close $channel
    return $log
}

proc model::say {name value} {
    puts [format "%s = %.6e" $name $value]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc model::main {} {
    variable low
    variable high
    variable edge
    variable clockStart
    variable period
    variable phase
    variable pathCycles
    variable stepCycles
    variable baseline
    variable window
    variable tripTop
    variable tripStart
    variable tripStop
    variable margin
    variable nominal
    variable heavy
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    # capacitance on VOUT and divider current
    set log [run cap model_cap.sp {} $folder]
    set cap [expr {1e-9 * [lag::printed $log cap_nf]}]
    set divider [expr {1e-6 * [lag::printed $log divider_ua]}]

    # unit current per code at the droop's VOUT
    run array model_array.sp {} $folder
    set grid [read_grid [file join $folder array grid.txt]]
    set voltages {0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90}
    lassign [unit_fit $grid $low $high $nominal $voltages] unit unitSlope codeLow codeHigh
    set single [expr {[grid_at $grid 1 $nominal iout] - [grid_at $grid 0 $nominal iout]}]

    # array overhead at the 5 mA code
    set codeHeavy [expr {int(floor([code_for $grid $heavy $nominal]))}]
    set log [run dither model_dither.sp [list code $codeHeavy] $folder]
    set overhead [expr {1e-6 * [lag::printed $log overhead_ua]}]

    # trip of the first copy to count up
    run trip model_trip.sp [list top $tripTop start $tripStart stop $tripStop] $folder
    set table [wave $folder trip]
    set times [measure::column $table time]
    set current [array_current $times [measure::column $table vout] [measure::column $table ihold] $cap]
    set trip [trip $times [measure::column $table clk] [measure::column $table vout] $current $tripStart $single $period]
    set rest [expr {$trip + $margin}]

    # latency, decision rate and block currents from the forced path
    set tpath [expr {$clockStart + $pathCycles * $period + $phase}]
    run path model_path.sp [list top $tripTop rest $rest tstep $tpath low $low high $high edge $edge cap $cap] $folder
    set table [wave $folder path]
    set times [measure::column $table time]
    set rate [decision_rate $times [measure::column $table clk]]
    set current [array_current $times [measure::column $table vout] [measure::column $table ihold] $cap]
    set first [first_step $times $current $tpath $single $period]
    set latency [latency $tpath $edge $first $rate]
    # The phase generator, both comparators and the kit buffers draw the
    # top's VIN current at code 0, less the array's own share there.
    set vin [measure::mean $times [measure::column $table ivin] [expr {$tpath - 2.0 * $period}] $tpath]
    set blocks [expr {$vin - [grid_at $grid 0 $rest ivin]}]

    # transistor step
    set tstep [expr {$clockStart + $stepCycles * $period + $phase}]
    run step model_step.sp [list tstep $tstep low $low high $high edge $edge stop [expr {$tstep + $window}]] $folder
    set table [wave $folder step]
    lassign [step_droop [measure::column $table time] [measure::column $table vout] $tstep $baseline] transistor peak

    # model
    # The controller runs in d_cosim and draws nothing from VIN in these
    # runs, so the quiescent current at 5 mA leaves it out.
    set quiescent [expr {$blocks + $divider + $overhead}]
    set log [simulate_model $folder [list step [expr {$high - $low}] latency $latency cap $cap rate $rate \
        unit $unit unit_slope $unitSlope vout $nominal load $heavy quiescent $quiescent]]
    set modelDroop [expr {1e-3 * [lag::printed $log model_droop_mv]}]

    say cap_nf [expr {1e9 * $cap}]
    say trip_mv [expr {1e3 * ($trip - $nominal)}]
    say rate_mhz [expr {1e-6 * $rate}]
    say first_step_ns [expr {1e9 * ($first - $tpath)}]
    say latency $latency
    say code_low $codeLow
    say code_high $codeHigh
    say unit_nominal_ua [expr {1e6 * $unit}]
    say unit_slope_ua_per_mv [expr {1e3 * $unitSlope}]
    say unit_peak_ua [lag::printed $log model_unit_ua]
    say model_droop_mv [expr {1e3 * $modelDroop}]
    say transistor_droop_mv [expr {1e3 * $transistor}]
    say transistor_peak_ns [expr {1e9 * ($peak - $tstep)}]
    say droop_error_pct [error_pct $modelDroop $transistor]
    say blocks_ua [expr {1e6 * $blocks}]
    say divider_ua [expr {1e6 * $divider}]
    say code_heavy $codeHeavy
    say array_overhead_ua [expr {1e6 * $overhead}]
    say quiescent_ua [expr {1e6 * $quiescent}]
    say efficiency_pct [lag::printed $log model_efficiency_pct]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
