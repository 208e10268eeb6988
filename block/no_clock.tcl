# ------------------------------------------------------------------------------
# no_clock.tcl : clock tree stage of a block without registers
# ------------------------------------------------------------------------------

# The block has no clock net and the library has no clock buffer, which
# clock_tree_synthesis refuses. The placed design is written as the
# result of the stage, and a register in the block stops the flow here.
if { [llength [all_registers]] > 0 } {
  utl::error FLW 901 "the block has registers but the library has no clock buffer"
}

orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
