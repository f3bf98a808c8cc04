# ==============================================================================
# io.tcl : controller pins on the top and bottom edges
# ==============================================================================

# The power ring drops via stacks onto every Metal1 rail at the left and right
# edges, and a Metal3 pin there could not be routed clear of them. The top and
# bottom edges carry no such stacks.
set outputs {}
for {set bit 0} {$bit < 32} {incr bit} {
    lappend outputs "en\[$bit\]"
}
set_io_pin_constraint -pin_names {clkc rst_n sel cmpa cmpb hold_a hold_b} -region bottom:*
set_io_pin_constraint -pin_names $outputs -region top:*
