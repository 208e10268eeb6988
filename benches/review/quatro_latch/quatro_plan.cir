Guard-gated Quatro latch single-node strike
*-----------------------------------------------------------------------
* quatro_plan.cir  Quatro latch with guards on C and D
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

*-----------------------------------------------------------------------
* parameters
*-----------------------------------------------------------------------
.param vdd     = 1.2
.param wn      = 0.30u
.param wp      = 0.30u
.param wp12    = 1.00u
.param lch     = 0.13u
.param cnode   = 5f
.param q       = 100f
.param node    = 1
.param state   = 0
.param tstrike = 1n
.param tau_a   = 200p
.param tau_b   = 50p

* strike polarity
* A and C rest at state, B and D at its complement. A low node is
* charged and a high node is discharged.
.param sign_ac = {1-2*state}
.param sign_bd = {2*state-1}
.param peak    = {q/(tau_a-tau_b)}
.param amp_a   = {node==1 ? peak*sign_ac : 0}
.param amp_b   = {node==2 ? peak*sign_bd : 0}
.param amp_c   = {node==3 ? peak*sign_ac : 0}
.param amp_d   = {node==4 ? peak*sign_bd : 0}

vsupply vdd 0 {vdd}

*-----------------------------------------------------------------------
* node A and B
*-----------------------------------------------------------------------
xp1 a d vdd vdd sg13_lv_pmos w={wp12} l={lch} ng=1 m=1
xn1 a b 0   0   sg13_lv_nmos w={wn}   l={lch} ng=1 m=1
xp2 b c vdd vdd sg13_lv_pmos w={wp12} l={lch} ng=1 m=1
xn2 b a 0   0   sg13_lv_nmos w={wn}   l={lch} ng=1 m=1

*-----------------------------------------------------------------------
* node C and D, guarded stacks
*-----------------------------------------------------------------------
xp3 pc d vdd vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1
xp5 c  b pc  vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1
xn3 nc b 0   0   sg13_lv_nmos w={wn} l={lch} ng=1 m=1
xn5 c  d nc  0   sg13_lv_nmos w={wn} l={lch} ng=1 m=1

xp4 pd c vdd vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1
xp6 d  a pd  vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1
xn4 nd a 0   0   sg13_lv_nmos w={wn} l={lch} ng=1 m=1
xn6 d  c nd  0   sg13_lv_nmos w={wn} l={lch} ng=1 m=1

*-----------------------------------------------------------------------
* node load and strike
*-----------------------------------------------------------------------
ca a 0 {cnode}
cb b 0 {cnode}
cc c 0 {cnode}
cd d 0 {cnode}

istrike_a 0 a EXP(0 {amp_a} {tstrike} {tau_b} {tstrike} {tau_a})
istrike_b 0 b EXP(0 {amp_b} {tstrike} {tau_b} {tstrike} {tau_a})
istrike_c 0 c EXP(0 {amp_c} {tstrike} {tau_b} {tstrike} {tau_a})
istrike_d 0 d EXP(0 {amp_d} {tstrike} {tau_b} {tstrike} {tau_a})

.ic v(a)={vdd*state} v(b)={vdd*(1-state)} v(c)={vdd*state} v(d)={vdd*(1-state)}

*-----------------------------------------------------------------------
* transient
*-----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p
wrdata nodes.txt v(a) v(b) v(c) v(d)
.endc

.end
