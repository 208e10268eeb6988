Strike source integral check
*-----------------------------------------------------------------------
* strike_check.cir  EXP strike source charge check
*-----------------------------------------------------------------------

.param q       = 100f
.param tau_a   = 200p
.param tau_b   = 50p
.param tstrike = 1n

istrike 0 sense EXP(0 {q/(tau_a-tau_b)} {tstrike} {tau_b} {tstrike} {tau_a})
rsense  sense 0 1

.control
set num_threads=1
tran 0.1p 6n 0 0.5p
meas tran charge integ v(sense) from=0 to=6n
meas tran ipeak  max   v(sense)
meas tran early  max   v(sense) from=0 to=0.999n
.endc

.end
