# ==============================================================================
# controller_tests.tcl : tests of the controller bench's figures
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, near, fails and scratch.

source [file join $root scripts controller_bench.tcl]

proc case_text {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Counts from simulation output
# ------------------------------------------------------------------------------

set text [case_text controller_log.txt]
near controller.failures [controller::figure $text failures] 2 0
near controller.reset_unknowns [controller::figure $text reset_unknowns] 2 0

fails controller.garbled {not a count} {controller::figure [case_text controller_garbled_log.txt] failures}
fails controller.trailing_words {not a count} {controller::figure [case_text controller_garbled_log.txt] reset_unknowns}
fails controller.printed_twice {printed 2 times} {controller::figure [case_text controller_twice_log.txt] failures}
fails controller.cut_short {no line} {controller::figure [case_text controller_cut_short_log.txt] failures}
fails controller.negative {not a count} {controller::figure "failures = -1" failures}
fails controller.empty {no line} {controller::figure "" reset_unknowns}

# ------------------------------------------------------------------------------
# Whole bench without its tools
# ------------------------------------------------------------------------------
# A missing simulator or kit must exit non-zero and print no figure for the
# step that could not run.

proc bench_output {folder settings} {
    global root
    set saved [array get ::env]
    array set ::env $settings
    set status [catch {exec tclsh [file join $root scripts controller_bench.tcl] $folder 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $status $output]
}

lassign [bench_output [file join $scratch controller_no_tool] {IVERILOG no_such_iverilog}] status output
record controller.missing_tool [expr {$status == 1 && ![regexp -line {^(failures|reset_unknowns) =} $output]}] \
    "exit status $status: $output"

lassign [bench_output [file join $scratch controller_no_kit] [list PDK_ROOT [file join $scratch nokit]]] status output
record controller.missing_kit [expr {$status == 1 && ![regexp -line {^reset_unknowns =} $output]}] \
    "exit status $status: $output"
