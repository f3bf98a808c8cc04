#!/usr/bin/env tclsh
# ==============================================================================
# lag.tcl : loop lag from the comparator and path runs
# ==============================================================================
# Usage: tclsh scripts/lag.tcl
# Runs as a command bench. SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST
# come from signoff, and the netlist holds every leaf block.

source [file join [file dirname [info script]] measure.tcl]

namespace eval lag {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable settle      6e-9
    variable minimumStep 0.1e-3
    variable osdi        {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
}

# ------------------------------------------------------------------------------
# Edge to current step
# ------------------------------------------------------------------------------

# Delay from each clock edge between from and to until the current crosses the
# midpoint of the step that follows it. An edge after which the current moves
# by less than minimumStep within settle is no step and is passed over.
proc lag::edge_delays {times clock current threshold from to} {
    variable settle
    variable minimumStep
    set edges [lsort -real [concat \
        [measure::crossings $times $clock $threshold rise] \
        [measure::crossings $times $clock $threshold fall]]]
    set delays {}
    foreach edge $edges {
        if {$edge < $from || $edge + $settle > $to} {
            continue
        }
        set before [measure::at $times $current $edge]
        set after [measure::at $times $current [expr {$edge + $settle}]]
        if {abs($after - $before) < $minimumStep} {
            continue
        }
        set level [expr {0.5 * ($before + $after)}]
        set direction [expr {$after > $before ? "rise" : "fall"}]
        set step {}
        foreach crossing [measure::crossings $times $current $level $direction] {
            if {$crossing > $edge} {
                set step $crossing
                break
            }
        }
        if {$step eq "" || $step > $edge + $settle} {
            error "the current step after the edge at $edge has no midpoint crossing"
        }
        lappend delays [expr {$step - $edge}]
    }
    if {[llength $delays] == 0} {
        error "no current step follows a clock edge between $from and $to"
    }
    return $delays
}

# Delay from each clock edge between from and to until CLKC's next rising
# crossing, which must come within half a clock period.
proc lag::clkc_delays {times clock clkc threshold from to} {
    set edges [lsort -real [concat \
        [measure::crossings $times $clock $threshold rise] \
        [measure::crossings $times $clock $threshold fall]]]
    set pulses [measure::crossings $times $clkc $threshold rise]
    set delays {}
    foreach edge $edges {
        if {$edge < $from || $edge > $to} {
            continue
        }
        set next {}
        foreach pulse $pulses {
            if {$pulse > $edge} {
                set next $pulse
                break
            }
        }
        if {$next eq "" || $next - $edge > 8.3e-9} {
            error "no CLKC pulse follows the clock edge at $edge"
        }
        lappend delays [expr {$next - $edge}]
    }
    if {[llength $delays] == 0} {
        error "no clock edge falls between $from and $to"
    }
    return $delays
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc lag::lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# A bench deck rewritten for this run: the header and the sign-off netlist
# replace the deck's own includes of the leaf blocks and the kit's buffer.
# Every other include is written in place, because ngspice does not expand
# $ROOT in the d_cosim path of an included top.
proc lag::deck {bench header netlist} {
    variable root
    set path [file normalize [file join $root benches $bench]]
    set lines [lines $path]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    return [join [concat $out [expand [lrange $lines 1 end] $path {}]] "\n"]
}

# Lines of a deck or an included file with its includes followed. A path is
# taken relative to the file that includes it.
proc lag::expand {lines path stack} {
    variable root
    if {$path in $stack} {
        error "[file tail $path] includes itself"
    }
    lappend stack $path
    set folder [file dirname $path]
    set out {}
    foreach line $lines {
        if {![regexp -nocase {^\.include\s+(\S+)} $line -> target]} {
            lappend out [string map [list {$ROOT} $root] $line]
            continue
        }
        if {[string first {$PDK_ROOT} $target] >= 0} {
            set target [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $target]
        }
        set target [file normalize [file join $folder $target]]
        set name [file tail $target]
        set leaf [expr {[file tail [file dirname $target]] eq "circuits" && $name ni {wisp_rail.spice wisp_ctrl_cosim.spice}}]
        if {$leaf || $name eq "sg13g2_stdcell.spice"} {
            continue
        }
        if {![file readable $target]} {
            error "[file tail $path] includes $target, which cannot be read"
        }
        lappend out {*}[expand [lines $target] $target $stack]
    }
    return $out
}

proc lag::simulate {name text folder} {
    variable osdi
    set work [file join $folder $name]
    file mkdir $work
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model $osdi {
        puts $channel "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model"
    }
    close $channel
    set channel [open [file join $work run.sp] w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set channel [open [file join $work run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice stopped on $name: $message"
    }
    check_log $name $log
    return $log
}

# A warning is passed over, since ngspice warns on every operating point that
# needs source stepping, and so is a measure that found nothing, because the
# comparator bench's searches expect some and guard their results. A library
# that did not load leaves the run going without the controller, so it must
# stop the bench too.
proc lag::check_log {name log} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {warning|error: measure } $line]} {
            continue
        }
        if {[regexp -nocase {error|cannot open|failed to load|timestep too small|aborted} $line]} {
            error "ngspice reported on $name: $line"
        }
    }
}

# value printed as NAME = NUMBER in an ngspice log, exactly once
proc lag::printed {log name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log]
    if {[llength $values] != 2} {
        error "the run printed [expr {[llength $values] / 2}] values of $name, not one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$name = '$value' is not a number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc lag::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)

    # comparator share
    set log [simulate comparator [deck comparator.sp $header $netlist] $folder]
    set comparator [printed $log ramp_delay_ns]

    # CLK edge to array current
    simulate path [deck lag_path.sp $header $netlist] $folder
    set table [measure::read_table [file join $folder path wave.txt]]
    set times [measure::column $table time]
    set clock [measure::column $table clk]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set current [measure::column $table iarray]

    # The code climbs until VOUT is moved at 120 ns, and falls after it. The
    # steps around the move carry its charging spike and are left out.
    set delays [concat \
        [edge_delays $times $clock $current $threshold 25e-9 115e-9] \
        [edge_delays $times $clock $current $threshold 125e-9 [lindex $times end]]]
    set path [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]
    set clkc [lag::clkc_delays $times $clock [measure::column $table clkc] $threshold 25e-9 [lindex $times end]]

    puts [format "comparator_delay_ns = %.4f" $comparator]
    puts [format "edge_to_current_ns = %.4f" $path]
    puts [format "edge_to_clkc_ns = %.4f" [expr {1e9 * [tcl::mathfunc::max {*}$clkc]}]]
    puts [format "steps = %d" [llength $delays]]
    puts [format "lag_ns = %.4f" [expr {$comparator + $path}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {lag::main} message]} {
        puts stderr "lag.tcl: $message"
        exit 1
    }
}
