* rc_fixture.spice : 1 kohm and 1 pF, a buffer with a known time constant
.subckt RCBUF A Y VDD VSS
R1 A Y 1k
C1 Y VSS 1p
.ends RCBUF
