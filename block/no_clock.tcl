# ------------------------------------------------------------------------------
# no_clock.tcl : clock tree stage without a clock buffer
# ------------------------------------------------------------------------------

# The library has no clock buffer, which clock_tree_synthesis refuses. The
# block's clock drives its few flip-flops straight from the port and is
# routed as a signal, so the placed design is written as the stage's result.
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
