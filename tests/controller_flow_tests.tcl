# ==============================================================================
# controller_flow_tests.tcl : tests of the flow figures and the cell netlist
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, near, fails and scratch.

source [file join $root scripts controller_flow.tcl]
source [file join $root scripts controller_netlist.tcl]

set cases [file join $root tests cases controller]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Flow figures
# ------------------------------------------------------------------------------

set names {setup_slack_ns hold_slack_ns clkc_to_en_ns cells}
set found [flow::parse_timing [case_text timing_ok.txt] {slow fast} $names]
near flow.setup_slow [dict get $found slow setup_slack_ns] 0.0125 1e-9
near flow.clkc_to_en_slow [dict get $found slow clkc_to_en_ns] 0.93 1e-9

# setup is worst at slow, hold at fast
near flow.worst_setup [flow::worst $found setup_slack_ns] 0.0125 1e-9
near flow.worst_hold [flow::worst $found hold_slack_ns] 0.19 1e-9

# the same worst with the corners in the other order
set swapped [dict create fast [dict get $found fast] slow [dict get $found slow]]
near flow.worst_setup_swapped [flow::worst $swapped setup_slack_ns] 0.0125 1e-9
near flow.worst_hold_swapped [flow::worst $swapped hold_slack_ns] 0.19 1e-9

# a negative slack stays negative
set negative [dict create slow {setup_slack_ns -0.2} fast {setup_slack_ns 0.1}]
near flow.worst_negative [flow::worst $negative setup_slack_ns] -0.2 1e-9

fails flow.missing_corner {no hold_slack_ns at the fast corner} {
    flow::parse_timing [case_text timing_no_fast_hold.txt] {slow fast} $names
}
fails flow.garbled_slack {not a finite number} {
    flow::parse_timing [case_text timing_garbled.txt] {slow fast} $names
}
fails flow.infinite_slack {not a finite number} {
    flow::parse_timing [case_text timing_infinite.txt] {slow fast} $names
}
fails flow.no_output {no setup_slack_ns} {
    flow::parse_timing "" {slow fast} $names
}

within flow.drc_two [flow::parse_drc [file join $cases drc_two.rpt]] 2 0
within flow.drc_clean [flow::parse_drc [file join $cases drc_clean.rpt]] 0 0
fails flow.drc_missing {no router report} {flow::parse_drc [file join $cases nothing.rpt]}
fails flow.drc_garbled {unexpected line} {flow::parse_drc [file join $cases drc_garbled.rpt]}

# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------

set cells [netlist::read_cells [case_text cells.spice]]
record netlist.port_order [expr {[dict get $cells sg13g2_dfrbpq_1 ports] eq {Q CLK D RESET_B VDD VSS}}] \
    "ports [dict get $cells sg13g2_dfrbpq_1 ports]"
record netlist.fill_empty [expr {![dict get $cells sg13g2_fill_2 devices]}] "fill cell has devices"

# a routed net list in the extraction's format, typed here in place of a
# file, with its variants made by replacing one line
set spef {*SPEF "ieee 1481-1999"
*DESIGN "wisp_ctrl"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 clkc
*2 en[0]
*3 g_group\[0\]\.gate\.gated
*4 net7
*5 rst_n

*PORTS
*1 I
*2 O
*5 I

*D_NET *1 0.002

*D_NET *2 0.0075

*D_NET *3 0.0031

*D_NET *4 0.0004

*D_NET *5 0.001
}
set spef_ff [string map {{*C_UNIT 1 PF} {*C_UNIT 1 FF} {*D_NET *1 0.002} {*D_NET *1 2.0}} $spef]
set spef_no_unit [string map {"*C_UNIT 1 PF\n" ""} $spef]
set spef_garbled [string map {{*D_NET *3 0.0031} {*D_NET *3 lots}} $spef]

set caps [netlist::read_spef $spef]
near netlist.cap_pf [dict get $caps EN0] 7.5e-15 1e-9
near netlist.cap_escaped [dict get $caps n_g_group_0__gate_gated] 3.1e-15 1e-9
near netlist.cap_port [dict get $caps CLKC] 2e-15 1e-9
near netlist.cap_ff [dict get [netlist::read_spef $spef_ff] CLKC] 2e-15 1e-9
fails netlist.spef_no_unit {no C_UNIT} {netlist::read_spef $spef_no_unit}
fails netlist.spef_garbled {has no capacitance} {netlist::read_spef $spef_garbled}
fails netlist.spef_empty {no C_UNIT} {netlist::read_spef ""}

set instances [netlist::read_verilog [case_text routed.v]]
lassign [netlist::write $instances $cells $caps] used text
set lines [split $text "\n"]
within netlist.cells_used $used 3 0
record netlist.flop_line [expr {[lsearch -exact $lines "xg_group_0__state_0___DFF_PN0_ EN0 n_g_group_0__gate_gated n_net7 RST_N VDD VSS sg13g2_dfrbpq_1"] >= 0}] \
    "no flip-flop line in the expected port order"
record netlist.gate_line [expr {[lsearch -exact $lines "xg_group_0__gate_icg n_g_group_0__gate_gated CLKC n_net7 VDD VSS sg13g2_lgcp_1"] >= 0}] \
    "no clock gate line in the expected port order"
record netlist.open_pin [expr {[lsearch -exact $lines "xtie n_net7 open_1 VDD VSS sg13g2_tiehi"] >= 0}] \
    "an empty connection is not an open node"
record netlist.no_fill [expr {[lsearch -glob $lines *sg13g2_fill_2*] < 0}] "the fill cell is still there"
record netlist.sense [expr {[lsearch -exact $lines "vsupply VIN VDD 0"] >= 0}] "no sense source"
record netlist.header [expr {[lsearch -glob $lines ".subckt wisp_ctrl VIN VSS CLKC RST_N SEL CMPA CMPB EN0 EN1 * EN31"] >= 0}] \
    "subcircuit ports differ"
set capacitors [lsearch -all -inline -glob $lines {cwire*}]
record netlist.capacitors [expr {[llength $capacitors] == 5 && [lsearch -glob $capacitors "* EN0 VSS 7.5e-15"] >= 0}] \
    "capacitors: $capacitors"

fails netlist.missing_pin {has no connection for D} {
    netlist::write [netlist::read_verilog [case_text no_connection.v]] $cells $caps
}
fails netlist.unknown_cell {sg13g2_tielo is not in the kit} {
    netlist::write [netlist::read_verilog [case_text unknown_cell.v]] $cells $caps
}
fails netlist.assign {joins nets with assign} {netlist::read_verilog [case_text assign.v]}
fails netlist.no_module {no module} {netlist::read_verilog "sg13g2_buf_1 b (.A(x), .X(y));"}
