# ------------------------------------------------------------------------------
# bulqa_block.sdc : constraints of the routed block
# ------------------------------------------------------------------------------

# The block is combinational, so a virtual clock times the chain port to port.
create_clock -name clk -period 5.0

set_input_delay  0.5 -clock clk [all_inputs]
set_output_delay 0.5 -clock clk [all_outputs]
set_load         0.005 [all_outputs]
