* ==============================================================================
* inner.inc : kit cells and a path under the project root
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../circuits/pda_comparator.spice

rinner inner 0 1k
.param folder="$ROOT/build"
