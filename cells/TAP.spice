* ------------------------------------------------------------------------------
* TAP.spice : well tie cell, no devices
* ------------------------------------------------------------------------------
.subckt TAP VDD VSS
.ends TAP
