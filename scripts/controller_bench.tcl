#!/usr/bin/env tclsh
# ==============================================================================
# controller_bench.tcl : controller testbench and reset check in Icarus
# ==============================================================================
# Usage: tclsh scripts/controller_bench.tcl ?folder?
# Works in the folder given, else in SIGNOFF_DIR. IVERILOG, VVP and YOSYS
# may name the tools.

namespace eval controller {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rtl  {rtl/wisp_clock_gate.sv rtl/wisp_ctrl.sv}
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The count printed once as "name = N" in a simulation's output. A missing,
# repeated or garbled line is an error, never a zero.
proc controller::figure {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*${name}\\s*=(.*)$" $line -> value]} {
            set value [string trim $value]
            if {![string is digit -strict $value]} {
                error "$name reads '$value', not a count"
            }
            lappend found [scan $value %d]
        }
    }
    if {[llength $found] == 0} {
        error "no line '$name = N' in the output"
    }
    if {[llength $found] > 1} {
        error "$name is printed [llength $found] times"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

proc controller::tool {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# Runs a command with its output in log, and returns that output. A tool that
# is missing or exits non-zero is an error.
proc controller::run {folder log command} {
    set path [file join $folder $log]
    set status [catch {exec {*}$command >& $path} message]
    set output ""
    if {[file exists $path]} {
        set channel [open $path r]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        error "[lindex $command 0] failed ($log): [string range $message 0 300]"
    }
    return $output
}

proc controller::sources {names} {
    variable root
    return [lmap name $names {file join $root $name}]
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# testbench on the RTL with the loop model
proc controller::bench {folder} {
    variable rtl
    set files [sources [concat model/wisp_loop.sv verify/wisp_ctrl_tb.sv $rtl]]
    set image [file join $folder bench.vvp]
    run $folder bench_compile.log [list [tool IVERILOG iverilog] -g2012 -o $image {*}$files]
    set output [run $folder bench.log [list [tool VVP vvp] -n $image]]
    foreach line [split $output "\n"] {
        if {[regexp {^case |FAIL} $line]} {
            puts $line
        }
    }
    return [figure $output failures]
}

# The kit's Liberty and Verilog models are read in place.
proc controller::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set models [list [file join $cells verilog sg13g2_stdcell.v] [file join $cells verilog sg13g2_udp.v]]
    foreach path [concat [list $liberty] $models] {
        if {![file readable $path]} {
            error "kit file $path is missing"
        }
    }
    return [list $liberty $models]
}

# netlist of kit cells from Yosys with read_slang
proc controller::synthesise {folder liberty} {
    variable rtl
    set netlist [file join $folder wisp_ctrl_netlist.v]
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_slang [join [sources $rtl]] --top wisp_ctrl" \
        "synth -top wisp_ctrl" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "opt_clean" \
        "stat -liberty $liberty" \
        "write_verilog -noattr $netlist"] "; "]
    set ::env(TMPDIR) /tmp
    run $folder synth.log [list [tool YOSYS yosys] -p $script]
    return $netlist
}

# Unknown outputs after reset, on the RTL and on the netlist. The kit's models
# carry specify blocks that Icarus can't elaborate, so they are left out.
proc controller::reset_unknowns {folder netlist models} {
    variable rtl
    set bench [sources verify/wisp_ctrl_reset_tb.sv]
    set total 0
    foreach {view files options} [list \
        rtl     [sources $rtl]                   {} \
        netlist [concat [list $netlist] $models] {-gno-specify}] {
        set image [file join $folder reset_$view.vvp]
        run $folder reset_${view}_compile.log \
            [list [tool IVERILOG iverilog] -g2012 {*}$options -o $image {*}$bench {*}$files]
        set output [run $folder reset_$view.log [list [tool VVP vvp] -n $image]]
        set count [figure $output reset_unknowns]
        puts "reset_unknowns_$view = $count"
        incr total $count
    }
    return $total
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc controller::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh scripts/controller_bench.tcl ?folder?"
        return 2
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "controller_bench: no folder given and SIGNOFF_DIR is not set"
        return 2
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set status 0

    # A step that fails prints no figure for it, and the run exits non-zero.
    if {[catch {bench $folder} failures]} {
        puts stderr "controller_bench: $failures"
        set status 1
    } else {
        puts "failures = $failures"
    }

    if {[catch {
        lassign [kit] liberty models
        set netlist [synthesise $folder $liberty]
        reset_unknowns $folder $netlist $models
    } unknowns]} {
        puts stderr "controller_bench: $unknowns"
        set status 1
    } else {
        puts "reset_unknowns = $unknowns"
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [controller::main $argv]
}
