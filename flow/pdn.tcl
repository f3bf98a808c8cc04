# ==============================================================================
# pdn.tcl : controller supply grid, rails and straps without a ring
# ==============================================================================

# The controller sits inside the regulator, which reaches its supply through
# the Metal4 straps, so no ring is drawn and the core margin stays small. A
# ring would push every pin 17.5 um away from the cells.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 20.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 Metal4}
