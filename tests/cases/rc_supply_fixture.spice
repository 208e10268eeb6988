* rc_supply_fixture.spice : the RC buffer of rc_fixture.spice with 10 fF from
* Y to VDD and 1 Mohm from VDD to VSS, so the energy drawn from VDD less its
* leakage has a hand value on each edge
.subckt RCSUP A Y VDD VSS
R1 A Y 1k
C1 Y VSS 1p
C2 Y VDD 10f
RL VDD VSS 1meg
.ends RCSUP
