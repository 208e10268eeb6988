Guarded Quatro flip-flop with two series pass gates per node on rotated clock pairs, strike
*-----------------------------------------------------------------------
* series_guarded.cir  Series pass gates, fully guarded latches
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.inc

*-----------------------------------------------------------------------
* run settings
*-----------------------------------------------------------------------
* pick: 0 none, 1-4 clkn_a-d, 5-8 clkp_a-d, 9-12 ma-md, 13-16 sa-sd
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
* clock buffers, four pairs
*-----------------------------------------------------------------------
* Every write path has two pass gates in series on different pairs: the
* outer gate on pair k, the inner gate on the next pair. One struck clock
* node then opens at most one gate of any path and completes none.
xclkn_a clk    clkn_a vdd inverter
xclkp_a clkn_a clkp_a vdd inverter
xclkn_b clk    clkn_b vdd inverter
xclkp_b clkn_b clkp_b vdd inverter
xclkn_c clk    clkn_c vdd inverter
xclkp_c clkn_c clkp_c vdd inverter
xclkn_d clk    clkn_d vdd inverter
xclkp_d clkn_d clkp_d vdd inverter

cclkn_a clkn_a 0 1f
cclkp_a clkp_a 0 1f
cclkn_b clkn_b 0 1f
cclkp_b clkp_b 0 1f
cclkn_c clkn_c 0 1f
cclkp_c clkp_c 0 1f
cclkn_d clkn_d 0 1f
cclkp_d clkp_d 0 1f

*-----------------------------------------------------------------------
* master, open while CLK is low
*-----------------------------------------------------------------------
xdn d  dn vdd inverter
xwa dn wa vdd inverter
xwc dn wc vdd inverter
xwb d  wb vdd inverter
xwd d  wd vdd inverter

xga_out wa     ma_mid clkn_a clkp_a vdd passgate
xgb_out wb     mb_mid clkn_b clkp_b vdd passgate
xgc_out wc     mc_mid clkn_c clkp_c vdd passgate
xgd_out wd     md_mid clkn_d clkp_d vdd passgate
xga_in  ma_mid ma     clkn_b clkp_b vdd passgate
xgb_in  mb_mid mb     clkn_c clkp_c vdd passgate
xgc_in  mc_mid mc     clkn_d clkp_d vdd passgate
xgd_in  md_mid md     clkn_a clkp_a vdd passgate

xmaster ma mb mc md vdd quatro_guarded cnode=2f

*-----------------------------------------------------------------------
* slave, open while CLK is high
*-----------------------------------------------------------------------
xwsa mb wsa vdd inverter
xwsb ma wsb vdd inverter
xwsc md wsc vdd inverter
xwsd mc wsd vdd inverter

xgsa_out wsa    sa_mid clkp_a clkn_a vdd passgate
xgsb_out wsb    sb_mid clkp_b clkn_b vdd passgate
xgsc_out wsc    sc_mid clkp_c clkn_c vdd passgate
xgsd_out wsd    sd_mid clkp_d clkn_d vdd passgate
xgsa_in  sa_mid sa     clkp_b clkn_b vdd passgate
xgsb_in  sb_mid sb     clkp_c clkn_c vdd passgate
xgsc_in  sc_mid sc     clkp_d clkn_d vdd passgate
xgsd_in  sd_mid sd     clkp_a clkn_a vdd passgate

xslave sa sb sc sd vdd quatro_guarded cnode={cslave}

*-----------------------------------------------------------------------
* strike and start state
*-----------------------------------------------------------------------
* Storage-node polarities hold while the struck latch keeps the old
* value, so master nodes are struck with CLK high and slave nodes with
* CLK low.
xhit1  clkn_a hit index=1  high={1-clock_high}
xhit2  clkn_b hit index=2  high={1-clock_high}
xhit3  clkn_c hit index=3  high={1-clock_high}
xhit4  clkn_d hit index=4  high={1-clock_high}
xhit5  clkp_a hit index=5  high={clock_high}
xhit6  clkp_b hit index=6  high={clock_high}
xhit7  clkp_c hit index=7  high={clock_high}
xhit8  clkp_d hit index=8  high={clock_high}
xhit9  ma     hit index=9  high={1-new_d}
xhit10 mb     hit index=10 high={new_d}
xhit11 mc     hit index=11 high={1-new_d}
xhit12 md     hit index=12 high={new_d}
xhit13 sa     hit index=13 high={1-new_d}
xhit14 sb     hit index=14 high={new_d}
xhit15 sc     hit index=15 high={1-new_d}
xhit16 sd     hit index=16 high={new_d}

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
wrdata waves.txt v(clk) v(d) v(clkn_a) v(clkn_b) v(clkn_c) v(clkn_d) v(clkp_a) v(clkp_b) v(clkp_c) v(clkp_d) v(ma) v(mb) v(mc) v(md) v(sa) v(sb) v(sc) v(sd)
.endc

.end
