# ------------------------------------------------------------------------------
# keep_instances.tcl : hold every instance as written
# ------------------------------------------------------------------------------

# The block exists to carry each row cell, so no step may remove, resize or
# swap an instance. This also keeps cells whose outputs drive no port,
# which eliminate_dead_logic would otherwise delete.

# global_connect leaves dont_touch instances unconnected, so the supply
# pins are joined before the instances are held.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
