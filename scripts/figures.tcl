#!/usr/bin/env tclsh
# ==============================================================================
# figures.tcl : loop bench figures from the deck's waveform table
# ==============================================================================
# Usage: tclsh scripts/figures.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR and holds wave.txt from the deck.

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {
    variable band        0.015
    variable settled     0.5e-6
    variable loads       {vout_mean_200u 0.2e-3 vout_mean_1m 1e-3 vout_mean_5m 5e-3}
    variable baseline    0.15e-6
    variable toneHz      1e6
    variable tonePeriods 2
    variable outputCap   1.0e-9
}

proc figures::say {name value} {
    puts [format "%s = %.6e" $name $value]
}

# A figure that can't be had from a sound table is left out, with the reason
# on stderr, so its row reads as not measured while the others still stand.
proc figures::try {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "figures.tcl: no $name: $value"
        return
    }
    say $name $value
}

# Interval over which the load stays within 2 % of a level, the longest one.
proc figures::plateau {times load level} {
    set best {}
    set start {}
    foreach time $times value $load {
        if {abs($value - $level) <= 0.02 * $level} {
            if {$start eq ""} {
                set start $time
            }
            set end $time
        } elseif {$start ne ""} {
            if {$best eq "" || $end - $start > [lindex $best 1] - [lindex $best 0]} {
                set best [list $start $end]
            }
            set start {}
        }
    }
    if {$start ne "" && ($best eq "" || $end - $start > [lindex $best 1] - [lindex $best 0])} {
        set best [list $start $end]
    }
    if {$best eq "" || [lindex $best 1] <= [lindex $best 0]} {
        error "the load never holds at $level A"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc figures::function {table} {
    set times [measure::column $table time]
    set from [expr {0.5 * ([lindex $times 0] + [lindex $times end])}]
    set to [lindex $times end]
    say vout_mean [measure::mean $times [measure::column $table vout] $from $to]
    say code_mean [measure::mean $times [measure::column $table code] $from $to]
    say vout_pp_mv [expr {1e3 * [measure::peak_to_peak $times [measure::column $table vout] $from $to]}]
}

proc figures::regulation {table} {
    variable band
    variable loads
    variable settled
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set code [measure::column $table code]
    set load [measure::column $table iload]
    set reset [measure::column $table rst]

    # Each load is judged over the last 0.5 us of its plateau, after the
    # loop has settled from the step or the start-up before it.
    foreach {name level} $loads {
        lassign [plateau $times $load $level] start end
        set from [expr {max($start, $end - $settled)}]
        set windows($level) [list $from $end]
        set means($level) [measure::mean $times $vout $from $end]
        say $name $means($level)
    }

    lassign $windows(5e-3) from to
    say ripple_5m_mv [expr {1e3 * [measure::peak_to_peak $times $vout $from $to]}]
    say dither_codes_5m [measure::codes_visited $times $code $from $to]

    set release [lindex [measure::crossings $times $reset [expr {0.5 * [tcl::mathfunc::max {*}$reset]}] rise] 0]
    if {$release eq ""} {
        error "reset is never released"
    }
    lassign [plateau $times $load 0.2e-3] start end
    try startup_us {expr {1e6 * [measure::settling $times $vout $release $end $means(0.2e-3) $band]}}

    # start-up peak, from the reset release to the end of the 0.2 mA plateau
    say startup_peak_v [measure::maximum $times $vout $release $end]
}

proc figures::load_step {table} {
    variable band
    variable baseline
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set load [measure::column $table iload]

    set rises [measure::crossings $times $load 1.5e-3 rise]
    if {[llength $rises] == 0} {
        error "the load never steps from 1 to 2 mA"
    }
    say steps [llength $rises]

    # The load returns slowly after each step, so every step is judged up to
    # the next one. A step that never recovers leaves recovery_us out.
    set droops {}
    set recoveries {}
    set unsettled 0
    foreach rise $rises next [concat [lrange $rises 1 end] [list [lindex $times end]]] {
        set mean [measure::mean $times $vout [expr {$rise - $baseline}] $rise]
        set droop [expr {1e3 * [measure::droop $times $vout [expr {$rise - $baseline}] $rise $next]}]
        lappend droops $droop
        say step_droop_mv $droop
        if {[catch {measure::settling $times $vout $rise $next $mean $band} recovery]} {
            puts stderr "figures.tcl: step at [format %.4g $rise] s: $recovery"
            incr unsettled
            continue
        }
        lappend recoveries [expr {1e6 * $recovery}]
        say step_recovery_us [expr {1e6 * $recovery}]
    }

    say droop_mv [tcl::mathfunc::max {*}$droops]
    if {$unsettled} {
        puts stderr "figures.tcl: no recovery_us: $unsettled of [llength $rises] steps never recover"
        return
    }
    say recovery_us [tcl::mathfunc::max {*}$recoveries]
}

# The code after each decision over the judged periods goes to trace.txt
# beside the table.
proc figures::supply_tone {table {folder ""}} {
    variable toneHz
    variable tonePeriods
    set times [measure::column $table time]
    set to [lindex $times end]
    set from [expr {$to - $tonePeriods / $toneHz}]
    say tone_mv [expr {1e3 * [measure::tone $times [measure::column $table vout] $toneHz $from $tonePeriods]}]
    say vin_tone_mv [expr {1e3 * [measure::tone $times [measure::column $table vin] $toneHz $from $tonePeriods]}]
    say vout_mean_5m [measure::mean $times [measure::column $table vout] $from $to]
    set trace [trace $times [measure::column $table code] [measure::column $table clk] $from $to]
    say tone_codes [measure::codes_visited $times [measure::column $table code] $from $to]
    write_trace $folder $trace
}

# Code after each decision: read 5 ns after each CLK edge between from and
# to, when the array has taken the decision of that edge.
proc figures::trace {times code clock from to} {
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set edges [lsort -real [concat [measure::crossings $times $clock $threshold rise] \
        [measure::crossings $times $clock $threshold fall]]]
    set trace {}
    foreach edge $edges {
        if {$edge >= $from && $edge + 5e-9 <= $to} {
            lappend trace [expr {round([measure::at $times $code [expr {$edge + 5e-9}]])}]
        }
    }
    if {[llength $trace] == 0} {
        error "no CLK edge falls in the judged window"
    }
    return $trace
}

proc figures::write_trace {folder trace} {
    if {$folder eq ""} {
        return
    }
    set channel [open [file join $folder trace.txt] w]
    puts $channel $trace
    close $channel
}

# ngspice gives the supplying VIN source a negative current, and the
# controller's sense source, which VIN feeds, a positive one.
# At no load the code can sit at 0 for the whole window while the output cap
# feeds the divider, and VIN then carries less than it does over a whole limit
# cycle. The charge that the cap gives up in the window is therefore added
# back, at the typical output capacitance, since the bench runs at tt alone.
proc figures::quiescent {table} {
    variable outputCap
    set times [measure::column $table time]
    set from [expr {0.5 * ([lindex $times 0] + [lindex $times end])}]
    set to [lindex $times end]
    set vout [measure::column $table vout]
    set drawn [expr {-[measure::mean $times [measure::column $table ivin] $from $to]}]
    set fromCap [expr {-$outputCap * ([measure::at $times $vout $to] - [measure::at $times $vout $from]) / ($to - $from)}]
    say iq_ua [expr {1e6 * ($drawn + $fromCap)}]
    say iq_window_ua [expr {1e6 * $drawn}]
    say controller_ua [expr {1e6 * [measure::mean $times [measure::column $table ictrl] $from $to]}]
}

# Held load: the last settled window, and the code after each decision in
# trace.txt beside the table. The code is read 5 ns after each CLK edge,
# when the array has taken the decision of that edge.
proc figures::loop_5m {table {folder ""}} {
    variable settled
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set code [measure::column $table code]
    set clock [measure::column $table clk]
    set to [lindex $times end]
    set from [expr {$to - $settled}]
    say vout_mean [measure::mean $times $vout $from $to]
    say ripple_mv [expr {1e3 * [measure::peak_to_peak $times $vout $from $to]}]
    say dither_codes [measure::codes_visited $times $code $from $to]
    say code_mean [measure::mean $times $code $from $to]
    set trace [trace $times $code $clock $from $to]
    write_trace $folder $trace
    return $trace
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc figures::main {arguments} {
    lassign $arguments bench folder
    if {$bench ni {function regulation load_step supply_tone quiescent loop_5m}} {
        error "usage: figures.tcl function|regulation|load_step|supply_tone|quiescent|loop_5m \[FOLDER\]"
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set table [measure::read_table [file join $folder wave.txt]]
    if {$bench in {loop_5m supply_tone}} {
        $bench $table $folder
    } else {
        $bench $table
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
