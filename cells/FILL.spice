* ------------------------------------------------------------------------------
* FILL.spice : filler cell, no devices
* ------------------------------------------------------------------------------
.subckt FILL VDD VSS
.ends FILL
