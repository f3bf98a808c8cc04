* lag nested include case: a deck two includes deep
* ==============================================================================
* lag_nested.sp : nested includes for the lag deck rewriting
* ==============================================================================

.include lag_nested/outer.inc
.include ../../circuits/power_array.spice

vcase case 0 1
