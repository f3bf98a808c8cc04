#!/usr/bin/env tclsh
# ==============================================================================
# controller_flow.tcl : controller through the OpenROAD flow, routed timing
# ==============================================================================
# Usage: tclsh scripts/controller_flow.tcl flow|timing
# flow runs the stock flow into build/flow, then times the routed design and
# writes the CLKC to EN delays for d_cosim. timing only times the routed
# design that flow left, and fails if the sources are newer.

namespace eval flow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable work    [file join $root build flow]
    variable results [file join $work results ihp-sg13g2 wisp_ctrl base]
    variable reports [file join $work reports ihp-sg13g2 wisp_ctrl base]
    variable config  [file join $root flow config.mk]
    variable sdc     [file join $root flow wisp_ctrl.sdc]
    variable delay   [file join $root build controller_delay.inc]
    variable sources {rtl/wisp_clock_gate.sv rtl/wisp_ctrl.sv flow/config.mk flow/wisp_ctrl.sdc
                      flow/io.tcl flow/pdn.tcl flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl}
    variable corners {slow fast}
}

proc flow::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

# Lines tagged "figure CORNER NAME VALUE" in the timing run's output, as a
# dict keyed by corner and name, for the given corners only. Every one of
# them must give every name.
proc flow::parse_timing {text corners names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^figure\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> corner name value]} {
            continue
        }
        if {$corner ni $corners} {
            continue
        }
        # STA reports an unconstrained design as an infinite slack.
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || abs($value) > 1e3} {
            error "$name at $corner is not a finite number: $value"
        }
        dict set found $corner $name $value
    }
    foreach corner $corners {
        foreach name $names {
            if {![dict exists $found $corner $name]} {
                error "the timing run gave no $name at the $corner corner"
            }
        }
    }
    return $found
}

# Worst of one figure over the corners: the least slack.
proc flow::worst {found name} {
    set values {}
    dict for {corner figures} $found {
        lappend values [dict get $figures $name]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violations that the detailed router left, from its last DRC report. Every
# entry starts with "violation type:". An empty report is a clean route.
proc flow::parse_drc {path} {
    if {![file readable $path]} {
        error "no router report [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox\s*=|comment:)} $line]} {
            error "unexpected line in [file tail $path]: $line"
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

proc flow::timing_script {} {
    variable results
    variable sdc
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set text [subst -nocommands {
define_corners slow fast typical
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_spef -corner typical $results/6_final.spef
}]
    append text {
foreach corner {slow fast typical} {
    set ends [find_timing_paths -to [get_ports {en[*]}] -path_delay max -corner $corner]
    set last [lindex [get_property [lindex $ends 0] points] end]
    puts "figure $corner setup_slack_ns [sta::worst_slack -max -corner $corner]"
    puts "figure $corner hold_slack_ns [sta::worst_slack -min -corner $corner]"
    puts "figure $corner clkc_to_en_ns [get_property $last arrival]"
}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match {sg13g2_fill_*} [[$inst getMaster] getName]]} {
        incr cells
    }
}
puts "figure slow cells $cells"
puts "figure fast cells $cells"
}
    return $text
}

proc flow::timing {} {
    variable root
    variable work
    variable results
    variable reports
    variable sources
    variable corners
    set odb [file join $results 6_final.odb]
    foreach name {6_final.odb 6_final.spef} {
        if {![file readable [file join $results $name]]} {
            error "no routed controller ($name): run make first"
        }
    }
    foreach source $sources {
        if {[file mtime [file join $root $source]] > [file mtime $odb]} {
            error "$source is newer than the routed controller: run make first"
        }
    }

    set script [file join $work timing.tcl]
    set channel [open $script w]
    puts $channel [timing_script]
    close $channel
    if {[catch {exec openroad -no_init -no_splash -exit $script 2>@1} text]} {
        error "OpenROAD timing failed: [string range $text end-400 end]"
    }
    set found [parse_timing $text $corners {setup_slack_ns hold_slack_ns clkc_to_en_ns cells}]
    set typical [parse_timing $text typical clkc_to_en_ns]

    foreach corner $corners {
        foreach name {setup_slack_ns hold_slack_ns clkc_to_en_ns} {
            say ${name}_$corner [dict get $found $corner $name]
        }
    }
    say setup_slack_ns [worst $found setup_slack_ns]
    say hold_slack_ns [worst $found hold_slack_ns]
    say clkc_to_en_ns [dict get $found slow clkc_to_en_ns]
    say clkc_to_en_ns_typical [dict get $typical typical clkc_to_en_ns]
    say cells [dict get $found slow cells]
    say route_violations [parse_drc [file join $reports 5_route_drc.rpt]]
    return [dict merge $found $typical]
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

proc flow::run_flow {} {
    variable root
    variable work
    variable config
    variable delay
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set ::env(TMPDIR) /tmp
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work finish]
    if {[catch {exec {*}$command >& $log} message]} {
        error "the flow failed, see [file join build flow flow.log]: $message"
    }

    set found [timing]
    set channel [open $delay w]
    puts $channel "* Written by scripts/controller_flow.tcl from the routed controller."
    puts $channel "* CLKC to EN at the library corner whose supply is nearest the run's VIN."
    foreach corner {slow typical fast} {
        puts $channel [format ".param ctrl_delay_%s=%.4gn" $corner [dict get $found $corner clkc_to_en_ns]]
    }
    puts $channel ".param ctrl_delay={vdd < 1.14 ? ctrl_delay_slow : vdd > 1.26 ? ctrl_delay_fast : ctrl_delay_typical}"
    close $channel
}

proc flow::main {arguments} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    switch -- [lindex $arguments 0] {
        flow    { run_flow }
        timing  { timing }
        default { error "usage: controller_flow.tcl flow|timing" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "controller_flow.tcl: $message"
        exit 1
    }
}
