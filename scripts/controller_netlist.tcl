#!/usr/bin/env tclsh
# ==============================================================================
# controller_netlist.tcl : routed controller as a transistor-level subcircuit
# ==============================================================================
# Usage: tclsh scripts/controller_netlist.tcl VERILOG SPEF CELLS OUTPUT
# VERILOG is the routed netlist of kit cells, SPEF its extraction and CELLS
# the kit's SPICE library, whose .subckt lines give each cell's port order.

namespace eval netlist {
    variable ports {VIN VSS CLKC RST_N SEL CMPA CMPB HOLDA HOLDB}
    variable pins  {clkc CLKC rst_n RST_N sel SEL cmpa CMPA cmpb CMPB hold_a HOLDA hold_b HOLDB}
}

proc netlist::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE node for a Verilog or SPEF net name. Escapes are dropped first, so
# both spellings of one net give the same node.
proc netlist::node {name} {
    variable pins
    set name [string map {\\ ""} [string trim $name]]
    if {[dict exists $pins $name]} {
        return [dict get $pins $name]
    }
    if {[regexp {^en\[(\d+)\]$} $name -> bit]} {
        return EN$bit
    }
    return n_[regsub -all {[^A-Za-z0-9_]} $name _]
}

# ------------------------------------------------------------------------------
# Kit library
# ------------------------------------------------------------------------------

# Port order of every kit cell, and whether its body holds any device. Cells
# without devices (fill) are dropped from the netlist.
proc netlist::read_cells {text} {
    set cells [dict create]
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            dict set cells $name ports [regexp -all -inline {\S+} $ports]
            dict set cells $name devices 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^\s*[xmdcr]\S*\s} $line]} {
            dict set cells $name devices 1
        }
    }
    if {[dict size $cells] == 0} {
        error "no .subckt in the cell library"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

# Instances of the module as {cell name {pin net ...}}, connected by name.
# A fill cell has no connections. An assign would join two nets and is
# refused.
proc netlist::read_verilog {text} {
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp {module\s+\S+\s*\(.*?\);(.*)endmodule} $text -> body]} {
        error "no module in the routed netlist"
    }
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\s} $statement]} {
            continue
        }
        if {[regexp {^assign\s} $statement]} {
            error "the routed netlist joins nets with assign: $statement"
        }
        if {![regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "cannot read the statement: [string range $statement 0 80]"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()\s]*)\s*\)} $connections] {
            lappend pins $pin [string trim $net]
        }
        lappend instances [list $cell [string trim [string map {\\ ""} $name]] $pins]
    }
    if {[llength $instances] == 0} {
        error "the routed netlist holds no instances"
    }
    return $instances
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

# Total capacitance of every net in farads, from the D_NET lines and the name
# map, in the file's C_UNIT.
proc netlist::read_spef {text} {
    array set scale {F 1 PF 1e-12 FF 1e-15 NF 1e-9 UF 1e-6}
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $text -> count unit] || ![info exists scale([string toupper $unit])]} {
        error "no C_UNIT in the extraction"
    }
    set factor [expr {$count * $scale([string toupper $unit])}]
    set map [dict create]
    set caps [dict create]
    set inMap 0
    foreach line [split $text "\n"] {
        if {[regexp {^\*NAME_MAP} $line]} {
            set inMap 1
            continue
        }
        if {[regexp {^\*[A-Z_]+} $line]} {
            set inMap 0
        }
        if {$inMap && [regexp {^\*(\d+)\s+(\S+)\s*$} $line -> index name]} {
            dict set map *$index $name
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "net $key has no capacitance: $value"
            }
            set name [expr {[dict exists $map $key] ? [dict get $map $key] : $key}]
            if {[string match {\**} $name]} {
                error "net $key is not in the name map"
            }
            dict set caps [node $name] [expr {$value * $factor}]
        }
    }
    if {[dict size $caps] == 0} {
        error "no D_NET in the extraction"
    }
    return $caps
}

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

proc netlist::write {instances cells caps} {
    variable ports
    set lines {}
    set header $ports
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend header EN$bit
    }
    lappend lines "* Written by scripts/controller_netlist.tcl from the routed controller."
    lappend lines ".subckt wisp_ctrl [join $header]"
    lappend lines ""
    lappend lines "* zero-volt source that senses the controller's own VIN current"
    lappend lines "vsupply VIN VDD 0"
    lappend lines ""

    set used 0
    set open 0
    set connected [dict create]
    foreach instance $instances {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            error "$cell is not in the kit's SPICE library"
        }
        if {![dict get $cells $cell devices]} {
            continue
        }
        set nodes {}
        foreach port [dict get $cells $cell ports] {
            switch -- $port {
                VDD { lappend nodes VDD }
                VSS { lappend nodes VSS }
                default {
                    if {![dict exists $pins $port]} {
                        error "$name ($cell) has no connection for $port"
                    }
                    set net [dict get $pins $port]
                    if {$net eq ""} {
                        lappend nodes open_[incr open]
                    } else {
                        lappend nodes [node $net]
                        dict set connected [node $net] 1
                    }
                }
            }
        }
        lappend lines "x[regsub -all {[^A-Za-z0-9_]} $name _] [join $nodes] $cell"
        incr used
    }

    lappend lines ""
    # A net that reaches no cell with devices (a fill cell's) gets no
    # capacitor, so that no node floats.
    lappend lines "* routed wire capacitance of each net, lumped"
    set index 0
    foreach net [lsort [dict keys $caps]] {
        if {![dict exists $connected $net]} {
            continue
        }
        lappend lines [format "cwire%d %s VSS %.4g" [incr index] $net [dict get $caps $net]]
    }
    lappend lines ".ends wisp_ctrl"
    return [list $used [join $lines "\n"]]
}

proc netlist::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: controller_netlist.tcl VERILOG SPEF CELLS OUTPUT"
    }
    lassign $arguments verilog spef library output
    set instances [read_verilog [slurp $verilog]]
    set caps [read_spef [slurp $spef]]
    set cells [read_cells [slurp $library]]
    lassign [write $instances $cells $caps] used text
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts "controller_netlist.tcl: $used cells, [dict size $caps] nets to $output"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "controller_netlist.tcl: $message"
        exit 1
    }
}
