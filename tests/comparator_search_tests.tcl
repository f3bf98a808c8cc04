# ==============================================================================
# comparator_search_tests.tcl : comparator bench searches, ideal comparator
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, within, bench_deck and
# ngspice_log. The comparator deck runs with its includes replaced by
# tests/cases/comparator_ideal.inc, whose trip and delay are set per run.

# figures printed by the deck, as a dict of lists, or an error if ngspice
# failed or did not finish the control block
proc comparator_run {name include settings} {
    set deck [bench_deck comparator.sp [list ".include $include" ".param $settings"]]
    set log [ngspice_log comparator_$name "$deck\n.control\necho end of run\n.endc"]
    if {![regexp -line {^end of run$} $log]} {
        error "ngspice stopped early: [string range $log end-300 end]"
    }
    set found [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict lappend found $key $value
        }
    }
    return $found
}

# one figure printed exactly once, within a tolerance of the answer
proc comparator_figure {name found key answer tolerance} {
    if {![dict exists $found $key]} {
        record $name 0 "no $key printed"
    } elseif {[llength [dict get $found $key]] != 1} {
        record $name 0 "$key printed [llength [dict get $found $key]] times"
    } else {
        within $name [dict get $found $key] $answer $tolerance
    }
}

set ideal [file join $root tests cases comparator_ideal.inc]

# ------------------------------------------------------------------------------
# Trip, ramp delay and decision
# ------------------------------------------------------------------------------
# Two offsets of opposite sign beyond the 1 mV decision, each failing the
# decision on its own side, and one within it.

foreach {name offset delay decisions} {
    above  1.3 0.8 {0 1}
    below -2.1 1.6 {1 0}
    good   0.3 1.2 {1 1}
} {
    if {[catch {comparator_run $name $ideal "offset=${offset}m delay=${delay}n"} found]} {
        record comparator_search.$name 0 $found
        continue
    }
    comparator_figure comparator_search.$name.trip $found trip_mv $offset 0.03
    comparator_figure comparator_search.$name.ramp_delay $found ramp_delay_ns $delay 0.1
    comparator_figure comparator_search.$name.supply $found supply_ua 100.0 1.0
    set printed {}
    if {[dict exists $found decision_ok]} {
        set printed [lmap value [dict get $found decision_ok] {expr {round($value)}}]
    }
    record comparator_search.$name.decision [expr {$printed eq $decisions}] "decision_ok $printed, expected $decisions"
}

# The ramp delay is the slower of the two supplies, whichever it is.
foreach {name slow answer} {trough_slower 0.5 1.5 full_slower -0.3 1.0} {
    if {[catch {comparator_run $name $ideal "offset=0.3m delay=1n slow=$slow"} found]} {
        record comparator_search.$name 0 $found
        continue
    }
    comparator_figure comparator_search.$name $found ramp_delay_ns $answer 0.1
}

# A delay longer than the compare phase. The latest ramp that flips crosses
# before CP rises, and a crossing before the phase counts from its start,
# the rise of CP near 21.0 ns, to the strobe near 28.94 ns.
if {[catch {comparator_run long_delay $ideal "offset=0.3m delay=10n"} found]} {
    record comparator_search.long_delay 0 $found
} else {
    comparator_figure comparator_search.long_delay $found ramp_delay_ns 7.94 0.1
}

# ------------------------------------------------------------------------------
# Missing results
# ------------------------------------------------------------------------------

# A trip outside the -4 to 4 mV search gives no trip and no ramp delay.
set channel [open $ideal r]
set text [read $channel]
close $channel

foreach {name offset} {beyond_high 4.05m beyond_low -4.05m} {
    if {[catch {comparator_run $name $ideal "offset=$offset delay=1n"} found]} {
        record comparator_search.$name 0 $found
        continue
    }
    set printed {}
    foreach key {trip_mv ramp_delay_ns} {
        if {[dict exists $found $key]} {
            lappend printed $key
        }
    }
    record comparator_search.$name [expr {[llength $printed] == 0 && [dict exists $found decision_ok]}] "printed $found"
}

# A deck without the comparator must stop ngspice rather than print figures.
set standIns [file join $scratch comparator_stand_ins.inc]
set channel [open $standIns w]
puts $channel [string range $text [string first ".subckt sg13g2_buf_1" $text] end]
close $channel
fails comparator_search.no_dut {ngspice} {comparator_run no_dut $standIns "offset=0 delay=1n"}
