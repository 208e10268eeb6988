# ------------------------------------------------------------------------------
# bulqa_block.sdc : constraints of the routed block
# ------------------------------------------------------------------------------

# The shift chain runs on clk; the inverter chain is timed port to port
# against it.
create_clock -name clk -period 5.0 [get_ports clk]

set_input_delay  0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.5 -clock clk [all_outputs]
set_load         0.005 [all_outputs]
