* ==============================================================================
* loop_top.inc : regulator with the co-simulated controller
* ==============================================================================

.include regulator.inc
.include ../circuits/wisp_ctrl_cosim.spice

* routed CLKC to EN delay at the slow corner, written by the build
.include ../build/controller_delay.inc
