#!/usr/bin/env tclsh
# ==============================================================================
# run_tests.tcl : known-answer tests of the loop bench measurements
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set misses {}

# Cases listed in known_misses.txt still run and print, but do not fail the run.
set known {}
set listing [file join $root tests known_misses.txt]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} {
            lappend known $name
        }
    }
    close $channel
}

proc record {name ok detail} {
    global passed failed misses known
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        if {$name in $known} {
            lappend misses $name
            puts "miss  $name: $detail (listed in tests/known_misses.txt)"
        } else {
            puts "FAIL  $name: $detail"
        }
    }
}

# value within a relative tolerance of the answer
proc near {name value answer tolerance} {
    set ok [expr {abs($value - $answer) <= $tolerance * abs($answer)}]
    record $name $ok "got $value, expected $answer"
}

# value within an absolute tolerance of the answer
proc within {name value answer tolerance} {
    record $name [expr {abs($value - $answer) <= $tolerance}] "got $value, expected $answer"
}

# script must stop with an error whose text matches
proc fails {name pattern script} {
    set status [catch {uplevel 1 $script} message]
    record $name [expr {$status == 1 && [regexp -- $pattern $message]}] "status $status: $message"
}

# ------------------------------------------------------------------------------
# Benches on ideal circuits
# ------------------------------------------------------------------------------

# a bench deck with its includes replaced by the given header lines
proc bench_deck {bench header} {
    global root
    set channel [open [file join $root benches $bench] r]
    set lines [split [read $channel] "
"]
    close $channel
    set out [concat [list [lindex $lines 0] ".param vdd=1.2"] $header]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include} $line]} {
            continue
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# ngspice's log of a deck run in its own scratch folder, or an error
proc ngspice_log {name deck} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $log end-300 end]"
    }
    return $log
}

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

proc grid {from to step} {
    set times {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$from + $index * $step}]
    }
    return $times
}

