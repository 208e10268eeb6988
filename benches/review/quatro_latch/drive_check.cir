Saturation current per corner
*-----------------------------------------------------------------------
* drive_check.cir  NMOS and PMOS on-current at one corner
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

.param vdd = 1.2
.param wn  = 0.30u
.param wp  = 0.30u
.param lch = 0.13u

vsupply vdd 0 {vdd}
vsense_n vdd dn 0
vsense_p sp 0 0

xn dn vdd 0   0   sg13_lv_nmos w={wn} l={lch} ng=1 m=1
xp sp 0   vdd vdd sg13_lv_pmos w={wp} l={lch} ng=1 m=1

.control
set num_threads=1
op
let idn = i(vsense_n)
let idp = i(vsense_p)
print idn idp
.endc

.end
