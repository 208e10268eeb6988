Plan Quatro flip-flop with one shared clock buffer
*-----------------------------------------------------------------------
* shared_plan.cir  Plan latch and shared clock, write reference
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.inc

*-----------------------------------------------------------------------
* run settings
*-----------------------------------------------------------------------
* pick: 0 none, 1 clkn, 2 clkp, 3-6 ma-md while CLK is high
.param vsupply    = 1.20
.param charge     = 100f
.param pick       = 1
.param new_d      = 1
.param clock_high = 1
.param cslave     = 2f
.param tedge      = 0.30n
.param tdata      = 0.50n
.param tstrike    = 1n
.param tau_a      = 200p
.param tau_b      = 50p

*-----------------------------------------------------------------------
* supply and stimulus
*-----------------------------------------------------------------------
vsupply vdd 0 {vsupply}
vclk    clk 0 PWL(0 {vsupply*(1-clock_high)} {tedge} {vsupply*(1-clock_high)} {tedge+30p} {vsupply*clock_high})
vdata   d   0 PWL(0 {vsupply*(1-new_d)}      {tdata} {vsupply*(1-new_d)}      {tdata+30p} {vsupply*new_d})

*-----------------------------------------------------------------------
* clock buffer
*-----------------------------------------------------------------------
xclkn clk  clkn vdd inverter
xclkp clkn clkp vdd inverter
cclkn clkn 0 1f
cclkp clkp 0 1f

*-----------------------------------------------------------------------
* master, open while CLK is low
*-----------------------------------------------------------------------
xdn d  dn vdd inverter
xwa dn wa vdd inverter
xwc dn wc vdd inverter
xwb d  wb vdd inverter
xwd d  wd vdd inverter

xga wa ma clkn clkp vdd passgate
xgb wb mb clkn clkp vdd passgate
xgc wc mc clkn clkp vdd passgate
xgd wd md clkn clkp vdd passgate

xmaster ma mb mc md vdd quatro_plan cnode=2f

*-----------------------------------------------------------------------
* slave, open while CLK is high
*-----------------------------------------------------------------------
xwsa mb wsa vdd inverter
xwsb ma wsb vdd inverter
xwsc md wsc vdd inverter
xwsd mc wsd vdd inverter

xgsa wsa sa clkp clkn vdd passgate
xgsb wsb sb clkp clkn vdd passgate
xgsc wsc sc clkp clkn vdd passgate
xgsd wsd sd clkp clkn vdd passgate

xslave sa sb sc sd vdd quatro_plan cnode={cslave}

*-----------------------------------------------------------------------
* strike and start state
*-----------------------------------------------------------------------
xhit1 clkn hit index=1 high={1-clock_high}
xhit2 clkp hit index=2 high={clock_high}
xhit3 ma   hit index=3 high={1-new_d}
xhit4 mb   hit index=4 high={new_d}
xhit5 mc   hit index=5 high={1-new_d}
xhit6 md   hit index=6 high={new_d}

.ic v(ma)={vsupply*(1-new_d)} v(mb)={vsupply*new_d} v(mc)={vsupply*(1-new_d)} v(md)={vsupply*new_d}
.ic v(sa)={vsupply*(1-new_d)} v(sb)={vsupply*new_d} v(sc)={vsupply*(1-new_d)} v(sd)={vsupply*new_d}

*-----------------------------------------------------------------------
* transient
*-----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 5n 0 2p
wrdata waves.txt v(clk) v(d) v(clkn) v(clkp) v(ma) v(mb) v(mc) v(md) v(sa) v(sb) v(sc) v(sd)
.endc

.end
