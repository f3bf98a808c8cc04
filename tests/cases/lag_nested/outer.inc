* ==============================================================================
* outer.inc : top and a further include, paths relative to this file
* ==============================================================================

.include ../../../circuits/wisp_rail.spice
.include ../../../circuits/wisp_ctrl_cosim.spice
.include inner.inc

router outer 0 1k
