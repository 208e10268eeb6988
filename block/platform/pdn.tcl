# ------------------------------------------------------------------------------
# pdn.tcl : row rails and top-metal straps of the block
# ------------------------------------------------------------------------------

# Global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Core grid
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1

# Followpins are as wide as two abutted rails, 1.12 um in each row.
add_pdn_stripe -grid core -layer Metal1 -width 2.24 -followpins
# The straps reach the die edge, where their pins feed the block.
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 23.04 -offset 5.76 \
  -extend_to_boundary

add_pdn_connect -grid core -layers {Metal1 TopMetal1}
