# ------------------------------------------------------------------------------
# no_buffers.tcl : design repair without buffer cells
# ------------------------------------------------------------------------------

# The resizer will not start without a buffer, and the library has none yet.
# Design repair is replaced by a check that no net needs it.
proc repair_design_helper { } {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  set slew        [sta::max_slew_violation_count]
  set capacitance [sta::max_capacitance_violation_count]
  set fanout      [sta::max_fanout_violation_count]
  if { $slew + $capacitance + $fanout > 0 } {
    utl::error FLW 900 "design rule violations with no buffer to repair them:\
      $slew slew, $capacitance capacitance, $fanout fanout"
  }
}
