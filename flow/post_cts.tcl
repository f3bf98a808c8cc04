# ==============================================================================
# post_cts.tcl : controller clock nets without a buffer tree
# ==============================================================================

# CLKC drives eight clock gates and each gate four flip-flops, both within the
# Liberty fanout limit of 8. The tree that CTS builds puts four buffers, about
# 0.6 ns, ahead of each flip-flop, and EN must follow CLKC within 1 ns, so only
# the root buffer is kept and the gates drive their flip-flops directly. The
# root's 0.2 ns leaves the inputs, which settle 0.6 ns ahead of CLKC, enough
# time through the select logic.
set buffers {}
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[string match clkbuf_* $name] && ![string match clkbuf_0_clkc $name]} {
        lappend buffers [string map {\\ ""} $name]
    }
}
if {[llength $buffers] > 0} {
    remove_buffers {*}$buffers
}
set_propagated_clock [all_clocks]

# repair
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