proc write_wave {folder names rows} {
    file mkdir $folder
    set channel [open [file join $folder wave.txt] w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}

# figures printed by figures.tcl for a folder, as a dict of lists
proc run_figures {bench folder} {
    global root
    set output [exec tclsh [file join $root scripts figures.tcl] $bench $folder 2>@1]
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Window statistics
# ------------------------------------------------------------------------------

set times [grid 0 1e-6 1e-9]
set square [lmap time $times {expr {0.9 + (fmod($time, 100e-9) < 50e-9 ? 0.005 : -0.005)}}]
near mean.square [measure::mean $times $square 0 1e-6] 0.9 1e-3
set ramp [lmap time $times {expr {$time * 1e6}}]
near mean.ramp [measure::mean $times $ramp 0.2e-6 0.6e-6] 0.4 1e-6
near mean.interpolated_ends [measure::mean $times $ramp 0.2005e-6 0.3005e-6] 0.2505 1e-6

set sine [lmap time $times {expr {0.9 + 0.010 * sin(2 * $pi * 10e6 * $time)}}]
near peak_to_peak.sine [measure::peak_to_peak $times $sine 0 1e-6] 0.020 2e-3
near minimum.sine [measure::minimum $times $sine 0 1e-6] 0.890 1e-4
near maximum.sine [measure::maximum $times $sine 0 1e-6] 0.910 1e-4

fails window.outside {outside the run} {measure::mean $times $square 0 2e-6}
fails window.empty {empty window} {measure::mean $times $square 0.5e-6 0.5e-6}

# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

set codes [lmap time $times {expr {[lindex {4 5 6 5} [expr {int($time / 20e-9) % 4}]]}}]
near codes.three [measure::codes_visited $times $codes 0 1e-6] 3 0
set still [lmap time $times {expr {7.0}}]
near codes.one [measure::codes_visited $times $still 0 1e-6] 1 0

# first-order rise to 0.9 V, 100 ns: inside 15 mV after 100 ns ln(60)
set rise [lmap time $times {expr {0.9 * (1 - exp(-$time / 100e-9))}}]
near settling.exponential [measure::settling $times $rise 0 1e-6 0.9 0.015] [expr {100e-9 * log(60)}] 5e-3
set late [lmap time $times {expr {0.9 * (1 - exp(-$time / 400e-9))}}]
fails settling.never {still outside} {measure::settling $times $late 0 1e-6 0.9 0.015}

set dip [lmap time $times {expr {0.9 - ($time > 0.5e-6 ? 0.050 * exp(-($time - 0.5e-6) / 50e-9) * ($time - 0.5e-6) / 50e-9 * exp(1) : 0)}}]
near droop.dip [measure::droop $times $dip 0.2e-6 0.5e-6 1e-6] 0.050 1e-3
set bump [lmap value $dip {expr {1.8 - $value}}]
set upward [measure::droop $times $bump 0.2e-6 0.5e-6 1e-6]
record droop.sign [expr {$upward <= 0.0}] "a rise gave droop $upward"

set long [grid 0 4e-6 2e-9]
set mixed [lmap time $long {expr {0.9 + 0.003 * sin(2 * $pi * 1e6 * $time + 0.4) + 0.005 * sin(2 * $pi * 2e6 * $time)}}]
near tone.one_megahertz [measure::tone $long $mixed 1e6 0 4] 0.003 1e-3
near tone.two_megahertz [measure::tone $long $mixed 2e6 0 4] 0.005 1e-3

set shortTimes [grid 0 0.95e-6 1e-9]
set edges [lmap time $shortTimes {expr {fmod($time, 200e-9) < 100e-9 ? 0.0 : 1.0}}]
set up [measure::crossings $shortTimes $edges 0.5 rise]
set down [measure::crossings $shortTimes $edges 0.5 fall]
record crossings.order [expr {[lindex $up 0] < 0.11e-6 && [lindex $up 0] > 0.09e-6 && [lindex $down 0] > 0.19e-6 && [lindex $down 0] < 0.21e-6}] "rise $up fall $down"
record crossings.count [expr {[llength $up] == 5 && [llength $down] == 4}] "[llength $up] rises, [llength $down] falls"

# ------------------------------------------------------------------------------
# Bench figures end to end
# ------------------------------------------------------------------------------

# function: a mean of 0.905 V under a 4 mV triangle and codes 2 and 3
set folder [file join $scratch function]
set rows {}
foreach time [grid 0 2e-6 1e-9] {
    set phase [expr {fmod($time, 40e-9) / 40e-9}]
    lappend rows [list $time [expr {0.905 + 0.004 * (abs(2 * $phase - 1) - 0.5)}] [expr {$phase < 0.5 ? 2 : 3}] 1e-3]
}
write_wave $folder {time vout code iload} $rows
set found [run_figures function $folder]
near function.vout_mean [dict get $found vout_mean] 0.905 2e-4
near function.code_mean [dict get $found code_mean] 2.5 1e-2
near function.vout_pp [dict get $found vout_pp_mv] 4.0 1e-2

# reset level and load of the regulation cases: release at 0.2 us, then
# 0.2, 1 and 5 mA plateaus
proc regulation_schedule {time} {
    list [expr {$time < 0.2e-6 ? 0.0 : 1.2}] [expr {$time < 3e-6 ? 0.2e-3 : ($time < 5e-6 ? 1e-3 : 5e-3)}]
}

# regulation: release at 0.2 us, 100 ns rise, then 0.2, 1 and 5 mA plateaus
set folder [file join $scratch regulation]
set rows {}
foreach time [grid 0 8e-6 2e-9] {
    lassign [regulation_schedule $time] reset load
    set target [expr {$time < 3e-6 ? 0.898 : ($time < 5e-6 ? 0.901 : 0.903)}]
    set vout [expr {$time < 0.2e-6 ? 0.0 : $target * (1 - exp(-($time - 0.2e-6) / 100e-9))}]
    set code [expr {$time < 3e-6 ? 1 : ($time < 5e-6 ? 3 : 12 + int($time / 8e-9) % 3)}]
    if {$time >= 5e-6} {
        set vout [expr {$vout + 0.006 * sin(2 * $pi * 4e6 * $time)}]
    }
    lappend rows [list $time $vout $code $load $reset]
}
write_wave $folder {time vout code iload rst} $rows
set found [run_figures regulation $folder]
near regulation.mean_200u [dict get $found vout_mean_200u] 0.898 2e-4
near regulation.mean_1m [dict get $found vout_mean_1m] 0.901 2e-4
near regulation.mean_5m [dict get $found vout_mean_5m] 0.903 2e-4
near regulation.ripple [dict get $found ripple_5m_mv] 12.0 1e-2
near regulation.codes [dict get $found dither_codes_5m] 3 0
near regulation.startup [dict get $found startup_us] [expr {0.1 * log(0.898 / 0.015)}] 1e-2
near regulation.startup_peak [dict get $found startup_peak_v] 0.898 1e-3

# regulation with a 60 mV overshoot 0.5 us after the release, and a 1.1 V
# spike before the release that the peak must leave out
set folder [file join $scratch regulation_overshoot]
set rows {}
foreach time [grid 0 8e-6 2e-9] {
    lassign [regulation_schedule $time] reset load
    set vout [expr {$time < 0.2e-6 ? 0.0 : 0.9 + 0.060 * exp(-pow(($time - 0.7e-6) / 0.1e-6, 2))}]
    if {$time > 0.1e-6 && $time < 0.15e-6} {
        set vout 1.1
    }
    lappend rows [list $time $vout 2 $load $reset]
}
write_wave $folder {time vout code iload rst} $rows
set found [run_figures regulation $folder]
near regulation.overshoot_peak [dict get $found startup_peak_v] 0.960 1e-4

# regulation with a start-up that never settles: startup_us is left out and
# the other figures still stand
set folder [file join $scratch regulation_unsettled]
set rows {}
foreach time [grid 0 8e-6 2e-9] {
    lassign [regulation_schedule $time] reset load
    set vout [expr {$time < 3e-6 ? 0.9 + 0.03 * cos(2 * $pi * 2e6 * $time) : 0.9}]
    lappend rows [list $time $vout 2 $load $reset]
}
write_wave $folder {time vout code iload rst} $rows
set found [run_figures regulation $folder]
record regulation.unsettled_startup [expr {![dict exists $found startup_us]}] "startup_us printed: $found"
near regulation.unsettled_mean_5m [dict get $found vout_mean_5m] 0.9 1e-6

# load_step: four 1 to 2 mA steps 0.554 us apart, each held 0.3 us and
# returned over 0.1 us, with dips that recover with 30 ns
proc step_wave {folder depths stuck} {
    set starts {0.25e-6 0.804167e-6 1.358333e-6 1.9125e-6}
    set rows {}
    foreach time [grid 0 2.46e-6 1e-9] {
        set load 1e-3
        set vout 0.9
        foreach start $starts depth $depths index {1 2 3 4} {
            set age [expr {$time - $start}]
            if {$age < 0 || $age >= 0.554e-6} {
                continue
            }
            if {$age < 0.3e-6} {
                set load 2e-3
            } elseif {$age < 0.4e-6} {
                set load [expr {2e-3 - 1e-3 * ($age - 0.3e-6) / 0.1e-6}]
            }
            set vout [expr {0.9 - $depth * $age / 30e-9 * exp(1 - $age / 30e-9)}]
            if {$index == $stuck && $age > 60e-9} {
                set vout [expr {0.9 - $depth}]
            }
        }
        lappend rows [list $time $vout $load]
    }
    write_wave $folder {time vout iload} $rows
}

# time for age exp(1 - age) to fall to 15 mV over the depth, 30 ns ages
proc recovery_answer {depth} {
    if {$depth <= 0.015} {
        return 0.0
    }
    set low 1.0
    set high 20.0
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set age [expr {0.5 * ($low + $high)}]
        if {$age * exp(1 - $age) > 0.015 / $depth} {
            set low $age
        } else {
            set high $age
        }
    }
    return [expr {$age * 0.030}]
}

foreach {order depths} {worst_second {0.020 0.040 0.030 0.010} worst_first {0.040 0.020 0.030 0.010} worst_last {0.010 0.030 0.020 0.040}} {
    set folder [file join $scratch load_step_$order]
    step_wave $folder $depths 0
    set found [run_figures load_step $folder]
    near load_step.$order.count [dict get $found steps] 4 0
    foreach depth $depths value [dict get $found step_droop_mv] index {1 2 3 4} {
        near load_step.$order.droop$index $value [expr {1e3 * $depth}] 1e-2
    }
    near load_step.$order.droop [dict get $found droop_mv] 40.0 1e-2
    near load_step.$order.recovery [dict get $found recovery_us] [recovery_answer 0.040] 2e-2
}

# the third step stays 20 mV down: no recovery_us, the droop still stands
set folder [file join $scratch load_step_stuck]
step_wave $folder {0.010 0.015 0.020 0.012} 3
set found [run_figures load_step $folder]
record load_step.stuck_recovery [expr {![dict exists $found recovery_us]}] "recovery_us printed: $found"
near load_step.stuck_droop [dict get $found droop_mv] 20.0 1e-2

# supply tone: 2 mV of 1 MHz on VOUT for 20 mV on VIN, and a code that
# holds 20 for the first microsecond and then steps 21, 22, 23, 22 on the
# decisions of a 60 MHz clock
set folder [file join $scratch supply_tone]
set rows {}
set pattern {21 22 23 22}
foreach time [grid 0 6e-6 0.5e-9] {
    set phase [expr {fmod($time - 2e-9 + 1e-6, 16.667e-9)}]
    set clock [expr {$time >= 2e-9 && $phase < 8.333e-9 ? 1.2 : 0.0}]
    set decisions [expr {int(floor(($time - 2e-9 - 3e-9) / 8.3335e-9))}]
    set code [expr {$time < 5e-6 ? 20 : [lindex $pattern [expr {($decisions % 4 + 4) % 4}]]}]
    lappend rows [list $time [expr {0.9 + 0.002 * cos(2 * $pi * 1e6 * $time - 1.0) + 0.004 * sin(2 * $pi * 120e6 * $time)}] \
        [expr {1.2 + 0.020 * sin(2 * $pi * 1e6 * $time)}] $code $clock]
}
write_wave $folder {time vout vin code clk} $rows
set found [run_figures supply_tone $folder]
near supply_tone.vout [dict get $found tone_mv] 2.0 1e-2
near supply_tone.vin [dict get $found vin_tone_mv] 20.0 1e-2
near supply_tone.codes [dict get $found tone_codes] 4 0
set channel [open [file join $folder trace.txt] r]
set trace [string trim [read $channel]]
close $channel
set counts [lmap value {20 21 22 23} {llength [lsearch -all $trace $value]}]
record supply_tone.trace [expr {[llength $trace] >= 238 && [llength $trace] <= 241 && [lindex $counts 0] >= 118 && [lindex $counts 0] <= 121 && [lindex $counts 3] >= 29 && [lindex $counts 3] <= 31}] "[llength $trace] decisions, counts of 20 to 23: $counts"

set folder [file join $scratch supply_tone_no_code]
write_wave $folder {time vout vin} [lmap row $rows {lrange $row 0 2}]
set status [catch {exec tclsh [file join $root scripts figures.tcl] supply_tone $folder} message]
record supply_tone.no_code_column [expr {$status == 1 && [regexp {no column code} $message]}] "exit status $status: $message"

# quiescent: ngspice gives a supplying source a negative current and the
# controller's sense source, fed from VIN, a positive one. The controller
# draws 20 uA until 1 us and 30 uA after it, so only the second half counts.
# VOUT falls 10 mV/us in the counted half, so 1 nF gives back 10 uA, and
# rises 5 mV/us in the second case, which takes 5 uA.
set folder [file join $scratch quiescent]
set rows {}
foreach time [grid 0 3e-6 1e-9] {
    set ripple [expr {40e-6 * sin(2 * $pi * 60e6 * $time)}]
    set control [expr {$time < 1e-6 ? 20e-6 : 30e-6}]
    set vout [expr {$time < 1.5e-6 ? 0.91 : 0.91 - 1e4 * ($time - 1.5e-6)}]
    lappend rows [list $time [expr {-85e-6 + $ripple}] [expr {$control + 0.5 * $ripple}] $vout]
}
write_wave $folder {time ivin ictrl vout} $rows
set found [run_figures quiescent $folder]
near quiescent.iq [dict get $found iq_ua] 95.0 1e-2
near quiescent.iq_window [dict get $found iq_window_ua] 85.0 1e-2
near quiescent.controller [dict get $found controller_ua] 30.0 1e-2

set folder [file join $scratch quiescent_rising]
write_wave $folder {time ivin ictrl vout} [lmap row $rows {
    lreplace $row 3 3 [expr {0.89 + 5e3 * max(0.0, [lindex $row 0] - 1.5e-6)}]
}]
set found [run_figures quiescent $folder]
near quiescent.iq_rising [dict get $found iq_ua] 80.0 1e-2

set folder [file join $scratch quiescent_no_vout]
write_wave $folder {time ivin ictrl} [lmap row $rows {lrange $row 0 2}]
set status [catch {exec tclsh [file join $root scripts figures.tcl] quiescent $folder} message]
record quiescent.no_vout_column [expr {$status == 1 && [regexp {no column vout} $message]}] "exit status $status: $message"

set folder [file join $scratch quiescent_no_controller]
write_wave $folder {time ivin vout} [lmap row $rows {list {*}[lrange $row 0 1] [lindex $row 3]}]
set status [catch {exec tclsh [file join $root scripts figures.tcl] quiescent $folder} message]
record quiescent.no_controller_column [expr {$status == 1 && [regexp {no column ictrl} $message]}] "exit status $status: $message"

# held load: codes 12, 13, 14, 13 stepping 3 ns after each edge of a 60 MHz
# clock, VOUT a 6 mV triangle about 0.901 V
set folder [file join $scratch loop_5m]
set rows {}
set pattern {12 13 14 13}
foreach time [grid 0 1.2e-6 0.1e-9] {
    set phase [expr {fmod($time - 2e-9 + 1e-6, 16.667e-9)}]
    set clock [expr {$time >= 2e-9 && $phase < 8.333e-9 ? 1.2 : 0.0}]
    set decisions [expr {int(floor(($time - 2e-9 - 3e-9) / 8.3335e-9))}]
    set code [lindex $pattern [expr {($decisions % 4 + 4) % 4}]]
    set ramp [expr {fmod($time, 66.668e-9) / 66.668e-9}]
    lappend rows [list $time [expr {0.901 + 0.006 * (abs(2 * $ramp - 1) - 0.5)}] $code $clock]
}
write_wave $folder {time vout code clk} $rows
set found [run_figures loop_5m $folder]
near loop_5m.mean [dict get $found vout_mean] 0.901 2e-4
near loop_5m.ripple [dict get $found ripple_mv] 6.0 1e-2
near loop_5m.codes [dict get $found dither_codes] 3 0
near loop_5m.code_mean [dict get $found code_mean] 13.0 1e-2
set channel [open [file join $folder trace.txt] r]
set trace [string trim [read $channel]]
close $channel
record loop_5m.trace_length [expr {[llength $trace] >= 58 && [llength $trace] <= 61}] "[llength $trace] decisions in 0.5 us"
record loop_5m.trace_pattern [expr {[lsort -unique -integer $trace] eq {12 13 14} && [lindex $trace 1] != [lindex $trace 0]}] "trace $trace"

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

fails input.missing {no waveform file} {measure::read_table [file join $scratch nothing wave.txt]}
fails input.garbled {is not a number} {measure::read_table [file join $root tests cases garbled_wave.txt]}
fails input.short_row {values for} {measure::read_table [file join $root tests cases short_row_wave.txt]}
fails input.time_backwards {does not increase} {measure::read_table [file join $root tests cases time_backwards_wave.txt]}
fails input.header_only {fewer than two} {measure::read_table [file join $root tests cases header_only_wave.txt]}
fails input.no_code {no column code} {measure::column [measure::read_table [file join $root tests cases no_code_wave.txt]] code}

foreach bench {function regulation loop_5m} {
    set folder [file join $scratch bad_$bench]
    file mkdir $folder
    file copy -force [file join $root tests cases no_code_wave.txt] [file join $folder wave.txt]
    set status [catch {exec tclsh [file join $root scripts figures.tcl] $bench $folder} message]
    record figures.$bench.no_code [expr {$status == 1}] "exit status $status: $message"
}
set status [catch {exec tclsh [file join $root scripts figures.tcl] nosuchbench $scratch} message]
record figures.unknown_bench [expr {$status == 1}] "exit status $status"

source [file join $root tests lag_tests.tcl]
source [file join $root tests model_tests.tcl]
source [file join $root tests offset_search_tests.tcl]
source [file join $root tests comparator_search_tests.tcl]
source [file join $root tests controller_tests.tcl]
source [file join $root tests controller_flow_tests.tcl]

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > [llength $misses]}]
