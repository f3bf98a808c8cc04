# ==============================================================================
# post_cts.tcl : controller clock nets without a buffer tree
# ==============================================================================

# CLKC drives four section clock gates, each section gate two group gates and
# each group gate four flip-flops, all within the Liberty fanout limit of 8.
# The tree that CTS builds puts buffers ahead of each flip-flop, and EN must
# follow CLKC within 1 ns, so every clock buffer is removed and the gates
# drive the next level directly. The kit buffer that drives CLKC at the top
# takes the four section gates. The two gate delays leave the inputs, which
# settle 0.6 ns ahead of CLKC, enough time through the select logic.
set buffers {}
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[string match clkbuf_* $name]} {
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
