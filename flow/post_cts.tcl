# ==============================================================================
# post_cts.tcl : controller clock nets without a buffer tree
# ==============================================================================

# CLKC drives four section clock gates, each section gate two group gates and
# each group gate four flip-flops, all within the Liberty fanout limit of 8.
# The tree that CTS builds puts buffers ahead of each flip-flop, and EN must
# follow CLKC within 1 ns, so every clock buffer is removed and the gates
# drive the next level directly. The kit buffer that drives CLKC at the top
# takes the four section gates and the taken flip-flop. The two gate delays
# leave the inputs, which settle 0.6 ns ahead of CLKC, enough time through
# the select logic. CTS also balances the taken flip-flop against the group
# flip-flops with delay buffers and a dummy load on CLKC. Those would add
# clock current for a glitch of two gate delays, so they are removed as well.
set buffers {}
set loads {}
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[string match clkbuf_* $name] || [string match delaybuf_* $name]} {
        lappend buffers [string map {\\ ""} $name]
    } elseif {[string match clkload* $name]} {
        lappend loads $inst
    }
}
if {[llength $buffers] > 0} {
    remove_buffers {*}$buffers
}
foreach load $loads {
    odb::dbInst_destroy $load
}
set_propagated_clock [all_clocks]

# repair
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
