Strike source charge check
*-----------------------------------------------------------------------
* strike_check.cir  Integral of the EXP strike current
*-----------------------------------------------------------------------

.param charge  = 100f
.param tstrike = 1n
.param tau_a   = 200p
.param tau_b   = 50p

istrike 0 sense EXP(0 {charge/(tau_a-tau_b)} {tstrike} {tau_b} {tstrike} {tau_a})
rsense  sense 0 1

.control
set num_threads=1
tran 0.1p 5n 0 0.5p
meas tran total integ v(sense) from=0 to=5n
meas tran peak  max   v(sense)
meas tran early max   v(sense) from=0 to=0.999n
.endc

.end
