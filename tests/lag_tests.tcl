# ==============================================================================
# lag_tests.tcl : known-answer tests of the loop lag measurement
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, near, fails, grid and
# scratch.

source [file join $root scripts lag.tcl]

# ------------------------------------------------------------------------------
# Staircase with known delays
# ------------------------------------------------------------------------------
# A 60 MHz clock, and a current that steps by 0.4 mA after each edge: up with
# 1.2 ns after rising edges and 1.6 ns after falling ones until 100 ns, then
# down with 1.6 ns and 1.2 ns. Each step ramps over 0.2 ns.

proc staircase {times delayRise delayFall turn} {
    set period 16.667e-9
    set edges {}
    for {set index 0} {$index < 14} {incr index} {
        set rise [expr {2e-9 + $index * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend edges [list $rise [expr {$rise < $turn ? $delayRise : $delayFall}]]
        lappend edges [list $fall [expr {$fall < $turn ? $delayFall : $delayRise}]]
    }
    set clock {}
    set current {}
    foreach time $times {
        set phase [expr {fmod($time - 2e-9 + 100 * $period, $period)}]
        lappend clock [expr {$time >= 2e-9 && $phase < $period / 2 ? 1.2 : 0.0}]
        set level 0.0
        foreach edge $edges {
            lassign $edge at delay
            set start [expr {$at + $delay - 0.1e-9}]
            set share [expr {min(1.0, max(0.0, ($time - $start) / 0.2e-9))}]
            set sign [expr {$at < $turn ? 1.0 : -1.0}]
            set level [expr {$level + $sign * 0.4e-3 * $share}]
        }
        lappend current [expr {1e-3 + $level}]
    }
    return [list $clock $current]
}

set times [grid 0 230e-9 0.02e-9]
lassign [staircase $times 1.2e-9 1.6e-9 100e-9] clock current
set delays [lag::edge_delays $times $clock $current 0.6 5e-9 220e-9]
near lag.worst [tcl::mathfunc::max {*}$delays] 1.6e-9 1e-2
near lag.best [tcl::mathfunc::min {*}$delays] 1.2e-9 1e-2
record lag.count [expr {[llength $delays] >= 24}] "[llength $delays] steps"

# the same with the delays swapped between the edges
lassign [staircase $times 1.6e-9 1.2e-9 100e-9] clock current
set delays [lag::edge_delays $times $clock $current 0.6 5e-9 220e-9]
near lag.worst_swapped [tcl::mathfunc::max {*}$delays] 1.6e-9 1e-2
near lag.best_swapped [tcl::mathfunc::min {*}$delays] 1.2e-9 1e-2

# falling steps alone
set delays [lag::edge_delays $times $clock $current 0.6 105e-9 220e-9]
near lag.falling_worst [tcl::mathfunc::max {*}$delays] 1.6e-9 1e-2
near lag.falling_best [tcl::mathfunc::min {*}$delays] 1.2e-9 1e-2

# ------------------------------------------------------------------------------
# CLK edge to CLKC
# ------------------------------------------------------------------------------
# CLKC pulses 0.5 ns wide, 0.8 ns after rising edges and 1.1 ns after falling
# ones, then the same with the delays swapped.

proc clkc_wave {times clock afterRise afterFall} {
    set period 16.667e-9
    set pulses {}
    foreach time $times value $clock {
        set phase [expr {fmod($time - 2e-9 + 100 * $period, $period)}]
        set sinceRise $phase
        set sinceFall [expr {$phase - $period / 2}]
        set high 0
        if {$time >= 2e-9 && $sinceRise >= $afterRise && $sinceRise < $afterRise + 0.5e-9} {
            set high 1
        }
        if {$time >= 2e-9 && $sinceFall >= $afterFall && $sinceFall < $afterFall + 0.5e-9} {
            set high 1
        }
        lappend pulses [expr {$high ? 1.2 : 0.0}]
    }
    return $pulses
}

set flat [lmap time $times {expr {1e-3}}]
set clkc [clkc_wave $times $clock 0.8e-9 1.1e-9]
set delays [lag::clkc_delays $times $clock $clkc 0.6 5e-9 200e-9]
near lag.clkc_worst [tcl::mathfunc::max {*}$delays] 1.1e-9 2e-2
near lag.clkc_best [tcl::mathfunc::min {*}$delays] 0.8e-9 2e-2
set clkc [clkc_wave $times $clock 1.1e-9 0.8e-9]
set delays [lag::clkc_delays $times $clock $clkc 0.6 5e-9 200e-9]
near lag.clkc_worst_swapped [tcl::mathfunc::max {*}$delays] 1.1e-9 2e-2
near lag.clkc_best_swapped [tcl::mathfunc::min {*}$delays] 0.8e-9 2e-2

# a CLKC that misses the falling edges, and one that never pulses
set missing [clkc_wave $times $clock 0.8e-9 20e-9]
fails lag.clkc_missing {no CLKC pulse follows} {lag::clkc_delays $times $clock $missing 0.6 5e-9 200e-9}
fails lag.clkc_flat {no CLKC pulse follows} {lag::clkc_delays $times $clock $flat 0.6 5e-9 200e-9}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

fails lag.no_step {no current step} {lag::edge_delays $times $clock $flat 0.6 5e-9 220e-9}

set log "ramp_delay_ns = 8.500000e-01\nother = 1\n"
near lag.printed [lag::printed $log ramp_delay_ns] 0.85 1e-9
fails lag.printed_missing {printed 0 values} {lag::printed "other = 1" ramp_delay_ns}
fails lag.printed_twice {printed 2 values} {lag::printed "$log$log" ramp_delay_ns}
fails lag.printed_garbled {not a number} {lag::printed "ramp_delay_ns = fast" ramp_delay_ns}

set clean "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op finished successfully\n"
record lag.log_warning [expr {[catch {lag::check_log path $clean}] == 0}] "a warning stopped the bench"
set searched "Error: measure  crossing  when(WHEN) : out of interval\nramp_delay_ns = 1.2\n"
record lag.log_measure [expr {[catch {lag::check_log comparator $searched}] == 0}] "a guarded measure stopped the bench"
fails lag.log_library {Cannot open} {lag::check_log path "${clean}Cannot open shared library x.so"}
fails lag.log_timestep {Timestep too small} {lag::check_log path "doAnalyses: TRAN:  Timestep too small"}

# ------------------------------------------------------------------------------
# Deck rewriting
# ------------------------------------------------------------------------------
# tests/cases/lag_nested.sp includes outer.inc, which includes the top and
# inner.inc by paths relative to itself. Leaf blocks and kit cells drop out.

set nested [split [lag::deck [file join $root tests cases lag_nested.sp] HEADER NETLIST] "\n"]
set includes [lsearch -all -inline -regexp $nested {^\.include}]
record lag.nested_includes [expr {$includes eq {{.include HEADER} {.include NETLIST}}}] "includes left: $includes"
set order [lmap pattern {{^\.subckt wisp_rail } {^rinner } {^router } {^vcase }} {lsearch -regexp $nested $pattern}]
record lag.nested_order [expr {[lsearch $order -1] < 0 && $order eq [lsort -integer $order]}] "lines at $order"
record lag.nested_root [expr {[lsearch $nested {*$ROOT*}] < 0 && [lsearch $nested "*$root/build/cosim/wisp_ctrl_cosim.so*"] >= 0 && [lsearch $nested ".param folder=\"$root/build\""] >= 0}] "\$ROOT left or not expanded"

# the lag path deck takes its top and sources from the loop include
set path [split [lag::deck lag_path.sp HEADER NETLIST] "\n"]
set includes [lsearch -all -inline -regexp $path {^\.include}]
set found [lmap pattern {{^\.subckt wisp_rail } {^xdut vin 0 vout vref clk rst_n wisp_rail} {^vclk } {^vvin } {^vhold }} {lsearch -regexp $path $pattern}]
record lag.path_deck [expr {[llength $includes] == 2 && [lsearch $found -1] < 0}] "includes $includes, lines at $found"

# an include of itself or of a missing file stops the rewriting
set folder [file join $scratch lag_includes]
file mkdir $folder
set channel [open [file join $folder looped.inc] w]
puts $channel "* looped\n.include looped.inc"
close $channel
set channel [open [file join $folder missing.sp] w]
puts $channel "* missing\n.include absent.inc"
close $channel
fails lag.nested_loop {includes itself} {lag::deck [file join $folder looped.inc] HEADER NETLIST}
fails lag.nested_missing {cannot be read} {lag::deck [file join $folder missing.sp] HEADER NETLIST}
