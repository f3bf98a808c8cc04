# ==============================================================================
# measure.tcl : waveform figures for the WISP-RAIL loop benches
# ==============================================================================

namespace eval measure {}

# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------
# A table is what ngspice's wrdata writes with wr_singlescale and wr_vecnames
# set: a header of vector names, then one row of numbers per time point.

# Columns of numbers under a header of names, as a dict of lists. Blank lines
# are skipped, and every other line must hold one number for each name.
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [lsearch -all -inline -not -regexp [split $text "\n"] {^\s*$}]
    if {![llength $lines]} {
        error "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::read_table {path} {
    set columns [read_columns $path]
    if {[lindex [dict keys $columns] 0] ne "time"} {
        error "$path has no time column in its header"
    }
    set times [dict get $columns time]
    if {[llength $times] < 2} {
        error "$path holds fewer than two time points"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times $index-1]} {
            error "$path: time does not increase at line [expr {$index + 2}]"
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the waveform has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Window statistics
# ------------------------------------------------------------------------------

# points of a window, with the ends interpolated
proc measure::window {times values from to} {
    if {$from >= $to} {
        error "empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set outTimes [list $from]
    set outValues [list [measure::at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend outTimes $time
            lappend outValues $value
        }
    }
    lappend outTimes $to
    lappend outValues [measure::at $times $values $to]
    return [list $outTimes $outValues]
}

# linear interpolation
proc measure::at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times $last]} {
        return [lindex $values $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# time-weighted mean
proc measure::mean {times values from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set area 0.0
    for {set index 1} {$index < [llength $windowTimes]} {incr index} {
        set step [expr {[lindex $windowTimes $index] - [lindex $windowTimes $index-1]}]
        set area [expr {$area + 0.5 * $step * ([lindex $windowValues $index] + [lindex $windowValues $index-1])}]
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::minimum {times values from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    return [tcl::mathfunc::min {*}$windowValues]
}

proc measure::maximum {times values from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    return [tcl::mathfunc::max {*}$windowValues]
}

proc measure::peak_to_peak {times values from to} {
    return [expr {[measure::maximum $times $values $from $to] - [measure::minimum $times $values $from $to]}]
}

# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

# Codes visited. The thermometer code moves one unit a decision, so the codes
# seen in a window are every integer between its extremes.
proc measure::codes_visited {times codes from to} {
    set low [expr {round([measure::minimum $times $codes $from $to])}]
    set high [expr {round([measure::maximum $times $codes $from $to])}]
    return [expr {$high - $low + 1}]
}

# Time from the window start until the signal stays within band of target.
# A signal still outside the band at the window end has no settling time.
proc measure::settling {times values from to target band} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    if {abs([lindex $windowValues end] - $target) > $band} {
        error "the signal is still outside $target +- $band at [lindex $windowTimes end]"
    }
    set last $from
    foreach time $windowTimes value $windowValues {
        if {abs($value - $target) > $band} {
            set last $time
        }
    }
    return [expr {$last - $from}]
}

# Droop below the mean that held before the step, positive for a dip.
proc measure::droop {times values before step after} {
    set baseline [measure::mean $times $values $before $step]
    return [expr {$baseline - [measure::minimum $times $values $step $after]}]
}

# Amplitude of one frequency over a whole number of its periods.
proc measure::tone {times values frequency from periods} {
    set to [expr {$from + $periods / double($frequency)}]
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set pi [expr {acos(-1)}]
    set cosine 0.0
    set sine 0.0
    for {set index 1} {$index < [llength $windowTimes]} {incr index} {
        set t0 [lindex $windowTimes $index-1]
        set t1 [lindex $windowTimes $index]
        foreach time [list $t0 $t1] value [list [lindex $windowValues $index-1] [lindex $windowValues $index]] {
            set phase [expr {2.0 * $pi * $frequency * $time}]
            set cosine [expr {$cosine + 0.5 * ($t1 - $t0) * $value * cos($phase)}]
            set sine [expr {$sine + 0.5 * ($t1 - $t0) * $value * sin($phase)}]
        }
    }
    set span [expr {$to - $from}]
    return [expr {2.0 / $span * hypot($cosine, $sine)}]
}

# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

# Times at which a signal crosses a level in one direction.
proc measure::crossings {times values level direction} {
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}
